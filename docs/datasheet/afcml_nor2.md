# afcml_nor2

Kind: logic. Function: Y = !(A|B).

| figure | afcml_nor2_1 typ | afcml_nor2_1 slow | afcml_nor2_4 typ | afcml_nor2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 48 x 11.34 = 544.3 um2 | 48 x 11.34 = 544.3 um2 | 81.12 x 11.34 = 919.9 um2 | 81.12 x 11.34 = 919.9 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.358 | 0.343 | 0.356 | 0.341 |
| supply current (uA) | 252.8 (stated 250) | 218.7 (stated 250) | 1008.0 (stated 1000) | 872.1 (stated 1000) |
| static power (mW) | 0.83 | 0.72 | 3.33 | 2.88 |
| slowest arc on the bench (ps) | 23.8 | 30.7 | 21.3 | 27.7 |
| max Vce, any HBT (V) | 0.994 | 0.906 | 0.993 | 0.905 |
| min Vce, conducting HBT (V) | 0.438 | 0.353 | 0.439 | 0.355 |
| tail node min (V) | 2.307 | 2.394 | 2.307 | 2.395 |
| load drop max (V) | 0.360 | 0.352 | 0.358 | 0.350 |
| two-output twin (same function's output) | afcml_or2d_1: 544.3 um2, slowest bench arc into YB 23.8 ps | afcml_or2d_1: 544.3 um2, slowest bench arc into YB 30.7 ps | afcml_or2d_4: 919.9 um2, slowest bench arc into YB 21.3 ps | afcml_or2d_4: 919.9 um2, slowest bench arc into YB 27.7 ps |
| sleep current (nA) | 0.00942 | 0.288 | 0.00986 | 0.79 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_nor2_1 typ | afcml_nor2_1 slow | afcml_nor2_4 typ | afcml_nor2_4 slow |
|---|---|---|---|---|
| A -> Y fall | 23.8 | 30.6 | 21.3 | 27.7 |
| A -> Y rise | 17.3 | 25.2 | 15.2 | 22.5 |
| B -> Y fall | 23.8 | 30.7 | 21.3 | 27.6 |
| B -> Y rise | 17.4 | 25.3 | 15.2 | 22.5 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_nor2_1 | Y | typ | sg13g2_nor2_1 | 544.3 / 7.26 | 26.8 / 101.9 | 834 / 20.77 | 40 GHz |
| afcml_nor2_1 | Y | slow | sg13g2_nor2_1 | 544.3 / 7.26 | 31.0 / 152.8 | 722 / 16.84 | 43 GHz |
| afcml_nor2_4 | Y | typ | sg13g2_nor2_2 | 919.9 / 10.89 | 19.7 / 73.5 | 3326 / 27.23 | 122 GHz |
| afcml_nor2_4 | Y | slow | sg13g2_nor2_2 | 919.9 / 10.89 | 23.3 / 108.2 | 2878 / 22.14 | 130 GHz |

## Layout

![afcml_nor2_1](img/afcml_nor2_1.png)  
afcml_nor2_1, 48 x 11.34 um
![afcml_nor2_4](img/afcml_nor2_4.png)  
afcml_nor2_4, 81.12 x 11.34 um
