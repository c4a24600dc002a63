* supplies and Norton bias inputs ramped from zero in 10 us, iptat proportional to absolute temperature
* and ramped with vbs; iptat is a linear source controlled by a node at T/300.15 K
vdd vdd 0 pwl(0 0 10u {vdd})
vbs vbs 0 pwl(0 0 10u {vdd})
iib vbs ibias pwl(0 0 10u {1u*ibias_scale})
rib vbs ibias 100meg
cib vbs ibias 1p
bkelvin kelvin 0 v = (temper + 273.15)/300.15*v(vbs)/{vdd}
gipt vbs iptat kelvin 0 {1u*ibias_scale}
ript vbs iptat 100meg
cipt vbs iptat 1p
