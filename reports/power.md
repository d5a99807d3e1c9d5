# Power model (afcml.power)

Seed 000's use case 3 on our cells, from our ngspice runs on the extracted netlists at typ and slow; alpha = 0.6. Every identity is checked within 5%: **FAIL**.

Failures:

- 16 x afcml_bufd_1 / afcml_sleep_1 slow: E_ON vs eq. 9 (+ short-circuit): 2.216 vs 2.093 (+5.9%, tolerance 5%)

## Per cell

P_active: afcml.sim's DC supply power averaged over the truth table; I_S: the cell's tail current at the corner (its VSS current awake, afcml.sleepsim leak; only its tail resistors reach VSS), ratio = P_active / (VDD I_S); in brackets against the stated typical i_tail (tech/supply.yaml); P_sleep: VDD x the sleep current into VDD (afcml.sleepsim leak, the larger of the two input levels). E and P_AV per cell: the gated block's values / n (cells without a gating run: eq. 13). Crossover: where eq. 13 for our cell meets alpha P_kit(f) + (1 - alpha) P_kit,leak (* extrapolated beyond the simulated frequencies).

| cell | corner | P_active (uW) | VDD I_S (uW) | ratio | P_sleep (nW) | P_active/P_sleep | E_ON / cell (pJ) | E_OFF / cell (pJ) | eq. 9 = 10 / cell (pJ) | P_AV a=0.6 (uW) | eq. 11 (uW) | crossover vs kit CMOS (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| afcml_bufd_1 | typ | 834 | 834 | 1.000 (1.011) | 0.0032 | 2.6e+08 | 0.124 | 0.121 | 0.118 | 384 | 384 | inv 94.1*, buf 54.2* |
| afcml_bufd_1 | slow | 723 | 723 | 1.000 (0.877) | 0.584 | 1.24e+06 | 0.138 | 0.134 | 0.131 | 321 | 321 | inv 82.6*, buf 48* |
| afcml_bufd_4 | typ | 3.33e+03 | 3.33e+03 | 1.000 (1.008) | 0.0125 | 2.66e+08 | 0.293 | 0.323 | 0.306 | 1.55e+03 | 1.55e+03 | – |
| afcml_bufd_4 | slow | 2.88e+03 | 2.88e+03 | 1.000 (0.874) | 1.86 | 1.55e+06 | 0.35 | 0.375 | 0.354 | 1.28e+03 | 1.28e+03 | – |
| afcml_or2d_1 | typ | 835 | 834 | 1.001 (1.012) | 0.00321 | 2.6e+08 | – | – | – | 501 | 501 (eq. 13) | or2 49.1* |
| afcml_or2d_1 | slow | 724 | 723 | 1.001 (0.878) | 0.61 | 1.19e+06 | – | – | – | 434 | 434 (eq. 13) | or2 45.1* |
| afcml_or2d_4 | typ | 3.33e+03 | 3.33e+03 | 1.001 (1.009) | 0.0126 | 2.65e+08 | – | – | – | 2e+03 | 2e+03 (eq. 13) | – |
| afcml_or2d_4 | slow | 2.89e+03 | 2.88e+03 | 1.001 (0.875) | 2.35 | 1.23e+06 | – | – | – | 1.73e+03 | 1.73e+03 (eq. 13) | – |
| afcml_or3_1 | typ | 836 | 834 | 1.002 (1.013) | 0.00321 | 2.6e+08 | – | – | – | 501 | 501 (eq. 13) | – |
| afcml_or3_1 | slow | 724 | 723 | 1.001 (0.878) | 0.615 | 1.18e+06 | – | – | – | 435 | 435 (eq. 13) | – |
| afcml_or3_4 | typ | 3.33e+03 | 3.33e+03 | 1.001 (1.010) | 0.0126 | 2.65e+08 | – | – | – | 2e+03 | 2e+03 (eq. 13) | – |
| afcml_or3_4 | slow | 2.89e+03 | 2.88e+03 | 1.001 (0.875) | 2.41 | 1.2e+06 | – | – | – | 1.73e+03 | 1.73e+03 (eq. 13) | – |
| afcml_and2d_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0287 | 8.64e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | and2 148* |
| afcml_and2d_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.868) | 1.38 | 1.55e+06 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | and2 132* |
| afcml_and2d_4 | typ | 4.92e+03 | 4.92e+03 | 1.000 (0.993) | 0.0381 | 1.29e+08 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_and2d_4 | slow | 4.27e+03 | 4.28e+03 | 0.999 (0.863) | 3.13 | 1.37e+06 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |
| afcml_and3_1 | typ | 4.13e+03 | 4.13e+03 | 1.000 (1.001) | 0.0821 | 5.03e+07 | – | – | – | 2.48e+03 | 2.48e+03 (eq. 13) | – |
| afcml_and3_1 | slow | 3.58e+03 | 3.59e+03 | 0.998 (0.868) | 3.29 | 1.09e+06 | – | – | – | 2.15e+03 | 2.15e+03 (eq. 13) | – |
| afcml_and3_4 | typ | 6.57e+03 | 6.57e+03 | 1.001 (0.995) | 0.0915 | 7.18e+07 | – | – | – | 3.94e+03 | 3.94e+03 (eq. 13) | – |
| afcml_and3_4 | slow | 5.71e+03 | 5.71e+03 | 0.999 (0.865) | 4.73 | 1.21e+06 | – | – | – | 3.42e+03 | 3.42e+03 (eq. 13) | – |
| afcml_xor2d_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0287 | 8.64e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | xor2 108* |
| afcml_xor2d_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.868) | 1.4 | 1.54e+06 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | xor2 102* |
| afcml_xor2d_4 | typ | 4.92e+03 | 4.92e+03 | 1.000 (0.993) | 0.0381 | 1.29e+08 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_xor2d_4 | slow | 4.27e+03 | 4.28e+03 | 0.999 (0.863) | 3.22 | 1.33e+06 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |
| afcml_mux2_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0287 | 8.64e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | mux2 127* |
| afcml_mux2_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.868) | 1.4 | 1.53e+06 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | mux2 122* |
| afcml_mux2_4 | typ | 4.92e+03 | 4.92e+03 | 1.000 (0.993) | 0.0382 | 1.29e+08 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_mux2_4 | slow | 4.27e+03 | 4.28e+03 | 0.999 (0.863) | 3.22 | 1.32e+06 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |
| afcml_fa_1 | typ | 4.94e+03 | 4.93e+03 | 1.001 (0.998) | 0.0798 | 6.19e+07 | – | – | – | 2.96e+03 | 2.96e+03 (eq. 13) | fa 63* |
| afcml_fa_1 | slow | 4.29e+03 | 4.29e+03 | 1.000 (0.867) | 3.64 | 1.18e+06 | – | – | – | 2.57e+03 | 2.57e+03 (eq. 13) | fa 64.4* |
| afcml_fa_4 | typ | 9.82e+03 | 9.8e+03 | 1.002 (0.992) | 0.0986 | 9.95e+07 | – | – | – | 5.89e+03 | 5.89e+03 (eq. 13) | – |
| afcml_fa_4 | slow | 8.54e+03 | 8.53e+03 | 1.001 (0.862) | 7.26 | 1.18e+06 | – | – | – | 5.12e+03 | 5.12e+03 (eq. 13) | – |
| afcml_buf_1 | typ | 833 | 834 | 0.999 (1.010) | 0.0148 | 5.63e+07 | – | – | – | 500 | 500 (eq. 13) | – |
| afcml_buf_1 | slow | 722 | 723 | 0.998 (0.875) | 0.651 | 1.11e+06 | – | – | – | 433 | 433 (eq. 13) | – |
| afcml_buf_4 | typ | 3.32e+03 | 3.33e+03 | 0.999 (1.007) | 0.0194 | 1.71e+08 | – | – | – | 1.99e+03 | 1.99e+03 (eq. 13) | – |
| afcml_buf_4 | slow | 2.88e+03 | 2.88e+03 | 0.998 (0.872) | 1.86 | 1.54e+06 | – | – | – | 1.73e+03 | 1.73e+03 (eq. 13) | – |
| afcml_inv_1 | typ | 833 | 834 | 0.999 (1.010) | 0.0138 | 6.03e+07 | – | – | – | 500 | 500 (eq. 13) | – |
| afcml_inv_1 | slow | 722 | 723 | 0.998 (0.875) | 0.666 | 1.08e+06 | – | – | – | 433 | 433 (eq. 13) | – |
| afcml_inv_4 | typ | 3.32e+03 | 3.33e+03 | 0.999 (1.007) | 0.0186 | 1.79e+08 | – | – | – | 1.99e+03 | 1.99e+03 (eq. 13) | – |
| afcml_inv_4 | slow | 2.88e+03 | 2.88e+03 | 0.998 (0.872) | 1.89 | 1.53e+06 | – | – | – | 1.73e+03 | 1.73e+03 (eq. 13) | – |
| afcml_and2_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0457 | 5.42e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | – |
| afcml_and2_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.867) | 2.01 | 1.07e+06 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | – |
| afcml_and2_4 | typ | 4.91e+03 | 4.92e+03 | 0.999 (0.993) | 0.0483 | 1.02e+08 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_and2_4 | slow | 4.26e+03 | 4.28e+03 | 0.997 (0.861) | 4.25 | 1e+06 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |
| afcml_nand2_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0644 | 3.85e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | – |
| afcml_nand2_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.868) | 2.28 | 9.42e+05 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | – |
| afcml_nand2_4 | typ | 4.92e+03 | 4.92e+03 | 0.999 (0.993) | 0.0693 | 7.09e+07 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_nand2_4 | slow | 4.27e+03 | 4.28e+03 | 0.998 (0.863) | 4.92 | 8.69e+05 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |
| afcml_or2_1 | typ | 835 | 834 | 1.001 (1.012) | 0.028 | 2.98e+07 | – | – | – | 501 | 501 (eq. 13) | – |
| afcml_or2_1 | slow | 723 | 723 | 1.000 (0.877) | 0.941 | 7.68e+05 | – | – | – | 434 | 434 (eq. 13) | – |
| afcml_or2_4 | typ | 3.33e+03 | 3.33e+03 | 1.001 (1.009) | 0.0327 | 1.02e+08 | – | – | – | 2e+03 | 2e+03 (eq. 13) | – |
| afcml_or2_4 | slow | 2.88e+03 | 2.88e+03 | 1.000 (0.874) | 2.65 | 1.09e+06 | – | – | – | 1.73e+03 | 1.73e+03 (eq. 13) | – |
| afcml_nor2_1 | typ | 834 | 834 | 1.000 (1.011) | 0.0146 | 5.72e+07 | – | – | – | 500 | 500 (eq. 13) | – |
| afcml_nor2_1 | slow | 722 | 723 | 0.998 (0.875) | 0.837 | 8.62e+05 | – | – | – | 433 | 433 (eq. 13) | – |
| afcml_nor2_4 | typ | 3.33e+03 | 3.33e+03 | 1.000 (1.008) | 0.0189 | 1.76e+08 | – | – | – | 2e+03 | 2e+03 (eq. 13) | – |
| afcml_nor2_4 | slow | 2.88e+03 | 2.88e+03 | 0.998 (0.872) | 2.44 | 1.18e+06 | – | – | – | 1.73e+03 | 1.73e+03 (eq. 13) | – |
| afcml_xor2_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0582 | 4.26e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | – |
| afcml_xor2_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.868) | 2.03 | 1.06e+06 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | – |
| afcml_xor2_4 | typ | 4.91e+03 | 4.92e+03 | 0.999 (0.993) | 0.0637 | 7.71e+07 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_xor2_4 | slow | 4.27e+03 | 4.28e+03 | 0.997 (0.862) | 4.43 | 9.62e+05 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |
| afcml_xnor2_1 | typ | 2.48e+03 | 2.48e+03 | 0.999 (1.001) | 0.0577 | 4.29e+07 | – | – | – | 1.49e+03 | 1.49e+03 (eq. 13) | – |
| afcml_xnor2_1 | slow | 2.15e+03 | 2.15e+03 | 0.997 (0.868) | 2.05 | 1.05e+06 | – | – | – | 1.29e+03 | 1.29e+03 (eq. 13) | – |
| afcml_xnor2_4 | typ | 4.91e+03 | 4.92e+03 | 0.999 (0.993) | 0.0632 | 7.77e+07 | – | – | – | 2.95e+03 | 2.95e+03 (eq. 13) | – |
| afcml_xnor2_4 | slow | 4.27e+03 | 4.28e+03 | 0.997 (0.862) | 4.62 | 9.24e+05 | – | – | – | 2.56e+03 | 2.56e+03 (eq. 13) | – |

## Gating (blocks behind a sleep driver, one schedule period)

C_G1: the driver's control nets (SLEEP and SLEEPD inputs, their complements and the logic's inner nets), C_G2: VBP, C_G3: VBN (the block's gates, the driver's terminals and the wiring). Each net's C = extracted C (every Cext touching it, to ground) + the model's terminal capacitances (PSP cgg / cdd / css with overlap and junction parts) at each time point of the transient; C_G = its charge over its swing. E_ON / E_OFF: the energy the gating dissipates in the transition = the net energy of its sources (driver VDD, ideal VBP_I / VBN_I, control inputs as CMOS gates on VDD) minus the change of the energy stored in those capacitances. E_sc: the short-circuit current of the driver's gates (through its PMOS and NMOS at once, from the device currents), which eq. 9 / 10 leave out. Per cycle the stored energy returns: the sources' energy against eq. 9 + 10. E drawn from VDD (VDD x the charges) is shown for reference: it is not split evenly. P_AV: energy drawn from VDD by block and gating over the period / T; eq. 11 with the block terms E_ON,blk / E_OFF,blk (the staged wake ramps the block current up over the staging and the tails ramp off after SLEEP rises); the paper's form, gating only, beside.

| block | corner | C_G1 (fF) | C_G2 (fF) | C_G3 (fF) | V_BP / V_BN (V) | eq. 9 = 10 (pJ) | E_sc on / off (pJ) | E_ON (pJ) | eq. 9 + E_sc | E_OFF (pJ) | eq. 10 + E_sc | per cycle (pJ) | eq. 9 + 10 + E_sc | E_ON / E_OFF drawn from VDD (pJ) | E_ON,blk / E_OFF,blk (pJ) | P_AV (mW) | eq. 11 | eq. 11 gating only | eq. 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 x afcml_bufd_1 / afcml_sleep_1 | typ | 149 | 487 | 446 | 1.665 / 1.397 | 1.89 | 0.00288 / 0.101 | 1.98 | 1.9 | 1.94 | 2 | 3.98 | 3.89 | 3.03 / 3.56 | -2.07e+03 / 201 | 6.14 | 6.14 | 8.01 | 8.01 |
| 16 x afcml_bufd_1 / afcml_sleep_1 | slow | 146 | 486 | 450 | 1.509 / 1.516 | 2.09 | 0.00214 / 0.0973 | 2.22 | 2.09 | 2.14 | 2.19 | 4.43 | 4.28 | 3.22 / 3.79 | -2.06e+03 / 249 | 5.14 | 5.13 | 6.95 | 6.94 |
| 16 x afcml_bufd_4 / afcml_sleep_4 | typ | 159 | 1.82e+03 | 1.63e+03 | 1.665 / 1.397 | 4.89 | 0.00202 / 0.109 | 4.69 | 4.89 | 5.17 | 5 | 9.94 | 9.89 | 8.84 / 10.8 | -7.93e+03 / 786 | 24.8 | 24.8 | 31.9 | 31.9 |
| 16 x afcml_bufd_4 / afcml_sleep_4 | slow | 156 | 1.82e+03 | 1.65e+03 | 1.509 / 1.516 | 5.67 | 0.00214 / 0.108 | 5.61 | 5.67 | 6 | 5.78 | 11.7 | 11.4 | 9.58 / 11.7 | -8.15e+03 / 992 | 20.5 | 20.5 | 27.7 | 27.7 |

## Against the kit's CMOS cells

| function | kit cell | ours | corner | kit P(f) = a + b f: a (uW), b (uW/GHz) | kit leakage (nW) | our P_AV (uW) | crossover (GHz) |
|---|---|---|---|---|---|---|---|
| inv | sg13g2_inv_1 | afcml_bufd_1 | typ | -0.00422, 8.86 | 0.0642 | 500 | 94.1 (extrapolated) |
| inv | sg13g2_inv_1 | afcml_bufd_1 | slow | -0.00356, 8.75 | 0.374 | 434 | 82.6 (extrapolated) |
| buf | sg13g2_buf_1 | afcml_bufd_1 | typ | -0.00237, 15.4 | 0.112 | 500 | 54.2 (extrapolated) |
| buf | sg13g2_buf_1 | afcml_bufd_1 | slow | 0.0156, 15.1 | 0.647 | 434 | 48 (extrapolated) |
| or2 | sg13g2_or2_1 | afcml_or2d_1 | typ | 0.563, 17 | 0.123 | 501 | 49.1 (extrapolated) |
| or2 | sg13g2_or2_1 | afcml_or2d_1 | slow | 1.23, 16 | 0.769 | 434 | 45.1 (extrapolated) |
| and2 | sg13g2_and2_1 | afcml_and2d_1 | typ | 0.0422, 16.7 | 0.139 | 1.49e+03 | 148 (extrapolated) |
| and2 | sg13g2_and2_1 | afcml_and2d_1 | slow | 0.277, 16.3 | 0.875 | 1.29e+03 | 132 (extrapolated) |
| xor2 | sg13g2_xor2_1 | afcml_xor2d_1 | typ | 1.02, 22.9 | 0.184 | 1.49e+03 | 108 (extrapolated) |
| xor2 | sg13g2_xor2_1 | afcml_xor2d_1 | slow | 2.26, 21.1 | 0.921 | 1.29e+03 | 102 (extrapolated) |
| mux2 | sg13g2_mux2_1 | afcml_mux2_1 | typ | 1.69, 19.6 | 0.234 | 1.49e+03 | 127 (extrapolated) |
| mux2 | sg13g2_mux2_1 | afcml_mux2_1 | slow | 3.15, 17.6 | 1.2 | 1.29e+03 | 122 (extrapolated) |
| fa | kit_fa | afcml_fa_1 | typ | 8.61, 78.3 | 0.753 | 2.96e+03 | 63 (extrapolated) |
| fa | kit_fa | afcml_fa_1 | slow | 17.3, 66.4 | 4.34 | 2.57e+03 | 64.4 (extrapolated) |

Kit cells simulated at 1.2 V, f = 0.5, 1.0, 2.0, 3.0 GHz (one ngspice process, 79.5 s); the simulated points lie within 14% of the fitted line. An extrapolated crossover lies beyond the simulated frequencies (the kit cells are not shown to run there).

The paper's 130 nm figures (drawn beside ours in the plots, not pass marks): I_S = 16 uA, P_active / P_sleep = 65, crossover buf 1.35 GHz, fa 1.0 GHz.

Plots: `power_cells.png` (P_active against VDD I_S, P_active / P_sleep), `power_gating.png` (E_ON / E_OFF against eq. 9 / 10, P_AV against alpha), `power_crossover.png`.
