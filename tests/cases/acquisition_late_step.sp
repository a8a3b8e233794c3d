* SOURCE THAT STEPS 5 mV AWAY for 100 ns, long after the sample has settled
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
VSRC src vss pwl(0 1.1 3u 1.1 3.001u 1.105 3.101u 1.105 3.102u 1.1)
RSRC src vout 2k
.ends cocgain
