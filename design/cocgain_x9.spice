* cocgain_x9: x9 inverting amplifier, the drawn top level's blocks and their connections
.subckt cocgain_x9 vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
XBIAS pbias en vdd vss cocgain_bias
XAMP vcm inn vout outa outb pbias vdd vss cocgain_opamp
XCOMP outb vout vss cocgain_comp_x9
XDAC trim4 trim3 trim2 trim1 trim0 en outa outb vcm pbias vdd vss cocgain_trimdac
XNET vin inn vout vss cocgain_rnet_x9
.ends cocgain_x9
