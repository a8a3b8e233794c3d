cocgain startup: settling after the supply ramp, with the bias reference running
.include $ROOT/design/cocgain_wired.spice

* SUPPLY RAMP from 0 V over ramp_s
VDD vdd 0 pwl(0 0 {ramp_s} {vdd})
VRAMP ramp 0 {ramp_s}
RRAMP ramp 0 1k
BTEMP tempk 0 v=temper+273.15
RTEMP tempk 0 1k

VSIG pin 0 0.7
RPAD pin vin 100
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k

* TRIM CODE 16, pins follow the supply
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* ENABLE, high through 1 kOhm
REN vdd en 1k

XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain
RADC vout adc 500
CADC adc 0 4p

.save v(vdd) v(vout) v(ramp) v(tempk) v(xdut.xcore.xbias.rtop)
.save @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
.control
op
let tstop = v(ramp)+60u

* Steps of at most 20 ns, and of 100 ns under a millisecond ramp, whose slope is a thousand times lower
let tmax = 20n
if v(ramp) > 100u
  let tmax = 100n
end
tran 10n $&tstop 0 $&tmax uic
let ramp_s = v(ramp)[0]
let tstop = time[length(time)-1]

* Run indicator: the voltage across the reference's resistor is n U_T ln K, 48.9 mV at 27 C.
* It must pass half of that, scaled to absolute temperature, before settling counts.
let vref = v(xdut.xcore.xbias.rtop)
let vref_half = 0.5*48.9m*v(tempk)/300.15
let last = length(vref)-1

* A reference still below the threshold at the end never started. Its settling is then the
* whole run, which fails the row by value, so a dead bias can't read as instant settling.
if vref[last] > vref_half[last]
  meas tran t_ref WHEN vref=vref_half CROSS=LAST
else
  let t_ref = tstop
end
meas tran vdd_ref_v FIND v(vdd) AT=$&t_ref

* Output within 5 mV of its final level
let tavg = tstop-5u
meas tran vfinal AVG v(vout) from=$&tavg to=$&tstop
let dev = abs(v(vout)-vfinal)
meas tran dev_max MAX dev
if dev_max > 5m
  meas tran t_out WHEN dev=5m CROSS=LAST
else
  let t_out = 0
end

let settle = t_out
if t_ref > settle
  let settle = t_ref
end
let settle_us = (settle-ramp_s)*1e6
if settle_us < 0
  let settle_us = 0
end

* Settling from the bottom of the supply range
* A negative figure means that the output had settled before vdd reached 1.62 V. It is kept
* signed because a clamp at zero would hide the slow ramp again.
meas tran t_min WHEN v(vdd)=1.62 RISE=1
let settle_from_min_us = (settle-t_min)*1e6

let vref_mv = vref[last]*1e3
let leg = @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let kick = @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id]
let leg_ua = leg[last]*1e6
let startup_branch_na = kick[last]*1e9
let startup_share_pct = 100*kick[last]/leg[last]
print settle_us settle_from_min_us vref_mv leg_ua startup_branch_na startup_share_pct

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(vout)
.endc
.end
