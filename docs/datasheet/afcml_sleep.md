# afcml_sleep

Kind: sleep. 

| figure | afcml_sleep_1 typ | afcml_sleep_1 slow | afcml_sleep_4 typ | afcml_sleep_4 slow |
|---|---|---|---|---|
| area (LEF SIZE) | 56.16 x 11.34 = 636.9 um2 | 56.16 x 11.34 = 636.9 um2 | 48 x 11.34 = 544.3 um2 | 48 x 11.34 = 544.3 um2 |
| sleep current (nA) | 0.0016 | 0.0927 | 0.00166 | 0.098 |

## Layout

![afcml_sleep_1](img/afcml_sleep_1.png)  
afcml_sleep_1, 56.16 x 11.34 um
![afcml_sleep_4](img/afcml_sleep_4.png)  
afcml_sleep_4, 48 x 11.34 um
