# afcml_and2

Kind: logic. Function: Y = A&B.

| figure | afcml_and2_1 typ | afcml_and2_1 slow | afcml_and2_4 typ | afcml_and2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 96.48 x 11.34 = 1094.1 um2 | 96.48 x 11.34 = 1094.1 um2 | 142.56 x 11.34 = 1616.6 um2 | 142.56 x 11.34 = 1616.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.342 | 0.330 | 0.340 | 0.329 |
| supply current (uA) | 750.8 (stated 750) | 650.6 (stated 750) | 1488.8 (stated 1500) | 1292.2 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.91 | 4.26 |
| slowest arc on the bench (ps) | 35.6 | 46.3 | 35.8 | 47.9 |
| max Vce, any HBT (V) | 1.176 | 1.083 | 1.174 | 1.083 |
| min Vce, conducting HBT (V) | 0.645 | 0.561 | 0.645 | 0.561 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.346 | 0.341 | 0.344 | 0.339 |
| two-output twin (same function's output) | afcml_and2d_1: 1094.1 um2, slowest bench arc into Y 35.7 ps | afcml_and2d_1: 1094.1 um2, slowest bench arc into Y 46.4 ps | afcml_and2d_4: 1616.6 um2, slowest bench arc into Y 36.1 ps | afcml_and2d_4: 1616.6 um2, slowest bench arc into Y 48.2 ps |
| sleep current (nA) | 0.0216 | 0.688 | 0.0221 | 1.47 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_and2_1 typ | afcml_and2_1 slow | afcml_and2_4 typ | afcml_and2_4 slow |
|---|---|---|---|---|
| A -> Y rise | 21.7 | 28.8 | 19.3 | 25.7 |
| A -> Y fall | 27.8 | 35.5 | 24.9 | 31.8 |
| B -> Y rise | 27.3 | 37.8 | 26.7 | 37.6 |
| B -> Y fall | 35.6 | 46.3 | 35.8 | 47.9 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_and2_1 | Y | typ | sg13g2_and2_1 | 1094.1 / 9.07 | 39.5 / 107.1 | 2477 / 28.33 | 87 GHz |
| afcml_and2_1 | Y | slow | sg13g2_and2_1 | 1094.1 / 9.07 | 48.4 / 163.3 | 2147 / 22.84 | 94 GHz |
| afcml_and2_4 | Y | typ | sg13g2_and2_2 | 1616.6 / 10.89 | 32.5 / 110.9 | 4913 / 35.72 | 138 GHz |
| afcml_and2_4 | Y | slow | sg13g2_and2_2 | 1616.6 / 10.89 | 41.6 / 169.3 | 4264 / 28.48 | 150 GHz |

## Layout

![afcml_and2_1](img/afcml_and2_1.png)  
afcml_and2_1, 96.48 x 11.34 um
![afcml_and2_4](img/afcml_and2_4.png)  
afcml_and2_4, 142.56 x 11.34 um
