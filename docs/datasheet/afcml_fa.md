# afcml_fa

Kind: logic. Function: S = A^B^CI, SB = !(A^B^CI), CO = A&B|A&CI|B&CI, COB = !(A&B|A&CI|B&CI).

| figure | afcml_fa_1 typ | afcml_fa_1 slow | afcml_fa_4 typ | afcml_fa_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 252 x 11.34 = 2857.7 um2 | 252 x 11.34 = 2857.7 um2 | 352.32 x 11.34 = 3995.3 um2 | 352.32 x 11.34 = 3995.3 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.342 | 0.326 | 0.340 | 0.324 |
| supply current (uA) | 1497.1 (stated 1500) | 1299.8 (stated 1500) | 2974.8 (stated 3000) | 2586.6 (stated 3000) |
| static power (mW) | 4.94 | 4.29 | 9.82 | 8.54 |
| slowest arc on the bench (ps) | 81.6 | 110.1 | 85.4 | 117.1 |
| max Vce, any HBT (V) | 1.254 | 1.141 | 1.254 | 1.141 |
| min Vce, conducting HBT (V) | 0.383 | 0.324 | 0.383 | 0.324 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.660 |
| load drop max (V) | 0.436 | 0.409 | 0.436 | 0.409 |
| sleep current (nA) | 0.0641 | 2 | 0.0655 | 3.85 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_fa_1 typ | afcml_fa_1 slow | afcml_fa_4 typ | afcml_fa_4 slow |
|---|---|---|---|---|
| A -> S fall | 31.6 | 40.0 | 26.9 | 34.2 |
| A -> S rise | 21.1 | 30.4 | 19.5 | 27.4 |
| A -> SB rise | 23.1 | 30.7 | 19.9 | 26.9 |
| A -> SB fall | 32.4 | 41.1 | 27.1 | 34.2 |
| A -> CO rise | 27.3 | 36.7 | 23.3 | 31.3 |
| A -> CO fall | 38.1 | 47.9 | 30.9 | 39.1 |
| A -> COB fall | 41.9 | 51.4 | 28.8 | 36.2 |
| A -> COB rise | 30.5 | 42.1 | 21.3 | 30.0 |
| B -> S fall | 78.6 | 99.8 | 80.2 | 105.0 |
| B -> S rise | 71.2 | 97.8 | 74.7 | 102.1 |
| B -> SB rise | 61.1 | 82.9 | 63.3 | 87.7 |
| B -> SB fall | 75.3 | 101.8 | 76.2 | 103.7 |
| B -> CO rise | 62.6 | 86.2 | 67.3 | 92.1 |
| B -> CO fall | 55.2 | 70.5 | 51.2 | 51.8 |
| B -> COB fall | 76.1 | 99.1 | 76.0 | 101.0 |
| B -> COB rise | 25.2 | 35.3 | 19.9 | 28.2 |
| CI -> S fall | 78.8 | 104.5 | 84.7 | 113.6 |
| CI -> S rise | 75.1 | 104.1 | 80.1 | 110.9 |
| CI -> SB rise | 62.7 | 88.1 | 68.8 | 96.8 |
| CI -> SB fall | 79.4 | 108.1 | 82.2 | 113.3 |
| CI -> CO rise | 63.6 | 90.0 | 73.0 | 102.0 |
| CI -> CO fall | 81.2 | 110.1 | 85.4 | 117.1 |
| CI -> COB fall | 81.6 | 108.0 | 83.3 | 112.4 |
| CI -> COB rise | 77.6 | 106.9 | 77.1 | 107.7 |

## Layout

![afcml_fa_1](img/afcml_fa_1.png)  
afcml_fa_1, 252 x 11.34 um
![afcml_fa_4](img/afcml_fa_4.png)  
afcml_fa_4, 352.32 x 11.34 um
