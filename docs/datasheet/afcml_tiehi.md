# afcml_tiehi

Kind: tie. Function: Y = 1.

| figure | afcml_tiehi typ | afcml_tiehi slow |
|---|---|---|
| area (LEF SIZE) | 10.08 x 11.34 = 114.3 um2 | 10.08 x 11.34 = 114.3 um2 |
| simulation verdict | pass | pass |
| swing, worst eye (V) | - | - |
| supply current (uA) | 1.3 | 3.3 |
| static power (mW) | 0.00 | 0.01 |
| slowest arc on the bench (ps) | - | - |
| max Vce, any HBT (V) | 0.821 | 0.735 |
| min Vce, conducting HBT (V) | - | - |
| tail node min (V) | - | - |
| load drop max (V) | - | - |
| output level (V) | 3.2987 | 3.2958 |
| sleep current (nA) | 1.32e-08 | 6.5e-10 |

## Layout

![afcml_tiehi](img/afcml_tiehi.png)  
afcml_tiehi, 10.08 x 11.34 um
