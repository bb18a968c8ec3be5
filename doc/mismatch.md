# Mismatch shares

Each group's share of the untrimmed output's sigma is measured on one set of mismatch draws by running every draw again with that group's mismatch taken out (`make mismatch`, `benches/mismatch_share.py`). A group's share is the sigma of the change it causes, so the shares add as a root sum of squares only where the groups are independent. VREF is read at nominal codes (level 32, slope 8) at 27 °C, and the chord from 27 °C to 125 °C is read as well, because it sets the slope code. A stack is a subcircuit of its own, so a group names the stack's subcircuit to reach its devices.

## This version

Every copy of I_P, the VBN and VBD diodes with their copies and the follower mirror's units are 4x4 stacks of their unit, each level one four-finger device, and the translinear loop's units have four fingers. The core's I_Q copies and the extractor's a and b devices have four times their former area, and the ADA's tail, sink and FB-side input are 4x4 stacks. The bias blocks gain about 12,700 µm² of gate area (4,500 in the I_P stacks, 2,700 in the VBN stacks, 550 in the VBD stacks, 1,800 in the follower mirror and 3,100 in the loop), and the drawn core grows by 42,300 µm² (117,420 µm² against 75,079 µm²).

The first column is `signoff sim benches/mismatch.toml share --corner tt --samples 30 --schematic -j 3` at commit dd13d2a, with the bias stacks and the core as it was before (all 30 draws). The second column is the core's own groups after its larger devices, from the runs described in the next section.

| Group | Devices | Bias stacks, former core, 30 draws (mV) | Larger core, 12 draws (mV) | Chord, bias stacks (mV) |
|---|---|---|---|---|
| All devices | | 2.84 (0.57 %) | | 0.41 |
| Squarer | kusmo_sq and kusmo_rf with their stacks | 1.36 | | 0.25 |
| Extractor bias (I_b, half I_Q, I_a) | kusmo_vtx stacks | 1.75 | 1.13 | 0.22 |
| I_w mirror, return and R_K' | kusmo_wip mirror and resistors | 1.50 | 1.10 (4x4, since taken back to 2x2) | 0.12 |
| Extractor a and b devices | kusmo_vtx | 1.44 | 0.68 | 0.02 |
| ADA | kusmo_ada | 1.37 | 0.78 | 0.16 |
| Level string and tree | kusmo_level | 0.63 | | 0.04 |
| Buffer | kusmo_buf | 0.53 | | 0.06 |
| Beta multiplier | kusmo_ptat with its stacks | 0.35 | | 0.18 |
| of which the PMOS stacks | kusmo_ptat_ip | 0.30 | | 0.13 |
| of which the VBN stacks | kusmo_ptat_vbn | 0.15 | | 0.04 |
| Slope string and tree | kusmo_slope with its stacks | 0.28 | | 0.08 |
| Device w and its cascode | kusmo_wip | 0.10 | | 0.00 |

The untrimmed output's sigma of the whole reference, with the core extracted, is the row `mismatch_sigma` of the sign-off (30 samples at tt), given in the README. Before the stacks the same 30 draws gave 6.51 mV (1.30 %), with the squarer at 4.21 mV (the same bench at commit fde55df).

## Earlier shares

The table below comes from `signoff sim benches/mismatch.toml share --corner tt --samples 30 --schematic -j 3` on the circuit of commit 4569f24, before any stack of this version.

| Group | Devices | Sigma at VREF (mV) | Sigma of the chord (mV) | Earlier, at VREF (mV) |
|---|---|---|---|---|
| All devices | | 8.60 (1.72 %) | 1.50 | 8.79 |
| Squarer | kusmo_sq and kusmo_rf | 5.47 | 1.10 | 7.18 |
| I_w mirror, return and R_K' | kusmo_wip mirror and resistors | 2.18 | 0.11 | 2.33 |
| Extractor a and b devices | kusmo_vtx | 2.09 | 0.02 | 2.01 |
| Beta multiplier | kusmo_ptat | 2.08 | 0.54 | 3.80 |
| of which the PMOS mirror | xmp1, xmp2 | 2.05 | 0.48 | 2.90 |
| of which the weak-inversion pair | xmn1, xmn2 | 0.77 | 0.11 | 1.34 |
| ADA | kusmo_ada | 1.74 | 0.28 | 1.46 |
| Extractor bias (I_b, half I_Q, I_a) | kusmo_vtx stacks | 1.72 | 0.20 | 1.20 |
| Level string and tree | kusmo_level | 0.94 | 0.02 | 0.66 |
| Slope string and tree | kusmo_slope | 0.87 | 0.14 | 0.69 |
| Buffer | kusmo_buf | 0.52 | 0.06 | 0.55 |
| Device w and its cascode | kusmo_wip | 0.20 | 0.00 | 0.15 |

The shares add to 7.2 mV as a root sum of squares, less than the 8.6 mV of all devices together, so the squarer's error is not independent of the rest (its I_Q sets the extractor's and the ADA's bias). Thirty draws give each sigma to about ±13 %. The level codes of the 30-sample trim run at typical (`signoff sim signoff/kusmo.toml trim --corner tt`, core extracted, commit 6aee13d) spread with a sigma of 7.3 codes, or 7.3 mV.

Against the 3 mV (0.6 %) that the level range needed, the squarer alone was twice the budget, because of its single 10/2 copies of I_P and the output diode's single units. The three attempts of that time are in `doc/attempts/mismatch_sigma-*.md`.

## Core shares after the larger core devices

The core's I_Q copies and the extractor's a and b devices have four times their former area, and the ADA's FB-side input is a 4x4 stack. Two runs measured the effect, both with `--schematic` at tt.

| Group | Devices | Before the bias stacks, 30 draws (mV) | With the bias stacks, 12 draws (mV) |
|---|---|---|---|
| All devices | | 5.85 | 2.65 |
| Extractor a and b devices | kusmo_vtx xma*, xmb* | 0.68 | 0.68 |
| Extractor bias | kusmo_vtx stacks | 0.89 | 1.13 |
| of which the I_Q copies | xmq* in kusmo_vtx and kusmo_ada | | 0.78 |
| I_w mirror, return and R_K' | kusmo_wip | 1.59 | 1.10 |
| ADA | kusmo_ada | 1.11 | 0.78 |
| of which the input pair | xma*, xmb* in kusmo_ada | | 0.49 |

The first column is `signoff sim benches/mismatch.toml share --corner tt --samples 30 --schematic -j 2` at commit 1fca6a4, with the ADA's FB side still a 2x2 stack. The second column ran the same bench with the core's groups alone at commit 2bf1504 and was stopped after 12 of its 30 draws, so each sigma is known to about ±20 %. That commit had the I_w mirror as 4x4 stacks, which were later taken back to 2x2 because they slowed the power-up, so the mirror's share is again about 1.6 mV. The core's shares then add to about 2.2 mV as a root sum of squares, above the 1.2 mV that the 0.5 % target leaves for the core.
