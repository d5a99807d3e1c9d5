# afcml_and2d

Kind: logic. Function: Y = A&B, YB = !(A&B).

| figure | afcml_and2d_1 typ | afcml_and2d_1 slow | afcml_and2d_4 typ | afcml_and2d_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 96.48 x 11.34 = 1094.1 um2 | 96.48 x 11.34 = 1094.1 um2 | 142.56 x 11.34 = 1616.6 um2 | 142.56 x 11.34 = 1616.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.342 | 0.330 | 0.340 | 0.329 |
| supply current (uA) | 751.0 (stated 750) | 651.2 (stated 750) | 1489.8 (stated 1500) | 1294.7 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.92 | 4.27 |
| slowest arc on the bench (ps) | 35.7 | 46.4 | 36.1 | 48.2 |
| max Vce, any HBT (V) | 1.176 | 1.083 | 1.174 | 1.083 |
| min Vce, conducting HBT (V) | 0.474 | 0.399 | 0.476 | 0.400 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.346 | 0.341 | 0.344 | 0.339 |
| sleep current (nA) | 0.0212 | 0.689 | 0.0219 | 1.48 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_and2d_1 typ | afcml_and2d_1 slow | afcml_and2d_4 typ | afcml_and2d_4 slow |
|---|---|---|---|---|
| A -> Y rise | 22.2 | 29.7 | 19.9 | 26.7 |
| A -> Y fall | 29.0 | 37.1 | 26.2 | 33.5 |
| A -> YB fall | 21.9 | 27.8 | 20.4 | 25.8 |
| A -> YB rise | 16.4 | 23.5 | 15.5 | 22.1 |
| B -> Y rise | 27.5 | 38.1 | 26.9 | 38.0 |
| B -> Y fall | 35.7 | 46.4 | 36.1 | 48.2 |
| B -> YB fall | 26.8 | 36.9 | 27.7 | 38.3 |
| B -> YB rise | 19.2 | 29.7 | 23.6 | 35.8 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_and2d_1 | Y | typ | sg13g2_and2_1 | 1094.1 / 9.07 | 39.6 / 107.1 | 2478 / 28.33 | 87 GHz |
| afcml_and2d_1 | Y | slow | sg13g2_and2_1 | 1094.1 / 9.07 | 48.5 / 163.3 | 2149 / 22.84 | 94 GHz |
| afcml_and2d_1 | YB | typ | sg13g2_nand2_1 | 1094.1 / 7.26 | 32.1 / 80.6 | 2478 / 20.47 | 121 GHz |
| afcml_and2d_1 | YB | slow | sg13g2_nand2_1 | 1094.1 / 7.26 | 39.5 / 123.5 | 2149 / 16.65 | 129 GHz |
| afcml_and2d_4 | Y | typ | sg13g2_and2_2 | 1616.6 / 10.89 | 32.6 / 110.9 | 4916 / 35.72 | 138 GHz |
| afcml_and2d_4 | Y | slow | sg13g2_and2_2 | 1616.6 / 10.89 | 41.8 / 169.3 | 4273 / 28.48 | 150 GHz |
| afcml_and2d_4 | YB | typ | sg13g2_nand2_2 | 1616.6 / 10.89 | 28.3 / 60.4 | 4916 / 26.04 | 189 GHz |
| afcml_and2d_4 | YB | slow | sg13g2_nand2_2 | 1616.6 / 10.89 | 36.0 / 90.8 | 4273 / 21.27 | 201 GHz |

## Layout

![afcml_and2d_1](img/afcml_and2d_1.png)  
afcml_and2d_1, 96.48 x 11.34 um
![afcml_and2d_4](img/afcml_and2d_4.png)  
afcml_and2d_4, 142.56 x 11.34 um
