# afcml_tap

Kind: tap. 

| figure | afcml_tap |
|---|---|
| area (LEF SIZE) | 3.84 x 11.34 = 43.5 um2 |

## Layout

![afcml_tap](img/afcml_tap.png)  
afcml_tap, 3.84 x 11.34 um
