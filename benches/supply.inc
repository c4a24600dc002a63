* supplies and Norton bias inputs: ibias constant, iptat proportional to absolute temperature
* iptat is a linear source controlled by a node at T/300.15 K, because a B-source current into the
* circuit stops the pseudo-transient operating point with a timestep too small
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
iib vbs ibias {1u*ibias_scale}
rib vbs ibias 100meg
cib vbs ibias 1p
bkelvin kelvin 0 v = (temper + 273.15)/300.15
gipt vbs iptat kelvin 0 {1u*ibias_scale}
ript vbs iptat 100meg
cipt vbs iptat 1p
