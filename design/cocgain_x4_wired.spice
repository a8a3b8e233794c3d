* Written by design/make_wires.py from the drawn top level (make wires); do not edit
* cocgain_x4: x4 inverting amplifier as the benches see it, the blocks with the wires between them
.subckt cocgain_x4 vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
XCORE vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn cocgain_x4_core
XNET array_vin inn_tap array_vout vss cocgain_rnet_x4

* Array buses, from the drawn geometry of the network's layout. Extraction gives capacitance
* only, so their resistance stands here.
RBUSA net_vin array_vin 0.75
RBUSB array_vout net_vout 3.3

* Wire from the array's R_A / R_B junction to the op-amp input. The loop-gain bench breaks
* the loop here, and the Monte Carlo bench swaps the network, so both stay outside the core.
RWINN inn_tap inn 10.05
CWTAP inn_tap vss 11.6f
.ends cocgain_x4

* cocgain_x4 with the inn wire opened between inn and ret, for the loop-gain bench
.subckt cocgain_x4_open vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss inn ret
XCORE vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn cocgain_x4_core
XNET array_vin inn_tap array_vout vss cocgain_rnet_x4

* Array buses, from the drawn geometry of the network's layout. Extraction gives capacitance
* only, so their resistance stands here.
RBUSA net_vin array_vin 0.75
RBUSB array_vout net_vout 3.3

* Wire from the array's R_A / R_B junction to the op-amp input. The loop-gain bench breaks
* the loop here, and the Monte Carlo bench swaps the network, so both stay outside the core.
RWINN inn_tap ret 10.05
CWTAP inn_tap vss 11.6f
.ends cocgain_x4_open

.subckt cocgain_x4_core vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn
XBIAS pbias en vdd vss cocgain_bias
XAMP inp inn out outa outb pbias vdd vss cocgain_opamp
XDAC trim4 trim3 trim2 trim1 trim0 en outa outb inp pbias vdd vss cocgain_trimdac
XCOMP outb out vss cocgain_comp_x4

* WIRE LOADS
* Strap resistance from the top level's geometry and capacitance from its extraction. R_B's end
* meets the op-amp's out at the output device, so RWOUT lies outside the loop.
RWVIN vin net_vin 0.45
RWFB out net_vout 6.08
RWOUT out vout 2.31
RWCM vcm inp 16.81
CWVIN vin vss 1.4f
CWINP inp vss 19.0f
CWOUT out vss 47.3f
CWOUTA outa vss 26.4f
CWOUTB outb vss 55.0f
CWPB pbias vss 53.4f
.ends cocgain_x4_core
