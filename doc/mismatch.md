# Mismatch shares

Each group's share of the untrimmed output's sigma is measured on one set of mismatch draws by running every draw again with that group's mismatch taken out (`make mismatch`, `benches/mismatch_share.py`). A group's share is the sigma of the change it causes, so the shares add as a root sum of squares only where the groups are independent. VREF is read at nominal codes (level 32, slope 8) at 27 °C, and the chord from 27 °C to 125 °C is read as well, because it sets the slope code.

The table comes from `signoff sim benches/mismatch.toml share --corner tt --samples 16 --schematic -j 2` on the circuit of commit 71192d3, the design with every cascode of the supply work and the cascoded I_w mirror. The earlier column is the same 16 draws at commit e870f87, before the squarer's cascoded copies and the supply cascodes.

| Group | Devices | Sigma at VREF (mV) | Sigma of the chord (mV) | Earlier, at VREF (mV) |
|---|---|---|---|---|
| All devices | | 10.9 (2.18 %) | 1.76 | 8.79 |
| Squarer | kusmo_sq and kusmo_rf | 6.30 | 1.27 | 7.18 |
| I_w mirror, return and R_K' | kusmo_wip mirror and resistors | 2.81 | 0.10 | 2.33 |
| Extractor a and b devices | kusmo_vtx | 2.18 | 0.02 | 2.01 |
| Beta multiplier | kusmo_ptat | 2.03 | 0.71 | 3.80 |
| of which the PMOS mirror | xmp1, xmp2 | 2.22 | 0.60 | 2.90 |
| of which the weak-inversion pair | xmn1, xmn2 | 0.65 | 0.11 | 1.34 |
| Extractor bias (I_b, half I_Q, I_a) | kusmo_vtx stacks | 1.79 | 0.22 | 1.20 |
| ADA | kusmo_ada | 1.55 | 0.26 | 1.46 |
| Level string and tree | kusmo_level | 0.99 | 0.02 | 0.66 |
| Slope string and tree | kusmo_slope | 0.91 | 0.16 | 0.69 |
| Buffer | kusmo_buf | 0.44 | 0.06 | 0.55 |
| Device w and its cascode | kusmo_wip | 0.20 | 0.00 | 0.15 |

The shares add to 8.0 mV as a root sum of squares, less than the 10.9 mV of all devices together, so the squarer's error is not independent of the rest (its I_Q sets the extractor's and the ADA's bias). Sixteen draws give each sigma to about ±18 %. The level codes of the 30-sample trim run at typical (`signoff sim signoff/kusmo.toml trim --corner tt`, core extracted, commit 6aee13d) spread with a sigma of 7.3 codes, or 7.3 mV.

Against the 3 mV (0.6 %) that the level range needs, the squarer alone is twice the budget. Its error comes from the single 10/2 copies of I_P and the output diode's units, which must keep the diode's unit geometry, so that the copy ratios hold over temperature. The three attempts are in `doc/attempts/mismatch_sigma-*.md`, and the row stays open.
