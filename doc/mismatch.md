# Mismatch shares

Each group's share of the untrimmed output's sigma is measured on one set of mismatch draws by running every draw again with that group's mismatch taken out (`make mismatch`, `benches/mismatch_share.py`). A group's share is the sigma of the change it causes, so the shares add as a root sum of squares only where the groups are independent. VREF is read at nominal codes (level 32, slope 8) at 27 °C, and the chord from 27 °C to 125 °C is read as well, because it sets the slope code.

The table comes from `signoff sim benches/mismatch.toml share --corner tt --samples 16 --schematic` at commit e870f87, with the resized core and buffer and the squarer before its resize. The squarer's row after its resize comes from the same 16 draws at commit 1d8f245, a version that still had the first buffer (pair 20/0.25). The final design's cascodes (commit a2b7711) were not run through this table.

| Group | Devices | Sigma at VREF (mV) | Sigma of the chord (mV) |
|---|---|---|---|
| All devices | | 8.79 (1.76 %) | 1.60 |
| Squarer | kusmo_sq and kusmo_rf | 7.18, then 3.93 after its resize | 0.99, then 0.77 |
| Beta multiplier | kusmo_ptat | 3.80 | 1.10 |
| of which the PMOS mirror | xmp1, xmp2 | 2.90 | 1.01 |
| of which the weak-inversion pair | xmn1, xmn2 | 1.34 | 0.18 |
| I_w mirror, return and R_K' | kusmo_wip mirror and resistors | 2.33 | 0.09 |
| Extractor a and b devices | kusmo_vtx | 2.01 | 0.03 |
| ADA | kusmo_ada | 1.46 | 0.19 |
| Extractor bias (I_b, half I_Q, I_a) | kusmo_vtx stacks | 1.20 | 0.14 |
| Slope string and tree | kusmo_slope | 0.69 | 0.13 |
| Level string and tree | kusmo_level | 0.66 | 0.02 |
| Buffer | kusmo_buf | 0.55 | 0.04 |
| Device w and its cascode | kusmo_wip | 0.15 | 0.00 |

On that version the total fell from 9.37 mV to 6.86 mV (1.37 %) with the squarer's resize, against the 3 mV (0.6 %) that the level range needs. The largest shares left are the beta multiplier's single 10/2 mirror and the squarer's single 10/2 copies of I_P, which must keep the diode's unit geometry. The three attempts are in `doc/attempts/mismatch_sigma-*.md`.
