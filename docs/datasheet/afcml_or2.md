# afcml_or2

Kind: logic. Function: Y = A|B.

| figure | afcml_or2_1 typ | afcml_or2_1 slow | afcml_or2_4 typ | afcml_or2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 48 x 11.34 = 544.3 um2 | 48 x 11.34 = 544.3 um2 | 86.88 x 11.34 = 985.2 um2 | 86.88 x 11.34 = 985.2 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.355 | 0.339 | 0.353 | 0.337 |
| supply current (uA) | 252.9 (stated 250) | 219.2 (stated 250) | 1008.6 (stated 1000) | 873.8 (stated 1000) |
| static power (mW) | 0.83 | 0.72 | 3.33 | 2.88 |
| slowest arc on the bench (ps) | 24.3 | 30.9 | 22.6 | 28.9 |
| max Vce, any HBT (V) | 0.995 | 0.906 | 0.994 | 0.906 |
| min Vce, conducting HBT (V) | 0.638 | 0.564 | 0.640 | 0.565 |
| tail node min (V) | 2.306 | 2.394 | 2.306 | 2.394 |
| load drop max (V) | 0.356 | 0.343 | 0.354 | 0.341 |
| two-output twin (same function's output) | afcml_or2d_1: 544.3 um2, slowest bench arc into Y 25.6 ps | afcml_or2d_1: 544.3 um2, slowest bench arc into Y 32.6 ps | afcml_or2d_4: 919.9 um2, slowest bench arc into Y 23.9 ps | afcml_or2d_4: 919.9 um2, slowest bench arc into Y 30.4 ps |
| sleep current (nA) | 0.00955 | 0.288 | 0.00995 | 0.804 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_or2_1 typ | afcml_or2_1 slow | afcml_or2_4 typ | afcml_or2_4 slow |
|---|---|---|---|---|
| A -> Y rise | 17.9 | 24.0 | 16.4 | 22.1 |
| A -> Y fall | 24.3 | 30.9 | 22.6 | 28.9 |
| B -> Y rise | 17.9 | 24.0 | 16.4 | 22.1 |
| B -> Y fall | 24.3 | 30.9 | 22.6 | 28.9 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_or2_1 | Y | typ | sg13g2_or2_1 | 544.3 / 9.07 | 27.5 / 126.8 | 835 / 28.21 | 30 GHz |
| afcml_or2_1 | Y | slow | sg13g2_or2_1 | 544.3 / 9.07 | 32.6 / 192.6 | 723 / 22.71 | 32 GHz |
| afcml_or2_4 | Y | typ | sg13g2_or2_2 | 985.2 / 10.89 | 19.5 / 144.4 | 3328 / 35.93 | 93 GHz |
| afcml_or2_4 | Y | slow | sg13g2_or2_2 | 985.2 / 10.89 | 23.7 / 217.1 | 2883 / 28.64 | 101 GHz |

## Layout

![afcml_or2_1](img/afcml_or2_1.png)  
afcml_or2_1, 48 x 11.34 um
![afcml_or2_4](img/afcml_or2_4.png)  
afcml_or2_4, 86.88 x 11.34 um
