# afcml_xor2d

Kind: logic. Function: Y = A^B, YB = !(A^B).

| figure | afcml_xor2d_1 typ | afcml_xor2d_1 slow | afcml_xor2d_4 typ | afcml_xor2d_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 105.6 x 11.34 = 1197.5 um2 | 105.6 x 11.34 = 1197.5 um2 | 155.52 x 11.34 = 1763.6 um2 | 155.52 x 11.34 = 1763.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.341 | 0.325 | 0.339 | 0.324 |
| supply current (uA) | 751.0 (stated 750) | 651.2 (stated 750) | 1489.8 (stated 1500) | 1294.7 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.92 | 4.27 |
| slowest arc on the bench (ps) | 42.3 | 54.3 | 39.7 | 52.5 |
| max Vce, any HBT (V) | 1.177 | 1.083 | 1.178 | 1.084 |
| min Vce, conducting HBT (V) | 0.474 | 0.399 | 0.476 | 0.400 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.345 | 0.334 | 0.343 | 0.333 |
| sleep current (nA) | 0.0246 | 0.779 | 0.0253 | 1.71 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_xor2d_1 typ | afcml_xor2d_1 slow | afcml_xor2d_4 typ | afcml_xor2d_4 slow |
|---|---|---|---|---|
| A -> Y rise | 22.7 | 30.3 | 19.6 | 26.2 |
| A -> Y fall | 31.1 | 39.1 | 26.9 | 34.0 |
| A -> YB fall | 31.8 | 39.7 | 26.6 | 33.7 |
| A -> YB rise | 23.9 | 33.2 | 20.4 | 28.5 |
| B -> Y rise | 33.3 | 45.1 | 30.7 | 42.3 |
| B -> Y fall | 42.3 | 54.3 | 39.7 | 52.5 |
| B -> YB fall | 34.2 | 42.6 | 33.8 | 43.3 |
| B -> YB rise | 24.2 | 36.2 | 27.3 | 40.5 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_xor2d_1 | Y | typ | sg13g2_xor2_1 | 1197.5 / 14.52 | 46.9 / 135.6 | 2478 / 29.91 | 83 GHz |
| afcml_xor2d_1 | Y | slow | sg13g2_xor2_1 | 1197.5 / 14.52 | 58.2 / 205.5 | 2149 / 24.08 | 89 GHz |
| afcml_xor2d_1 | YB | typ | sg13g2_xnor2_1 | 1197.5 / 14.52 | 45.2 / 119.8 | 2478 / 29.43 | 84 GHz |
| afcml_xor2d_1 | YB | slow | sg13g2_xnor2_1 | 1197.5 / 14.52 | 56.3 / 181.7 | 2149 / 23.70 | 91 GHz |
| afcml_xor2d_4 | Y | typ | sg13g2_xor2_1 | 1763.6 / 14.52 | 36.5 / 135.6 | 4916 / 29.91 | 164 GHz |
| afcml_xor2d_4 | Y | slow | sg13g2_xor2_1 | 1763.6 / 14.52 | 47.1 / 205.5 | 4273 / 24.08 | 177 GHz |
| afcml_xor2d_4 | YB | typ | sg13g2_xnor2_1 | 1763.6 / 14.52 | 35.2 / 119.8 | 4916 / 29.43 | 167 GHz |
| afcml_xor2d_4 | YB | slow | sg13g2_xnor2_1 | 1763.6 / 14.52 | 45.6 / 181.7 | 4273 / 23.70 | 180 GHz |

## Layout

![afcml_xor2d_1](img/afcml_xor2d_1.png)  
afcml_xor2d_1, 105.6 x 11.34 um
![afcml_xor2d_4](img/afcml_xor2d_4.png)  
afcml_xor2d_4, 155.52 x 11.34 um
