# afcml_bufd

Kind: logic. Function: Y = A, YB = !A.

| figure | afcml_bufd_1 typ | afcml_bufd_1 slow | afcml_bufd_4 typ | afcml_bufd_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 36.48 x 11.34 = 413.7 um2 | 36.48 x 11.34 = 413.7 um2 | 80.64 x 11.34 = 914.5 um2 | 80.64 x 11.34 = 914.5 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.356 | 0.343 | 0.354 | 0.342 |
| supply current (uA) | 252.7 (stated 250) | 219.1 (stated 250) | 1007.8 (stated 1000) | 873.7 (stated 1000) |
| static power (mW) | 0.83 | 0.72 | 3.33 | 2.88 |
| slowest arc on the bench (ps) | 24.6 | 31.5 | 23.2 | 29.6 |
| max Vce, any HBT (V) | 0.994 | 0.903 | 0.994 | 0.903 |
| min Vce, conducting HBT (V) | 0.461 | 0.386 | 0.463 | 0.387 |
| tail node min (V) | 2.306 | 2.393 | 2.306 | 2.394 |
| load drop max (V) | 0.359 | 0.348 | 0.357 | 0.347 |
| sleep current (nA) | 0.00595 | 0.2 | 0.00645 | 0.564 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_bufd_1 typ | afcml_bufd_1 slow | afcml_bufd_4 typ | afcml_bufd_4 slow |
|---|---|---|---|---|
| A -> Y rise | 18.0 | 24.1 | 16.7 | 22.4 |
| A -> Y fall | 24.6 | 31.5 | 23.2 | 29.6 |
| A -> YB fall | 21.9 | 28.0 | 20.1 | 25.8 |
| A -> YB rise | 15.7 | 23.0 | 14.2 | 21.0 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_bufd_1 | Y | typ | sg13g2_buf_1 | 413.7 / 7.26 | 27.0 / 85.3 | 834 / 25.92 | 32 GHz |
| afcml_bufd_1 | Y | slow | sg13g2_buf_1 | 413.7 / 7.26 | 31.4 / 126.8 | 723 / 20.98 | 34 GHz |
| afcml_bufd_1 | YB | typ | sg13g2_inv_1 | 413.7 / 5.44 | 25.5 / 54.3 | 834 / 17.75 | 47 GHz |
| afcml_bufd_1 | YB | slow | sg13g2_inv_1 | 413.7 / 5.44 | 29.9 / 77.7 | 723 / 14.50 | 50 GHz |
| afcml_bufd_4 | Y | typ | sg13g2_buf_4 | 914.5 / 14.52 | 19.2 / 89.7 | 3326 / 50.48 | 66 GHz |
| afcml_bufd_4 | Y | slow | sg13g2_buf_4 | 914.5 / 14.52 | 22.8 / 132.4 | 2883 / 40.05 | 72 GHz |
| afcml_bufd_4 | YB | typ | sg13g2_inv_4 | 914.5 / 10.89 | 18.3 / 28.0 | 3326 / 24.59 | 135 GHz |
| afcml_bufd_4 | YB | slow | sg13g2_inv_4 | 914.5 / 10.89 | 21.9 / 39.3 | 2883 / 20.05 | 144 GHz |

## Layout

![afcml_bufd_1](img/afcml_bufd_1.png)  
afcml_bufd_1, 36.48 x 11.34 um
![afcml_bufd_4](img/afcml_bufd_4.png)  
afcml_bufd_4, 80.64 x 11.34 um
