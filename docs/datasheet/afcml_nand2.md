# afcml_nand2

Kind: logic. Function: Y = !(A&B).

| figure | afcml_nand2_1 typ | afcml_nand2_1 slow | afcml_nand2_4 typ | afcml_nand2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 96.48 x 11.34 = 1094.1 um2 | 96.48 x 11.34 = 1094.1 um2 | 142.56 x 11.34 = 1616.6 um2 | 142.56 x 11.34 = 1616.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.344 | 0.330 | 0.343 | 0.329 |
| supply current (uA) | 750.9 (stated 750) | 651.0 (stated 750) | 1489.5 (stated 1500) | 1293.8 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.92 | 4.27 |
| slowest arc on the bench (ps) | 28.9 | 39.1 | 28.7 | 39.6 |
| max Vce, any HBT (V) | 1.176 | 1.083 | 1.174 | 1.083 |
| min Vce, conducting HBT (V) | 0.474 | 0.399 | 0.476 | 0.400 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.345 | 0.334 | 0.343 | 0.332 |
| two-output twin (same function's output) | afcml_and2d_1: 1094.1 um2, slowest bench arc into YB 26.8 ps | afcml_and2d_1: 1094.1 um2, slowest bench arc into YB 36.9 ps | afcml_and2d_4: 1616.6 um2, slowest bench arc into YB 27.7 ps | afcml_and2d_4: 1616.6 um2, slowest bench arc into YB 38.3 ps |
| sleep current (nA) | 0.0222 | 0.691 | 0.0227 | 1.49 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_nand2_1 typ | afcml_nand2_1 slow | afcml_nand2_4 typ | afcml_nand2_4 slow |
|---|---|---|---|---|
| A -> Y fall | 21.8 | 27.6 | 20.3 | 25.7 |
| A -> Y rise | 16.0 | 23.1 | 15.2 | 21.7 |
| B -> Y fall | 28.9 | 39.1 | 28.7 | 39.6 |
| B -> Y rise | 21.8 | 32.6 | 26.2 | 38.8 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_nand2_1 | Y | typ | sg13g2_nand2_1 | 1094.1 / 7.26 | 34.1 / 80.6 | 2478 / 20.47 | 121 GHz |
| afcml_nand2_1 | Y | slow | sg13g2_nand2_1 | 1094.1 / 7.26 | 42.5 / 123.5 | 2148 / 16.65 | 129 GHz |
| afcml_nand2_4 | Y | typ | sg13g2_nand2_2 | 1616.6 / 10.89 | 29.1 / 60.4 | 4915 / 26.04 | 189 GHz |
| afcml_nand2_4 | Y | slow | sg13g2_nand2_2 | 1616.6 / 10.89 | 37.2 / 90.8 | 4270 / 21.27 | 201 GHz |

## Layout

![afcml_nand2_1](img/afcml_nand2_1.png)  
afcml_nand2_1, 96.48 x 11.34 um
![afcml_nand2_4](img/afcml_nand2_4.png)  
afcml_nand2_4, 142.56 x 11.34 um
