* cocgain: x16 inverting amplifier as the benches see it, the blocks with the wires between them
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
XCORE vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn cocgain_core
XNET array_vin inn_tap array_vout vss cocgain_rnet

* Array buses, from the drawn geometry of the network's layout. Extraction gives capacitance
* only, so their resistance stands here.
RBUSA net_vin array_vin 0.62
RBUSB array_vout net_vout 5.6

* Wire from the array's R_A / R_B junction to the op-amp input. The loop-gain bench breaks
* the loop here, and the Monte Carlo bench swaps the network, so both stay outside the core.
RWINN inn_tap inn 2
CWTAP inn_tap vss 20f
.ends cocgain

.subckt cocgain_core vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn
XBIAS pbias en vdd vss cocgain_bias
XAMP inp inn out outa outb pbias vdd vss cocgain_opamp
XDAC trim4 trim3 trim2 trim1 trim0 en outa outb inp pbias vdd vss cocgain_trimdac

* WIRE LOADS
* Estimates for the wires between blocks until the top level is drawn. The op-amp and the array
* are extracted, so their own wiring is not counted here. Bus resistance in series with R_A
* counts straight against the gain: 60 um of 2 um met1 plus the via stack to the array is
* about 4 Ohm.
RWVIN vin net_vin 4
RWFB out net_vout 3
RWOUT out vout 1
RWCM vcm inp 2
CWVIN vin vss 60f
CWINP inp vss 25f
CWOUT out vss 80f
CWOUTA outa vss 15f
CWOUTB outb vss 15f
CWPB pbias vss 40f
.ends cocgain_core
