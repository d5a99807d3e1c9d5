# afcml_and3

Kind: logic. Function: Y = A&B&C, YB = !(A&B&C).

| figure | afcml_and3_1 typ | afcml_and3_1 slow | afcml_and3_4 typ | afcml_and3_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 166.08 x 11.34 = 1883.3 um2 | 166.08 x 11.34 = 1883.3 um2 | 220.32 x 11.34 = 2498.4 um2 | 220.32 x 11.34 = 2498.4 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.341 | 0.326 | 0.339 | 0.324 |
| supply current (uA) | 1251.0 (stated 1250) | 1085.2 (stated 1250) | 1990.9 (stated 2000) | 1729.4 (stated 2000) |
| static power (mW) | 4.13 | 3.58 | 6.57 | 5.71 |
| slowest arc on the bench (ps) | 64.2 | 86.2 | 64.2 | 86.7 |
| max Vce, any HBT (V) | 1.176 | 1.083 | 1.174 | 1.083 |
| min Vce, conducting HBT (V) | 0.474 | 0.397 | 0.474 | 0.397 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.347 | 0.343 | 0.346 | 0.342 |
| sleep current (nA) | 0.0401 | 1.27 | 0.0407 | 2.05 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_and3_1 typ | afcml_and3_1 slow | afcml_and3_4 typ | afcml_and3_4 slow |
|---|---|---|---|---|
| A -> Y rise | 22.6 | 30.1 | 19.5 | 26.1 |
| A -> Y fall | 29.3 | 36.9 | 25.5 | 32.6 |
| A -> YB fall | 21.2 | 27.1 | 19.9 | 25.3 |
| A -> YB rise | 15.6 | 22.6 | 15.0 | 21.6 |
| B -> Y rise | 49.1 | 67.6 | 48.6 | 67.7 |
| B -> Y fall | 50.4 | 67.9 | 49.8 | 67.7 |
| B -> YB fall | 57.3 | 75.6 | 57.0 | 76.0 |
| B -> YB rise | 43.2 | 60.4 | 43.9 | 61.6 |
| C -> Y rise | 55.7 | 78.1 | 55.8 | 78.5 |
| C -> Y fall | 54.4 | 75.3 | 54.4 | 76.0 |
| C -> YB fall | 64.2 | 86.2 | 64.2 | 86.7 |
| C -> YB rise | 47.2 | 67.7 | 48.2 | 69.4 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_and3_1 | Y | typ | sg13g2_and3_1 | 1883.3 / 12.70 | 59.2 / 141.3 | 4128 / 30.79 | 134 GHz |
| afcml_and3_1 | Y | slow | sg13g2_and3_1 | 1883.3 / 12.70 | 78.0 / 220.6 | 3581 / 24.80 | 144 GHz |
| afcml_and3_1 | YB | typ | sg13g2_nand3_1 | 1883.3 / 9.07 | 71.5 / 119.2 | 4128 / 23.56 | 175 GHz |
| afcml_and3_1 | YB | slow | sg13g2_nand3_1 | 1883.3 / 9.07 | 91.7 / 188.0 | 3581 / 19.13 | 187 GHz |
| afcml_and3_4 | Y | typ | sg13g2_and3_2 | 2498.4 / 12.70 | 53.6 / 150.7 | 6570 / 38.31 | 171 GHz |
| afcml_and3_4 | Y | slow | sg13g2_and3_2 | 2498.4 / 12.70 | 72.4 / 235.7 | 5707 / 30.49 | 187 GHz |
| afcml_and3_4 | YB | typ | sg13g2_nand3_1 | 2498.4 / 9.07 | 64.2 / 119.2 | 6570 / 23.56 | 279 GHz |
| afcml_and3_4 | YB | slow | sg13g2_nand3_1 | 2498.4 / 9.07 | 84.8 / 188.0 | 5707 / 19.13 | 298 GHz |

## Layout

![afcml_and3_1](img/afcml_and3_1.png)  
afcml_and3_1, 166.08 x 11.34 um
![afcml_and3_4](img/afcml_and3_4.png)  
afcml_and3_4, 220.32 x 11.34 um
