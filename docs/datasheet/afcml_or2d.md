# afcml_or2d

Kind: logic. Function: Y = A|B, YB = !(A|B).

| figure | afcml_or2d_1 typ | afcml_or2d_1 slow | afcml_or2d_4 typ | afcml_or2d_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 48 x 11.34 = 544.3 um2 | 48 x 11.34 = 544.3 um2 | 81.12 x 11.34 = 919.9 um2 | 81.12 x 11.34 = 919.9 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.355 | 0.339 | 0.353 | 0.337 |
| supply current (uA) | 253.0 (stated 250) | 219.4 (stated 250) | 1009.0 (stated 1000) | 874.7 (stated 1000) |
| static power (mW) | 0.83 | 0.72 | 3.33 | 2.89 |
| slowest arc on the bench (ps) | 25.6 | 32.6 | 23.9 | 30.4 |
| max Vce, any HBT (V) | 0.993 | 0.900 | 0.994 | 0.900 |
| min Vce, conducting HBT (V) | 0.438 | 0.353 | 0.439 | 0.355 |
| tail node min (V) | 2.306 | 2.394 | 2.306 | 2.394 |
| load drop max (V) | 0.360 | 0.352 | 0.358 | 0.350 |
| sleep current (nA) | 0.00896 | 0.288 | 0.00951 | 0.79 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_or2d_1 typ | afcml_or2d_1 slow | afcml_or2d_4 typ | afcml_or2d_4 slow |
|---|---|---|---|---|
| A -> Y rise | 18.5 | 24.9 | 16.9 | 22.9 |
| A -> Y fall | 25.6 | 32.6 | 23.8 | 30.4 |
| A -> YB fall | 23.7 | 30.6 | 21.3 | 27.7 |
| A -> YB rise | 17.5 | 25.4 | 15.4 | 22.7 |
| B -> Y rise | 18.5 | 24.9 | 16.9 | 22.9 |
| B -> Y fall | 25.6 | 32.5 | 23.9 | 30.4 |
| B -> YB fall | 23.8 | 30.7 | 21.3 | 27.6 |
| B -> YB rise | 17.6 | 25.5 | 15.4 | 22.7 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_or2d_1 | Y | typ | sg13g2_or2_1 | 544.3 / 9.07 | 27.9 / 126.8 | 835 / 28.21 | 30 GHz |
| afcml_or2d_1 | Y | slow | sg13g2_or2_1 | 544.3 / 9.07 | 33.0 / 192.6 | 724 / 22.71 | 32 GHz |
| afcml_or2d_1 | YB | typ | sg13g2_nor2_1 | 544.3 / 7.26 | 26.7 / 101.9 | 835 / 20.77 | 40 GHz |
| afcml_or2d_1 | YB | slow | sg13g2_nor2_1 | 544.3 / 7.26 | 31.0 / 152.8 | 724 / 16.84 | 43 GHz |
| afcml_or2d_4 | Y | typ | sg13g2_or2_2 | 919.9 / 10.89 | 19.8 / 144.4 | 3330 / 35.93 | 93 GHz |
| afcml_or2d_4 | Y | slow | sg13g2_or2_2 | 919.9 / 10.89 | 23.9 / 217.1 | 2886 / 28.64 | 101 GHz |
| afcml_or2d_4 | YB | typ | sg13g2_nor2_2 | 919.9 / 10.89 | 19.6 / 73.5 | 3330 / 27.23 | 122 GHz |
| afcml_or2d_4 | YB | slow | sg13g2_nor2_2 | 919.9 / 10.89 | 23.2 / 108.2 | 2886 / 22.14 | 130 GHz |

## Layout

![afcml_or2d_1](img/afcml_or2d_1.png)  
afcml_or2d_1, 48 x 11.34 um
![afcml_or2d_4](img/afcml_or2d_4.png)  
afcml_or2d_4, 81.12 x 11.34 um
