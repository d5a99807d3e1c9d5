# afcml_inv

Kind: logic. Function: Y = !A.

| figure | afcml_inv_1 typ | afcml_inv_1 slow | afcml_inv_4 typ | afcml_inv_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 34.56 x 11.34 = 391.9 um2 | 34.56 x 11.34 = 391.9 um2 | 66.24 x 11.34 = 751.2 um2 | 66.24 x 11.34 = 751.2 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.358 | 0.345 | 0.357 | 0.343 |
| supply current (uA) | 252.6 (stated 250) | 218.7 (stated 250) | 1007.1 (stated 1000) | 872.0 (stated 1000) |
| static power (mW) | 0.83 | 0.72 | 3.32 | 2.88 |
| slowest arc on the bench (ps) | 21.9 | 27.9 | 19.8 | 25.3 |
| max Vce, any HBT (V) | 0.994 | 0.906 | 0.993 | 0.906 |
| min Vce, conducting HBT (V) | 0.461 | 0.386 | 0.463 | 0.387 |
| tail node min (V) | 2.307 | 2.394 | 2.307 | 2.395 |
| load drop max (V) | 0.359 | 0.348 | 0.357 | 0.347 |
| two-output twin (same function's output) | afcml_bufd_1: 413.7 um2, slowest bench arc into YB 21.9 ps | afcml_bufd_1: 413.7 um2, slowest bench arc into YB 28.0 ps | afcml_bufd_4: 914.5 um2, slowest bench arc into YB 20.1 ps | afcml_bufd_4: 914.5 um2, slowest bench arc into YB 25.8 ps |
| sleep current (nA) | 0.00641 | 0.202 | 0.0068 | 0.571 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_inv_1 typ | afcml_inv_1 slow | afcml_inv_4 typ | afcml_inv_4 slow |
|---|---|---|---|---|
| A -> Y fall | 21.9 | 27.9 | 19.8 | 25.3 |
| A -> Y rise | 15.5 | 22.7 | 13.6 | 20.3 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_inv_1 | Y | typ | sg13g2_inv_1 | 391.9 / 5.44 | 25.5 / 54.3 | 833 / 17.75 | 47 GHz |
| afcml_inv_1 | Y | slow | sg13g2_inv_1 | 391.9 / 5.44 | 29.9 / 77.7 | 722 / 14.50 | 50 GHz |
| afcml_inv_4 | Y | typ | sg13g2_inv_4 | 751.2 / 10.89 | 18.1 / 28.0 | 3324 / 24.59 | 135 GHz |
| afcml_inv_4 | Y | slow | sg13g2_inv_4 | 751.2 / 10.89 | 21.5 / 39.3 | 2878 / 20.05 | 144 GHz |

## Layout

![afcml_inv_1](img/afcml_inv_1.png)  
afcml_inv_1, 34.56 x 11.34 um
![afcml_inv_4](img/afcml_inv_4.png)  
afcml_inv_4, 66.24 x 11.34 um
