# Sleep: sleep currents and wake-up (afcml.sleepsim)

Netlists: cells and driver extracted (klayout-pex CC), bias cell extracted (klayout-pex CC) (its operating point as ideal sources).

Sleep current per cell (bias -> afcml_sleep_1 asleep -> cell; the larger of the VDD and VSS currents over the input levels VDD-dV and VDD) and its bound (2.0 x the sum of the cell's single-device leakages at the corner). afcml_sleep_4: its own run, afcml_bufd_4 behind it.

| cell | typ I (nA) | typ bound (nA) | slow I (nA) | slow bound (nA) |
|---|---|---|---|---|
| afcml_sleep_1 | 0.0016 | 0.00573 | 0.0927 | 0.386 |
| afcml_sleep_4 | 0.00166 | 0.00707 | 0.098 | 0.479 |
| afcml_bufd_1 | 0.00595 | 0.0352 | 0.2 | 1.11 |
| afcml_bufd_4 | 0.00645 | 0.0626 | 0.564 | 3.92 |
| afcml_or2d_1 | 0.00896 | 0.0482 | 0.288 | 1.3 |
| afcml_or2d_4 | 0.00951 | 0.0756 | 0.79 | 4.4 |
| afcml_or3_1 | 0.012 | 0.0612 | 0.377 | 1.48 |
| afcml_or3_4 | 0.0126 | 0.0887 | 1.02 | 4.89 |
| afcml_and2d_1 | 0.0212 | 0.101 | 0.689 | 2.15 |
| afcml_and2d_4 | 0.0219 | 0.128 | 1.48 | 5.85 |
| afcml_and3_1 | 0.0401 | 0.184 | 1.27 | 3.71 |
| afcml_and3_4 | 0.0407 | 0.211 | 2.05 | 7.42 |
| afcml_xor2d_1 | 0.0246 | 0.114 | 0.779 | 2.33 |
| afcml_xor2d_4 | 0.0253 | 0.141 | 1.71 | 6.34 |
| afcml_mux2_1 | 0.0244 | 0.114 | 0.778 | 2.33 |
| afcml_mux2_4 | 0.0251 | 0.141 | 1.71 | 6.34 |
| afcml_fa_1 | 0.0641 | 0.296 | 2 | 5.91 |
| afcml_fa_4 | 0.0655 | 0.352 | 3.85 | 13.9 |
| afcml_buf_1 | 0.00624 | 0.0307 | 0.2 | 0.768 |
| afcml_buf_4 | 0.00664 | 0.0448 | 0.565 | 2.54 |
| afcml_inv_1 | 0.00641 | 0.0307 | 0.202 | 0.768 |
| afcml_inv_4 | 0.0068 | 0.0448 | 0.571 | 2.54 |
| afcml_and2_1 | 0.0216 | 0.0962 | 0.688 | 1.8 |
| afcml_and2_4 | 0.0221 | 0.11 | 1.47 | 4.48 |
| afcml_nand2_1 | 0.0222 | 0.0962 | 0.691 | 1.8 |
| afcml_nand2_4 | 0.0227 | 0.11 | 1.49 | 4.48 |
| afcml_or2_1 | 0.00955 | 0.0437 | 0.288 | 0.955 |
| afcml_or2_4 | 0.00995 | 0.0578 | 0.804 | 3.03 |
| afcml_nor2_1 | 0.00942 | 0.0437 | 0.288 | 0.955 |
| afcml_nor2_4 | 0.00986 | 0.0578 | 0.79 | 3.03 |
| afcml_xor2_1 | 0.0253 | 0.109 | 0.777 | 1.99 |
| afcml_xor2_4 | 0.0259 | 0.123 | 1.71 | 4.96 |
| afcml_xnor2_1 | 0.0253 | 0.109 | 0.777 | 1.99 |
| afcml_xnor2_4 | 0.0259 | 0.123 | 1.71 | 4.96 |
| afcml_latch_1 | 0.0297 | 0.149 | 0.978 | 3.44 |
| afcml_latch_4 | 0.0302 | 0.176 | 1.34 | 6.25 |
| afcml_dff_1 | 0.0455 | 0.236 | 1.53 | 5.3 |
| afcml_dff_4 | 0.0461 | 0.263 | 1.89 | 8.11 |
| afcml_div2_1 | 0.0442 | 0.236 | 1.53 | 5.3 |
| afcml_div2_4 | 0.0448 | 0.263 | 1.89 | 8.11 |
| afcml_tiehi | 1.32e-08 | 0.00446 | 6.5e-10 | 0.343 |
| afcml_tielo | 9.93e-05 | 0.00467 | 0.025 | 0.393 |

Level tolerances (block VBP below VDD, VBN above VSS): typ 11.0 / 4.5 mV, slow 7.5 / 5.1 mV

Wake-up: 16 x afcml_bufd_4 behind afcml_sleep_4, package L 1e-09 H, R 0.1 ohm, C 1e-12 F per pin; staged: SLEEPD = SLEEP delayed 200 ns. Netlists: block and driver extracted (klayout-pex CC), bias cell extracted (klayout-pex CC).

| corner | mode | awake | I active (mA) | wake VDD / VSS bounce (mV) | wake di/dt (mA/ns) | t wake (ns) | VREF dev wake (mV) | sleep VDD / VSS bounce (mV) | sleep di/dt (mA/ns) | t off (ns) | VREF dev sleep (mV) | HBT Vce > vce_max (ngspice warnings, worst Vce) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | abrupt | no | 0.00101 | 7.27 / -7.27 | 8.96 | 350 | 2082 | 5.58 / -5.58 | 10.79 | 300 | 2082 | 400 (1.658 V) |
| typ | staged | yes | 16.1 | 5.36 / -5.36 | 34.73 | 230 | 26 | 3.24 / -3.24 | 5.82 | 42 | 2 | none |
| slow | abrupt | no | 0.0351 | 6.52 / -6.52 | 5.95 | 61 | 2151 | 4.95 / -4.95 | 4.89 | 130 | 2150 | 400 (2.224 V) |
| slow | staged | yes | 14 | 4.30 / -4.30 | 4.18 | 262 | 12 | 2.96 / -2.96 | 4.42 | 61 | 3 | none |

Abrupt (SLEEPD tied to SLEEP) did not wake this block: the tails come up into loads that are still off, the HBTs saturate, their base current pulls VREF down (the VREF deviation above) and the bias cell stays in its second stable state.

Abrupt wake also drives HBTs of the block above the kit's Vce limit (the last column; ngspice prints at most maxwarns = 400 such lines per run, the staged mode runs first). Staged is the only way to wake a block; a staged-mode warning fails the run.

