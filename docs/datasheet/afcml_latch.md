# afcml_latch

Kind: sequential. Sequential: latch.

| figure | afcml_latch_1 typ | afcml_latch_1 slow | afcml_latch_4 typ | afcml_latch_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 130.08 x 11.34 = 1475.1 um2 | 130.08 x 11.34 = 1475.1 um2 | 157.92 x 11.34 = 1790.8 um2 | 157.92 x 11.34 = 1790.8 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.355 | 0.338 | 0.354 | 0.337 |
| supply current (uA) | 1003.5 (stated 1000) | 870.1 (stated 1000) | 1759.8 (stated 1750) | 1526.6 (stated 1750) |
| static power (mW) | 3.31 | 2.87 | 5.81 | 5.04 |
| slowest arc on the bench (ps) | 60.8 | 78.5 | 76.7 | 95.7 |
| max Vce, any HBT (V) | 1.177 | 1.085 | 1.175 | 1.085 |
| min Vce, conducting HBT (V) | 0.462 | 0.389 | 0.464 | 0.394 |
| tail node min (V) | 1.486 | 1.660 | 1.486 | 1.660 |
| load drop max (V) | 0.346 | 0.339 | 0.346 | 0.339 |
| sleep current (nA) | 0.0297 | 0.978 | 0.0302 | 1.34 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_latch_1 typ | afcml_latch_1 slow | afcml_latch_4 typ | afcml_latch_4 slow |
|---|---|---|---|---|
| CK -> QB fall | 60.8 | 78.5 | 76.7 | 95.7 |
| CK -> QB rise | 47.8 | 64.5 | 61.6 | 82.5 |
| CK -> Q fall | 52.2 | 69.0 | 68.8 | 90.3 |
| CK -> Q rise | 52.0 | 70.3 | 62.5 | 82.7 |
| D -> QB fall | 55.1 | 69.9 | 73.9 | 89.3 |
| D -> QB rise | 38.5 | 54.3 | 51.8 | 71.6 |
| D -> Q fall | 43.3 | 59.3 | 59.2 | 79.0 |
| D -> Q rise | 44.6 | 59.7 | 56.7 | 74.0 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_latch_1 | Q | typ | sg13g2_dlhq_1 | 1475.1 / 30.84 | 55.7 / 212.5 | 3312 / 67.49 | 49 GHz |
| afcml_latch_1 | Q | slow | sg13g2_dlhq_1 | 1475.1 / 30.84 | 73.2 / 325.7 | 2871 / 54.06 | 53 GHz |
| afcml_latch_4 | Q | typ | sg13g2_dlhq_1 | 1790.8 / 30.84 | 65.4 / 212.5 | 5807 / 67.49 | 86 GHz |
| afcml_latch_4 | Q | slow | sg13g2_dlhq_1 | 1790.8 / 30.84 | 86.7 / 325.7 | 5038 / 54.06 | 93 GHz |

## Layout

![afcml_latch_1](img/afcml_latch_1.png)  
afcml_latch_1, 130.08 x 11.34 um
![afcml_latch_4](img/afcml_latch_4.png)  
afcml_latch_4, 157.92 x 11.34 um
