* SOURCE WITH A RIPPLE that never stops, 5 mV at 100 kHz
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
VSRC src vss sin(1.1 5m 100k)
RSRC src vout 2k
.ends cocgain
