# afcml_bias

Kind: bias. 

| figure | afcml_bias typ | afcml_bias slow |
|---|---|---|
| area (LEF SIZE) | 169.92 x 11.34 = 1926.9 um2 | 169.92 x 11.34 = 1926.9 um2 |
| simulation verdict | pass | pass |
| swing, worst eye (V) | - | - |
| supply current (uA) | 895.8 | 765.9 |
| static power (mW) | 2.96 | 2.53 |
| slowest arc on the bench (ps) | - | - |
| max Vce, any HBT (V) | 0.819 | 0.733 |
| min Vce, conducting HBT (V) | 0.471 | 0.388 |
| tail node min (V) | - | - |
| load drop max (V) | - | - |
| VREF (V) | 3.1255 | 3.1267 |

## Layout

![afcml_bias](img/afcml_bias.png)  
afcml_bias, 169.92 x 11.34 um
