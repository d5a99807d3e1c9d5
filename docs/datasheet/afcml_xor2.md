# afcml_xor2

Kind: logic. Function: Y = A^B.

| figure | afcml_xor2_1 typ | afcml_xor2_1 slow | afcml_xor2_4 typ | afcml_xor2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 105.6 x 11.34 = 1197.5 um2 | 105.6 x 11.34 = 1197.5 um2 | 155.52 x 11.34 = 1763.6 um2 | 155.52 x 11.34 = 1763.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.341 | 0.326 | 0.339 | 0.325 |
| supply current (uA) | 750.8 (stated 750) | 650.8 (stated 750) | 1489.2 (stated 1500) | 1293.0 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.91 | 4.27 |
| slowest arc on the bench (ps) | 38.7 | 50.4 | 37.0 | 49.7 |
| max Vce, any HBT (V) | 1.177 | 1.083 | 1.178 | 1.084 |
| min Vce, conducting HBT (V) | 0.474 | 0.399 | 0.476 | 0.400 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.345 | 0.334 | 0.343 | 0.332 |
| two-output twin (same function's output) | afcml_xor2d_1: 1197.5 um2, slowest bench arc into Y 42.3 ps | afcml_xor2d_1: 1197.5 um2, slowest bench arc into Y 54.3 ps | afcml_xor2d_4: 1763.6 um2, slowest bench arc into Y 39.7 ps | afcml_xor2d_4: 1763.6 um2, slowest bench arc into Y 52.5 ps |
| sleep current (nA) | 0.0253 | 0.777 | 0.0259 | 1.71 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_xor2_1 typ | afcml_xor2_1 slow | afcml_xor2_4 typ | afcml_xor2_4 slow |
|---|---|---|---|---|
| A -> Y rise | 20.1 | 26.8 | 17.5 | 23.5 |
| A -> Y fall | 26.6 | 34.0 | 23.5 | 30.1 |
| B -> Y rise | 30.2 | 41.2 | 28.5 | 39.6 |
| B -> Y fall | 38.7 | 50.4 | 37.0 | 49.7 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_xor2_1 | Y | typ | sg13g2_xor2_1 | 1197.5 / 14.52 | 43.6 / 135.6 | 2478 / 29.91 | 83 GHz |
| afcml_xor2_1 | Y | slow | sg13g2_xor2_1 | 1197.5 / 14.52 | 54.4 / 205.5 | 2148 / 24.08 | 89 GHz |
| afcml_xor2_4 | Y | typ | sg13g2_xor2_1 | 1763.6 / 14.52 | 34.5 / 135.6 | 4914 / 29.91 | 164 GHz |
| afcml_xor2_4 | Y | slow | sg13g2_xor2_1 | 1763.6 / 14.52 | 44.9 / 205.5 | 4267 / 24.08 | 177 GHz |

## Layout

![afcml_xor2_1](img/afcml_xor2_1.png)  
afcml_xor2_1, 105.6 x 11.34 um
![afcml_xor2_4](img/afcml_xor2_4.png)  
afcml_xor2_4, 155.52 x 11.34 um
