cocgain wakeup: en rising to vout within half an LSB, after en was low for low_s
.include $ROOT/design/cocgain_wired.spice

.param gain_nominal=16

* SUPPLY RAMP over 1 us
* With powerup = 0 the macro runs from the ramp until en falls at 40 us. With powerup = 1, en is
* low from the start, so the supply comes up in power-down.
.param ramp = 1u
.param t_fall = {(1-powerup)*40u}
.param t_edge = {max(t_fall, ramp)}
.param t_rise = {t_edge+low_s}
.param high = {vdd*(1-powerup)}
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VTIME rise 0 {t_rise}
RTIME rise 0 1k
VQUIET quiet 0 {(1-powerup)*(t_edge+5n)}
RQUIET quiet 0 1k

* ENABLE through 1 kOhm, with 1 ns edges
VEN endrive 0 pwl(0 0 {ramp} {high} {t_edge+1n} {high} {t_edge+2n} 0 {t_rise} 0 {t_rise+1n} {vdd})
REN endrive en 1k

* INPUT PIN, held so that vout settles near 0.9 V
VSIG pin 0 {0.7-0.2/gain_nominal}
RPAD pin vin 100

* COMMON MODE
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k

* TRIM CODE 16, pins follow the supply
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain

* ADC SAMPLING LOAD
RADC vout adc 500
CADC adc 0 4p

.save v(vout) v(en) v(rise) v(quiet) v(xdut.xcore.pbias) v(xdut.xcore.xbias.nbias)
.save v(xdut.xcore.xbias.running) v(xdut.xcore.xbias.start)
.save @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id]
.control
option reltol=1e-5 abstol=1e-13 vntol=1e-8
op
let t_rise = v(rise)
let t_stop = t_rise+60u
tran 10n $&t_stop 0 100n uic
let t_rise = v(rise)[0]
let t_quiet = v(quiet)[0]
let tstop = time[length(time)-1]

* Half an LSB at 12 bits over 1.8 V
let band = 1.8/8192

* Final level over the last 5 us. An output still outside the band in the last 20 us has not
* settled, and its error is raised by 1 V, so the measure finds no crossing and fails.
let t_final = tstop-5u
meas tran vfinal AVG v(vout) from=$&t_final to=$&tstop
let err = abs(v(vout)-vfinal)
let t_tail = tstop-20u
meas tran err_tail MAX err FROM=$&t_tail TO=$&tstop
let banded = err+(err_tail gt band)
meas tran t_band WHEN banded=$&band CROSS=LAST
let wake_us = (t_band-t_rise)*1e6
if wake_us < 0
  let wake_us = 0
end

* Start-up kick while en is low, from 5 ns after it falls, and its peak after en rises
let kick = @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id]
meas tran kick_low MAX kick from=$&t_quiet to=$&t_rise
meas tran kick_peak MAX kick from=$&t_rise to=$&tstop
let kick_low_na = kick_low*1e9
let kick_peak_ua = kick_peak*1e6
let vfinal_v = vfinal
print wake_us kick_low_na kick_peak_ua vfinal_v

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(en) v(vout) v(xdut.xcore.pbias) v(xdut.xcore.xbias.nbias) v(xdut.xcore.xbias.running) v(xdut.xcore.xbias.start)
.endc
.end
