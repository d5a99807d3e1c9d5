# afcml_div2

Kind: sequential. Sequential: div2.

| figure | afcml_div2_1 typ | afcml_div2_1 slow | afcml_div2_4 typ | afcml_div2_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 208.32 x 11.34 = 2362.3 um2 | 208.32 x 11.34 = 2362.3 um2 | 230.4 x 11.34 = 2612.7 um2 | 230.4 x 11.34 = 2612.7 um2 |
| simulation verdict | pass | pass | FAIL: ngspice timed out after 1800 s | FAIL: ngspice timed out after 1800 s |
| swing, worst eye (V) | 0.355 | 0.338 | not measured (run failed) | not measured (run failed) |
| supply current (uA) | 1251.0 (stated 1250) | 1085.5 (stated 1250) | not measured (run failed) | not measured (run failed) |
| static power (mW) | 4.13 | 3.58 | not measured (run failed) | not measured (run failed) |
| worst delay, bench (ps) | 74.8 | 97.4 | not measured (run failed) | not measured (run failed) |
| max Vce, any HBT (V) | 1.176 | 1.083 | not measured (run failed) | not measured (run failed) |
| min Vce, conducting HBT (V) | 0.462 | 0.392 | not measured (run failed) | not measured (run failed) |
| tail node min (V) | 1.488 | 1.661 | not measured (run failed) | not measured (run failed) |
| load drop max (V) | 0.347 | 0.338 | not measured (run failed) | not measured (run failed) |
| max toggle rate (GHz) | 4.52 | 6.73 | not measured (run failed) | not measured (run failed) |
| sleep current (nA) | not measured | not measured | not measured | not measured |

Delays per arc on the bench (ps; input -> output, output edge):

| arc | afcml_div2_1 typ | afcml_div2_1 slow | afcml_div2_4 typ | afcml_div2_4 slow |
|---|---|---|---|---|
| CK -> QB fall | 74.8 | 97.4 | not measured | not measured |
| CK -> QB rise | 58.9 | 78.7 | not measured | not measured |
| CK -> Q fall | 64.0 | 84.1 | not measured | not measured |
| CK -> Q rise | 65.2 | 87.5 | not measured | not measured |

## Layout

![afcml_div2_1](img/afcml_div2_1.png)  
afcml_div2_1, 208.32 x 11.34 um
![afcml_div2_4](img/afcml_div2_4.png)  
afcml_div2_4, 230.4 x 11.34 um
