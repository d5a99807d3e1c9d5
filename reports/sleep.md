# Sleep: sleep currents and wake-up (afcml.sleepsim)

Netlists: cells and driver extracted (klayout-pex CC), bias cell extracted (klayout-pex CC) (its operating point as ideal sources).

Sleep current per cell (bias -> afcml_sleep_1 asleep -> cell; the larger of the VDD and VSS currents over the input levels VDD-dV and VDD) and its bound (2.0 x the sum of the cell's single-device leakages at the corner). afcml_sleep_4: its own run, afcml_buf_4 behind it.

| cell | typ I (nA) | typ bound (nA) | slow I (nA) | slow bound (nA) |
|---|---|---|---|---|
| afcml_sleep_1 | 0.0016 | 0.00573 | 0.0927 | 0.386 |
| afcml_sleep_4 | 0.00166 | 0.00707 | 0.098 | 0.479 |
| afcml_buf_1 | 0.00595 | 0.0352 | 0.2 | 1.11 |
| afcml_buf_4 | 0.00645 | 0.0626 | 0.564 | 3.92 |
| afcml_or2_1 | 0.00896 | 0.0482 | 0.288 | 1.3 |
| afcml_or2_4 | 0.00951 | 0.0756 | 0.79 | 4.4 |
| afcml_or3_1 | 0.012 | 0.0612 | 0.377 | 1.48 |
| afcml_or3_4 | 0.0126 | 0.0887 | 1.02 | 4.89 |
| afcml_and2_1 | 0.0212 | 0.101 | 0.689 | 2.15 |
| afcml_and2_4 | 0.0219 | 0.128 | 1.48 | 5.85 |
| afcml_and3_1 | 0.0401 | 0.184 | 1.27 | 3.71 |
| afcml_and3_4 | 0.0407 | 0.211 | 2.05 | 7.42 |
| afcml_xor2_1 | 0.0246 | 0.114 | 0.779 | 2.33 |
| afcml_xor2_4 | 0.0253 | 0.141 | 1.71 | 6.34 |
| afcml_mux2_1 | 0.0244 | 0.114 | 0.778 | 2.33 |
| afcml_mux2_4 | 0.0251 | 0.141 | 1.71 | 6.34 |
| afcml_fa_1 | 0.0641 | 0.296 | 2 | 5.91 |
| afcml_fa_4 | 0.0655 | 0.352 | 3.85 | 13.9 |
| afcml_latch_1 | 0.0297 | 0.149 | 0.978 | 3.44 |
| afcml_latch_4 | 0.0302 | 0.176 | 1.34 | 6.25 |
| afcml_dff_1 | 0.0455 | 0.236 | 1.53 | 5.3 |
| afcml_dff_4 | 0.0461 | 0.263 | 1.89 | 8.11 |
| afcml_div2_1 | 0.0442 | 0.236 | 1.53 | 5.3 |
| afcml_div2_4 | 0.0448 | 0.263 | 1.89 | 8.11 |

Level tolerances (block VBP below VDD, VBN above VSS): typ 11.0 / 4.5 mV, slow 7.5 / 5.1 mV

Wake-up: 16 x afcml_buf_4 behind afcml_sleep_4, package L 1e-09 H, R 0.1 ohm, C 1e-12 F per pin; staged: SLEEPD = SLEEP delayed 200 ns. Netlists: block and driver extracted (klayout-pex CC), bias cell extracted (klayout-pex CC).

| corner | mode | awake | I active (mA) | wake VDD / VSS bounce (mV) | wake di/dt (mA/ns) | t wake (ns) | VREF dev wake (mV) | sleep VDD / VSS bounce (mV) | sleep di/dt (mA/ns) | t off (ns) | VREF dev sleep (mV) | HBT Vce > vce_max (ngspice warnings, worst Vce) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | abrupt | no | 0.00101 | 7.10 / -7.10 | 10.49 | 350 | 2082 | 5.25 / -5.25 | 6.61 | 300 | 2082 | 400 (1.655 V) |
| typ | staged | yes | 16.1 | 5.25 / -5.25 | 6.59 | 231 | 26 | 3.21 / -3.21 | 5.79 | 42 | 2 | none |
| slow | abrupt | no | 0.0344 | 6.40 / -6.40 | 6.64 | 61 | 2151 | 5.05 / -5.05 | 7.21 | 131 | 2150 | 400 (2.215 V) |
| slow | staged | yes | 14 | 4.52 / -4.52 | 11.51 | 263 | 12 | 2.95 / -2.95 | 4.49 | 62 | 3 | none |

Abrupt (SLEEPD tied to SLEEP) did not wake this block: the tails come up into loads that are still off, the HBTs saturate, their base current pulls VREF down (the VREF deviation above) and the bias cell stays in its second stable state.

Abrupt wake also drives HBTs of the block above the kit's Vce limit (the last column; ngspice prints at most maxwarns = 400 such lines per run, the staged mode runs first). Staged is the only way to wake a block; a staged-mode warning fails the run.

