# afcml_div2

Kind: sequential. Sequential: div2.

| figure | afcml_div2_1 typ | afcml_div2_1 slow | afcml_div2_4 typ | afcml_div2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 190.56 x 11.34 = 2161.0 um2 | 190.56 x 11.34 = 2161.0 um2 | 230.4 x 11.34 = 2612.7 um2 | 230.4 x 11.34 = 2612.7 um2 |
| simulation verdict | pass | pass | pass | pass |
| swing, worst eye (V) | 0.355 | 0.338 | 0.353 | 0.337 |
| supply current (uA) | 1251.0 (stated 1250) | 1085.5 (stated 1250) | 2006.5 (stated 2000) | 1741.2 (stated 2000) |
| static power (mW) | 4.13 | 3.58 | 6.62 | 5.75 |
| slowest arc on the bench (ps) | 74.8 | 97.4 | 88.9 | 114.4 |
| max Vce, any HBT (V) | 1.176 | 1.083 | 1.173 | 1.083 |
| min Vce, conducting HBT (V) | 0.462 | 0.392 | 0.465 | 0.397 |
| tail node min (V) | 1.488 | 1.661 | 1.488 | 1.661 |
| load drop max (V) | 0.347 | 0.338 | 0.347 | 0.338 |
| max toggle rate (GHz) | 4.52 | 6.73 | 3.62 | 5.13 |
| sleep current (nA) | 0.0442 | 1.53 | 0.0448 | 1.89 |

Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other inputs in one sensitising setting per input, the Liberty tables are the slowest of every setting):

| arc | afcml_div2_1 typ | afcml_div2_1 slow | afcml_div2_4 typ | afcml_div2_4 slow |
|---|---|---|---|---|
| CK -> QB fall | 74.8 | 97.4 | 88.9 | 114.4 |
| CK -> QB rise | 58.9 | 78.7 | 71.7 | 95.1 |
| CK -> Q fall | 64.0 | 84.1 | 79.4 | 103.6 |
| CK -> Q rise | 65.2 | 87.5 | 74.9 | 100.0 |

## Layout

![afcml_div2_1](img/afcml_div2_1.png)  
afcml_div2_1, 190.56 x 11.34 um
![afcml_div2_4](img/afcml_div2_4.png)  
afcml_div2_4, 230.4 x 11.34 um
