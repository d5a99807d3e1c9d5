# afcml_dff

Kind: sequential. Sequential: dff.

| figure | afcml_dff_1 typ | afcml_dff_1 slow | afcml_dff_4 typ | afcml_dff_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 190.56 x 11.34 = 2161.0 um2 | 190.56 x 11.34 = 2161.0 um2 | 230.4 x 11.34 = 2612.7 um2 | 230.4 x 11.34 = 2612.7 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.355 | 0.338 | 0.353 | 0.337 |
| supply current (uA) | 1250.6 (stated 1250) | 1084.9 (stated 1250) | 2006.4 (stated 2000) | 1741.0 (stated 2000) |
| static power (mW) | 4.13 | 3.58 | 6.62 | 5.75 |
| slowest arc on the bench (ps) | 61.5 | 81.0 | 75.8 | 97.4 |
| max Vce, any HBT (V) | 1.177 | 1.084 | 1.175 | 1.084 |
| min Vce, conducting HBT (V) | 0.462 | 0.391 | 0.465 | 0.396 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.347 | 0.338 | 0.347 | 0.338 |
| sleep current (nA) | 0.0455 | 1.53 | 0.0461 | 1.89 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_dff_1 typ | afcml_dff_1 slow | afcml_dff_4 typ | afcml_dff_4 slow |
|---|---|---|---|---|
| CK -> QB fall | 61.5 | 81.0 | 75.8 | 97.2 |
| CK -> QB rise | 51.0 | 70.4 | 65.7 | 89.5 |
| CK -> Q fall | 56.3 | 76.1 | 73.0 | 97.4 |
| CK -> Q rise | 52.6 | 72.6 | 62.4 | 84.7 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_dff_1 | Q | typ | sg13g2_dfrbp_1 | 2161.0 / 52.62 | 59.0 / 223.9 | 4127 / 128.67 | 32 GHz |
| afcml_dff_1 | Q | slow | sg13g2_dfrbp_1 | 2161.0 / 52.62 | 78.2 / 342.4 | 3580 / 97.41 | 37 GHz |
| afcml_dff_4 | Q | typ | sg13g2_dfrbp_2 | 2612.7 / 54.43 | 68.1 / 264.6 | 6621 / 150.98 | 44 GHz |
| afcml_dff_4 | Q | slow | sg13g2_dfrbp_2 | 2612.7 / 54.43 | 90.9 / 403.9 | 5745 / 108.92 | 53 GHz |

## Layout

![afcml_dff_1](img/afcml_dff_1.png)  
afcml_dff_1, 190.56 x 11.34 um
![afcml_dff_4](img/afcml_dff_4.png)  
afcml_dff_4, 230.4 x 11.34 um
