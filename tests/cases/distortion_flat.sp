* DEAD AMPLIFIER, output held at vcm
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
VOUT out vss 0.7
ROUT out vout 1m
.ends cocgain
