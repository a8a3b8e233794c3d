* IDEAL SOURCE behind a resistor, in place of the macro
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
VSRC src vss {level}
RSRC src vout {resistance}
.ends cocgain
