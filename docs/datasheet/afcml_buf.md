# afcml_buf

Kind: logic. Function: Y = A.

| figure | afcml_buf_1 typ | afcml_buf_1 slow | afcml_buf_4 typ | afcml_buf_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 36.48 x 11.34 = 413.7 um2 | 36.48 x 11.34 = 413.7 um2 | 73.44 x 11.34 = 832.8 um2 | 73.44 x 11.34 = 832.8 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.356 | 0.343 | 0.354 | 0.342 |
| supply current (uA) | 252.6 (stated 250) | 218.7 (stated 250) | 1007.1 (stated 1000) | 872.0 (stated 1000) |
| static power (mW) | 0.83 | 0.72 | 3.32 | 2.88 |
| slowest arc on the bench (ps) | 23.5 | 30.0 | 22.0 | 28.1 |
| max Vce, any HBT (V) | 0.995 | 0.907 | 0.995 | 0.907 |
| min Vce, conducting HBT (V) | 0.637 | 0.560 | 0.639 | 0.561 |
| tail node min (V) | 2.306 | 2.393 | 2.306 | 2.394 |
| load drop max (V) | 0.357 | 0.347 | 0.355 | 0.346 |
| two-output twin (same function's output) | afcml_bufd_1: 413.7 um2, slowest bench arc into Y 24.6 ps | afcml_bufd_1: 413.7 um2, slowest bench arc into Y 31.5 ps | afcml_bufd_4: 914.5 um2, slowest bench arc into Y 23.2 ps | afcml_bufd_4: 914.5 um2, slowest bench arc into Y 29.6 ps |
| sleep current (nA) | 0.00624 | 0.2 | 0.00664 | 0.565 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_buf_1 typ | afcml_buf_1 slow | afcml_buf_4 typ | afcml_buf_4 slow |
|---|---|---|---|---|
| A -> Y rise | 17.5 | 23.4 | 16.0 | 21.4 |
| A -> Y fall | 23.5 | 30.0 | 22.0 | 28.1 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_buf_1 | Y | typ | sg13g2_buf_1 | 413.7 / 7.26 | 26.8 / 85.3 | 833 / 25.92 | 32 GHz |
| afcml_buf_1 | Y | slow | sg13g2_buf_1 | 413.7 / 7.26 | 31.2 / 126.8 | 722 / 20.98 | 34 GHz |
| afcml_buf_4 | Y | typ | sg13g2_buf_4 | 832.8 / 14.52 | 18.9 / 89.7 | 3324 / 50.48 | 66 GHz |
| afcml_buf_4 | Y | slow | sg13g2_buf_4 | 832.8 / 14.52 | 22.4 / 132.4 | 2878 / 40.05 | 72 GHz |

## Layout

![afcml_buf_1](img/afcml_buf_1.png)  
afcml_buf_1, 36.48 x 11.34 um
![afcml_buf_4](img/afcml_buf_4.png)  
afcml_buf_4, 73.44 x 11.34 um
