* cocgain over continuation lines, after a core whose name starts the same
.subckt cocgain_core vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss inn
.ends cocgain_core

.SUBCKT cocgain vin vcm vout
+ trim4 trim3 trim2 trim1 trim0
+ en vdd vss params: gain=16
XCORE vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss inn cocgain_core
.ends cocgain
