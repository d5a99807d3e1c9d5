# afcml_mux2

Kind: logic. Function: Y = S&B|!S&A, YB = !(S&B|!S&A).

| figure | afcml_mux2_1 typ | afcml_mux2_1 slow | afcml_mux2_4 typ | afcml_mux2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 105.6 x 11.34 = 1197.5 um2 | 105.6 x 11.34 = 1197.5 um2 | 155.52 x 11.34 = 1763.6 um2 | 155.52 x 11.34 = 1763.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.341 | 0.326 | 0.339 | 0.324 |
| supply current (uA) | 751.0 (stated 750) | 651.2 (stated 750) | 1489.8 (stated 1500) | 1294.7 (stated 1500) |
| static power (mW) | 2.48 | 2.15 | 4.92 | 4.27 |
| slowest arc on the bench (ps) | 42.6 | 54.7 | 40.0 | 52.9 |
| max Vce, any HBT (V) | 1.176 | 1.083 | 1.175 | 1.083 |
| min Vce, conducting HBT (V) | 0.473 | 0.394 | 0.475 | 0.395 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.346 | 0.339 | 0.344 | 0.337 |
| sleep current (nA) | 0.0244 | 0.778 | 0.0251 | 1.71 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_mux2_1 typ | afcml_mux2_1 slow | afcml_mux2_4 typ | afcml_mux2_4 slow |
|---|---|---|---|---|
| A -> Y rise | 25.7 | 33.9 | 21.7 | 29.0 |
| A -> Y fall | 33.7 | 42.4 | 28.6 | 36.4 |
| A -> YB fall | 28.6 | 35.8 | 25.2 | 31.7 |
| A -> YB rise | 22.8 | 31.8 | 20.0 | 28.1 |
| B -> Y rise | 25.3 | 33.6 | 21.5 | 28.8 |
| B -> Y fall | 34.1 | 42.8 | 29.3 | 36.9 |
| B -> YB fall | 28.6 | 35.7 | 25.0 | 31.5 |
| B -> YB rise | 23.0 | 31.9 | 20.3 | 28.2 |
| S -> Y rise | 33.4 | 45.8 | 30.5 | 42.8 |
| S -> Y fall | 42.6 | 54.7 | 40.0 | 52.9 |
| S -> YB fall | 32.5 | 43.5 | 32.2 | 43.7 |
| S -> YB rise | 24.8 | 37.0 | 27.5 | 41.0 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_mux2_1 | Y | typ | sg13g2_mux2_1 | 1197.5 / 18.14 | 47.1 / 174.3 | 2478 / 33.23 | 75 GHz |
| afcml_mux2_1 | Y | slow | sg13g2_mux2_1 | 1197.5 / 18.14 | 58.2 / 268.0 | 2149 / 26.99 | 80 GHz |
| afcml_mux2_4 | Y | typ | sg13g2_mux2_2 | 1763.6 / 19.96 | 36.5 / 184.6 | 4916 / 40.65 | 121 GHz |
| afcml_mux2_4 | Y | slow | sg13g2_mux2_2 | 1763.6 / 19.96 | 47.0 / 281.8 | 4273 / 32.61 | 131 GHz |

## Layout

![afcml_mux2_1](img/afcml_mux2_1.png)  
afcml_mux2_1, 105.6 x 11.34 um
![afcml_mux2_4](img/afcml_mux2_4.png)  
afcml_mux2_4, 155.52 x 11.34 um
