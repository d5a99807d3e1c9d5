# afcml_tielo

Kind: tie. Function: Y = 0.

| figure | afcml_tielo typ | afcml_tielo slow |
|---|---|---|
| area (LEF SIZE) | 19.68 x 11.34 = 223.2 um2 | 19.68 x 11.34 = 223.2 um2 |
| simulation verdict | pass | pass |
| swing, worst eye (V) | - | - |
| supply current (uA) | 256.0 (stated 250) | 221.2 (stated 250) |
| static power (mW) | 0.84 | 0.73 |
| slowest arc on the bench (ps) | - | - |
| max Vce, any HBT (V) | 0.994 | 0.905 |
| min Vce, conducting HBT (V) | - | - |
| tail node min (V) | - | - |
| load drop max (V) | - | - |
| output level (V) | 2.9320 | 2.9404 |
| sleep current (nA) | 9.93e-05 | 0.025 |

## Layout

![afcml_tielo](img/afcml_tielo.png)  
afcml_tielo, 19.68 x 11.34 um
