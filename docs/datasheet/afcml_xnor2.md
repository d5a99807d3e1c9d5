# afcml_xnor2

Kind: logic. Function: Y = !(A^B).

| figure | afcml_xnor2_1 typ | afcml_xnor2_1 slow | afcml_xnor2_4 typ | afcml_xnor2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 105.6 x 11.34 = 1197.5 um2 | 105.6 x 11.34 = 1197.5 um2 | 155.52 x 11.34 = 1763.6 um2 | 155.52 x 11.34 = 1763.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.341 | 0.326 | 0.339 | 0.324 |
| supply current (uA) | 750.8 (stated 750) | 650.8 (stated 750) | 1489.2 (stated 1500) | 1293.0 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.91 | 4.27 |
| slowest arc on the bench (ps) | 31.5 | 39.9 | 32.2 | 41.4 |
| max Vce, any HBT (V) | 1.177 | 1.083 | 1.178 | 1.084 |
| min Vce, conducting HBT (V) | 0.477 | 0.401 | 0.479 | 0.402 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.345 | 0.334 | 0.343 | 0.333 |
| two-output twin (same function's output) | afcml_xor2d_1: 1197.5 um2, slowest bench arc into YB 34.2 ps | afcml_xor2d_1: 1197.5 um2, slowest bench arc into YB 42.6 ps | afcml_xor2d_4: 1763.6 um2, slowest bench arc into YB 33.8 ps | afcml_xor2d_4: 1763.6 um2, slowest bench arc into YB 43.3 ps |
| sleep current (nA) | 0.0253 | 0.777 | 0.0259 | 1.71 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_xnor2_1 typ | afcml_xnor2_1 slow | afcml_xnor2_4 typ | afcml_xnor2_4 slow |
|---|---|---|---|---|
| A -> Y fall | 30.9 | 38.9 | 26.2 | 33.3 |
| A -> Y rise | 22.2 | 31.3 | 19.3 | 27.3 |
| B -> Y fall | 31.5 | 39.9 | 32.2 | 41.4 |
| B -> Y rise | 22.2 | 33.5 | 26.0 | 38.8 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_xnor2_1 | Y | typ | sg13g2_xnor2_1 | 1197.5 / 14.52 | 42.3 / 119.8 | 2478 / 29.43 | 84 GHz |
| afcml_xnor2_1 | Y | slow | sg13g2_xnor2_1 | 1197.5 / 14.52 | 53.2 / 181.7 | 2148 / 23.70 | 91 GHz |
| afcml_xnor2_4 | Y | typ | sg13g2_xnor2_1 | 1763.6 / 14.52 | 33.9 / 119.8 | 4914 / 29.43 | 167 GHz |
| afcml_xnor2_4 | Y | slow | sg13g2_xnor2_1 | 1763.6 / 14.52 | 44.3 / 181.7 | 4267 / 23.70 | 180 GHz |

## Layout

![afcml_xnor2_1](img/afcml_xnor2_1.png)  
afcml_xnor2_1, 105.6 x 11.34 um
![afcml_xnor2_4](img/afcml_xnor2_4.png)  
afcml_xnor2_4, 155.52 x 11.34 um
