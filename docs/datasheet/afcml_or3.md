# afcml_or3

Kind: logic. Function: Y = A|B|C, YB = !(A|B|C).

| figure | afcml_or3_1 typ | afcml_or3_1 slow | afcml_or3_4 typ | afcml_or3_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 55.68 x 11.34 = 631.4 um2 | 55.68 x 11.34 = 631.4 um2 | 96 x 11.34 = 1088.6 um2 | 96 x 11.34 = 1088.6 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.354 | 0.335 | 0.352 | 0.333 |
| supply current (uA) | 253.2 (stated 250) | 219.5 (stated 250) | 1009.6 (stated 1000) | 875.2 (stated 1000) |
| static power (mW) | 0.84 | 0.72 | 3.33 | 2.89 |
| slowest arc on the bench (ps) | 26.7 | 33.8 | 24.5 | 31.1 |
| max Vce, any HBT (V) | 0.993 | 0.898 | 0.993 | 0.897 |
| min Vce, conducting HBT (V) | 0.425 | 0.336 | 0.427 | 0.338 |
| tail node min (V) | 2.306 | 2.394 | 2.306 | 2.394 |
| load drop max (V) | 0.361 | 0.353 | 0.359 | 0.351 |
| sleep current (nA) | 0.012 | 0.377 | 0.0126 | 1.02 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_or3_1 typ | afcml_or3_1 slow | afcml_or3_4 typ | afcml_or3_4 slow |
|---|---|---|---|---|
| A -> Y rise | 18.9 | 25.7 | 17.1 | 23.4 |
| A -> Y fall | 26.7 | 33.8 | 24.5 | 31.1 |
| A -> YB fall | 24.9 | 32.3 | 23.1 | 30.0 |
| A -> YB rise | 18.8 | 27.2 | 17.4 | 25.2 |
| B -> Y rise | 18.9 | 25.6 | 17.0 | 23.3 |
| B -> Y fall | 26.6 | 33.7 | 24.5 | 31.1 |
| B -> YB fall | 24.9 | 32.4 | 23.1 | 30.0 |
| B -> YB rise | 18.9 | 27.3 | 17.4 | 25.3 |
| C -> Y rise | 18.8 | 25.6 | 17.0 | 23.3 |
| C -> Y fall | 26.6 | 33.7 | 24.5 | 31.1 |
| C -> YB fall | 24.9 | 32.4 | 23.1 | 30.0 |
| C -> YB rise | 18.9 | 27.3 | 17.4 | 25.3 |

## Beside the kit's sg13g2_stdcell

Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew 40 ps and load 10 fF; kit power = leakage + 1 GHz x (internal energy of one output rise and fall, and of one clock cycle for latch and flop, + C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency at which the kit cell's power reaches ours.

| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | power ours / kit (uW) | kit = ours at |
|---|---|---|---|---|---|---|---|
| afcml_or3_1 | Y | typ | sg13g2_or3_1 | 631.4 / 12.70 | 28.7 / 170.5 | 836 / 31.65 | 26 GHz |
| afcml_or3_1 | Y | slow | sg13g2_or3_1 | 631.4 / 12.70 | 34.7 / 262.0 | 724 / 25.45 | 28 GHz |
| afcml_or3_1 | YB | typ | sg13g2_nor3_1 | 631.4 / 9.07 | 27.3 / 163.9 | 836 / 24.46 | 34 GHz |
| afcml_or3_1 | YB | slow | sg13g2_nor3_1 | 631.4 / 9.07 | 31.5 / 250.3 | 724 / 19.81 | 37 GHz |
| afcml_or3_4 | Y | typ | sg13g2_or3_2 | 1088.6 / 14.52 | 20.3 / 192.4 | 3332 / 39.53 | 84 GHz |
| afcml_or3_4 | Y | slow | sg13g2_or3_2 | 1088.6 / 14.52 | 24.9 / 293.0 | 2888 / 31.36 | 92 GHz |
| afcml_or3_4 | YB | typ | sg13g2_nor3_2 | 1088.6 / 16.33 | 21.3 / 117.0 | 3332 / 33.56 | 99 GHz |
| afcml_or3_4 | YB | slow | sg13g2_nor3_2 | 1088.6 / 16.33 | 25.0 / 176.1 | 2888 / 27.12 | 106 GHz |

## Layout

![afcml_or3_1](img/afcml_or3_1.png)  
afcml_or3_1, 55.68 x 11.34 um
![afcml_or3_4](img/afcml_or3_4.png)  
afcml_or3_4, 96 x 11.34 um
