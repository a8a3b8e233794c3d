* POLYNOMIAL AMPLIFIER, gain -16 with second and third order terms of known size
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
BOUT out vss v=0.7-16*(v(vin)-0.7)+{square}*(v(vin)-0.7)**2+{cube}*(v(vin)-0.7)**3
ROUT out vout 1m
.ends cocgain
