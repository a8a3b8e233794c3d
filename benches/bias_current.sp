cocgain_bias unit current: the pbias unit's drain current under the block's real loads, after a supply ramp
.include $ROOT/design/cocgain_bias.spice

* SUPPLY RAMP over 1 us, so that the start-up branch has to act
VDD vdd 0 pwl(0 0 1u {vdd})

* ENABLE, high through 1 kOhm
REN vdd en 1k

XBIAS pbias en vdd 0 cocgain_bias

* PBIAS LOADS
* Each drain is held where its load sits: 0.4 V below vdd for the unit, the tail and the DAC
* replica, and 0.9 V below vdd for the second stage, the output's level at 1.8 V.
* The unit is two 20 um fingers, as the op-amp draws its mirrors, because the model gives
* narrower fingers more current per um.
VUNIT vdd unit 0.4
XUNITA unit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUNITB unit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
VTAIL vdd tail 0.4
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
VSECOND vdd second 0.9
XSECOND second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58
VREPLICA vdd replica 0.4
XREPLICA replica pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.save i(VUNIT) v(xbias.rtop) v(xbias.start)
.control
tran 20n 60u 0 50n uic

* The unit's current leaves vdd through VUNIT, so it reads negative
meas tran unit_a AVG i(VUNIT) from=50u to=60u
let unit_ua = -unit_a*1e6

let last = length(time)-1
let rtop = v(xbias.rtop)
let start = v(xbias.start)
let rtop_mv = rtop[last]*1e3
let start_mv = start[last]*1e3
print unit_ua rtop_mv start_mv
.endc
.end
