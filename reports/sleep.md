# Sleep: sleep currents and wake-up (afcml.sleepsim)

Sleep current per cell (bias -> afcml_sleep_1 asleep -> cell; the larger of the VDD and VSS currents over the input levels VDD-dV and VDD) and its bound (2.0 x the sum of the cell's single-device leakages at the corner).

| cell | typ I (nA) | typ bound (nA) | slow I (nA) | slow bound (nA) |
|---|---|---|---|---|
| afcml_sleep_1 | 0.00159 | 0.0057 | 0.0927 | 0.384 |
| afcml_and2_1 | 0.0212 | 0.101 | 0.689 | 2.15 |
| afcml_and2_4 | 0.0218 | 0.128 | 1.48 | 5.85 |
| afcml_and3_1 | 0.04 | 0.183 | 1.26 | 3.71 |
| afcml_and3_4 | 0.0406 | 0.211 | 2.05 | 7.41 |
| afcml_buf_1 | 0.00594 | 0.0351 | 0.2 | 1.11 |
| afcml_buf_4 | 0.0064 | 0.0622 | 0.564 | 3.91 |
| afcml_fa_1 | 0.064 | 0.296 | 2 | 5.91 |
| afcml_fa_4 | 0.0654 | 0.351 | 3.85 | 13.9 |
| afcml_mux2_1 | 0.0244 | 0.114 | 0.778 | 2.33 |
| afcml_mux2_4 | 0.0251 | 0.141 | 1.71 | 6.33 |
| afcml_or2_1 | 0.00895 | 0.0481 | 0.288 | 1.3 |
| afcml_or2_4 | 0.00946 | 0.0753 | 0.79 | 4.4 |
| afcml_or3_1 | 0.012 | 0.0611 | 0.377 | 1.48 |
| afcml_or3_4 | 0.0125 | 0.0883 | 1.02 | 4.89 |
| afcml_xor2_1 | 0.0245 | 0.114 | 0.779 | 2.33 |
| afcml_xor2_4 | 0.0252 | 0.141 | 1.71 | 6.33 |

Level tolerances (block VBP below VDD, VBN above VSS): typ 11.0 / 3.9 mV, slow 7.5 / 5.1 mV

Wake-up: 16 x afcml_buf_4 behind afcml_sleep_4, package L 1e-09 H, R 0.1 ohm, C 1e-12 F per pin; staged: SLEEPD = SLEEP delayed 200 ns.

| corner | mode | awake | I active (mA) | wake VDD / VSS bounce (mV) | wake di/dt (mA/ns) | t wake (ns) | VREF dev wake (mV) | sleep VDD / VSS bounce (mV) | sleep di/dt (mA/ns) | t off (ns) | VREF dev sleep (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | abrupt | no | 0.0005 | 6.10 / -6.10 | 2.15 | 650 | 2082 | 5.32 / -5.32 | 3.05 | 400 | 2082 |
| typ | staged | yes | 16.1 | 3.28 / -3.28 | 1.40 | 225 | 32 | 4.17 / -4.17 | 4.42 | 35 | 5 |
| slow | abrupt | no | 0.0299 | 4.82 / -4.82 | 1.54 | 51 | 2151 | 4.94 / -4.94 | 2.98 | 100 | 2151 |
| slow | staged | yes | 14 | 3.75 / -3.75 | 1.09 | 252 | 14 | 2.96 / -2.96 | 2.72 | 51 | 3 |

Wake-up: 16 x afcml_buf_1 behind afcml_sleep_1, package L 1e-09 H, R 0.1 ohm, C 1e-12 F per pin; staged: SLEEPD = SLEEP delayed 200 ns.

| corner | mode | awake | I active (mA) | wake VDD / VSS bounce (mV) | wake di/dt (mA/ns) | t wake (ns) | VREF dev wake (mV) | sleep VDD / VSS bounce (mV) | sleep di/dt (mA/ns) | t off (ns) | VREF dev sleep (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | abrupt | no | 0.0311 | 6.17 / -6.17 | 1.80 | 12 | 1244 | 5.96 / -5.96 | 0.84 | 48 | 1244 |
| typ | staged | yes | 4.05 | 3.08 / -3.08 | 0.82 | 210 | 20 | 3.35 / -3.35 | 4.36 | 35 | 4 |
| slow | abrupt | no | 0.153 | 4.19 / -4.19 | 1.40 | 18 | 1286 | 5.28 / -5.28 | 1.04 | 46 | 1286 |
| slow | staged | yes | 3.51 | 3.40 / -3.40 | 0.63 | 220 | 15 | 3.42 / -3.42 | 1.36 | 49 | 4 |

Schematic level (the hand-written CDLs), snapshot of `python -m afcml.sleepsim leak --cells all` and
`wake` (16 x afcml_buf_4 behind afcml_sleep_4; 16 x afcml_buf_1 behind afcml_sleep_1).
Abrupt (SLEEPD tied to SLEEP) does not wake either block: the tails come up into loads that are
still off, the HBTs saturate, their base current pulls VREF down and the bias cell stays in a second
stable state (VREF about 1 V) until the block sleeps again; its bounce numbers are those of a block
that never drew its current. The bounce that remains in the staged mode (3-4 mV) comes from the
control edges (driver logic and the gate charge of the pass devices), not from the block current,
whose di/dt stays near 1 mA/ns on the way up.
