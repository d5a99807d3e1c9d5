# afcml_fa

Kind: logic. Function: S = A^B^CI, SB = !(A^B^CI), CO = A&B|A&CI|B&CI, COB = !(A&B|A&CI|B&CI).

| figure | afcml_fa_1 typ | afcml_fa_1 slow | afcml_fa_4 typ | afcml_fa_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 252 x 11.34 = 2857.7 um2 | 252 x 11.34 = 2857.7 um2 | 352.32 x 11.34 = 3995.3 um2 | 352.32 x 11.34 = 3995.3 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.342 | 0.326 | 0.340 | 0.324 |
| supply current (uA) | 1497.1 (stated 1500) | 1299.8 (stated 1500) | 2974.8 (stated 3000) | 2586.6 (stated 3000) |
| static power (mW) | 4.94 | 4.29 | 9.82 | 8.54 |
| worst delay, bench (ps) | 88.2 | 114.5 | 89.0 | 119.4 |
| max Vce, any HBT (V) | 1.261 | 1.141 | 1.264 | 1.141 |
| min Vce, conducting HBT (V) | 0.383 | 0.324 | 0.383 | 0.324 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.660 |
| load drop max (V) | 0.436 | 0.409 | 0.436 | 0.409 |
| sleep current (nA) | 0.0641 | 2 | 0.0655 | 3.85 |

Delays per arc on the bench (ps; input -> output, output edge):

| arc | afcml_fa_1 typ | afcml_fa_1 slow | afcml_fa_4 typ | afcml_fa_4 slow |
|---|---|---|---|---|
| B -> S fall | 76.3 | 98.6 | 74.6 | 101.8 |
| B -> S rise | 53.8 | 75.7 | 58.4 | 83.4 |
| B -> SB rise | 71.4 | 95.2 | 72.1 | 98.9 |
| B -> SB fall | 71.0 | 93.6 | 74.6 | 100.6 |
| B -> CO rise | 28.7 | 37.4 | 21.8 | 28.9 |
| B -> CO fall | 81.1 | 103.3 | 75.9 | 100.8 |
| B -> COB fall | 55.8 | 66.7 | 36.1 | 42.3 |
| B -> COB rise | 60.3 | 83.0 | 64.0 | 88.9 |
| CI -> S fall | 81.1 | 109.4 | 86.7 | 114.9 |
| CI -> S rise | 64.0 | 90.5 | 71.9 | 101.5 |
| CI -> SB rise | 78.1 | 106.5 | 82.0 | 111.2 |
| CI -> SB fall | 83.0 | 109.8 | 88.7 | 119.4 |
| CI -> CO rise | 80.9 | 108.9 | 78.6 | 107.7 |
| CI -> CO fall | 88.2 | 114.5 | 87.7 | 117.7 |
| CI -> COB fall | 82.5 | 110.5 | 89.0 | 117.7 |
| CI -> COB rise | 68.4 | 95.5 | 76.1 | 106.1 |
| A -> S fall | 30.8 | 39.1 | 26.4 | 33.6 |
| A -> S rise | 22.1 | 31.3 | 20.0 | 27.9 |
| A -> SB rise | 22.4 | 30.0 | 19.5 | 26.4 |
| A -> SB fall | 33.7 | 42.4 | 27.8 | 34.9 |
| A -> CO rise | 26.4 | 35.5 | 22.8 | 30.7 |
| A -> CO fall | 40.3 | 50.6 | 31.5 | 39.2 |
| A -> COB fall | 41.0 | 50.3 | 28.4 | 36.3 |
| A -> COB rise | 31.8 | 43.6 | 22.2 | 31.2 |

## Layout

![afcml_fa_1](img/afcml_fa_1.png)  
afcml_fa_1, 252 x 11.34 um
![afcml_fa_4](img/afcml_fa_4.png)  
afcml_fa_4, 352.32 x 11.34 um
