cocgain supply_dip: recovery of vout after dips of the supply while the macro runs
.include $ROOT/design/cocgain_wired.spice

.param gain_nominal=16

* SUPPLY
* Three dips with 100 ns edges, each followed by 60 us of recovery: to 0.6 vdd for 2 us at 40 us,
* to 0.6 vdd for 200 ns at 110 us, and to 0.4 vdd for 100 ns at 180 us.
.param edge = 100n
.param t1 = 40u
.param t2 = 110u
.param t3 = 180u
.param low1 = {0.6*vdd}
.param low2 = {0.6*vdd}
.param low3 = {0.4*vdd}
VDD vdd 0 pwl(0 0 1u {vdd}
+ {t1} {vdd} {t1+edge} {low1} {t1+edge+2u} {low1} {t1+2*edge+2u} {vdd}
+ {t2} {vdd} {t2+edge} {low2} {t2+edge+200n} {low2} {t2+2*edge+200n} {vdd}
+ {t3} {vdd} {t3+edge} {low3} {t3+edge+100n} {low3} {t3+2*edge+100n} {vdd})

* Each dip's start and the end of its rising edge, read back by the measures below
VDIP1 dip1 0 {t1}
VDIP2 dip2 0 {t2}
VDIP3 dip3 0 {t3}
VBACK1 back1 0 {t1+2*edge+2u}
VBACK2 back2 0 {t2+2*edge+200n}
VBACK3 back3 0 {t3+2*edge+100n}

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

* ENABLE, high through 1 kOhm
REN vdd en 1k

XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain

* ADC SAMPLING LOAD
RADC vout adc 500
CADC adc 0 4p

.save v(vout) v(vdd) v(dip1) v(dip2) v(dip3) v(back1) v(back2) v(back3)
.control
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 10n 240u 0 100n uic

* Half an LSB at 12 bits over 1.8 V
let band = 1.8/8192

* Each recovery is counted from the end of the dip's rising edge to the last time that vout is
* outside the band about its level over the 5 us before the dip. An output that is still outside
* the band in the last 10 us before the next event has not recovered, and its error is raised by
* 1 V, so the measure finds no crossing and fails.
let t_dip = vector(3)
let t_end = vector(3)
let t_dip[0] = v(dip1)[0]
let t_dip[1] = v(dip2)[0]
let t_dip[2] = v(dip3)[0]
let t_end[0] = v(back1)[0]
let t_end[1] = v(back2)[0]
let t_end[2] = v(back3)[0]
let recover_us = vector(3)
let k = 0
while k < 3
  let t_before = t_dip[k]-5u
  let t_at = t_dip[k]
  let t_back = t_end[k]
  let t_next = t_dip[k]+60u
  let t_tail = t_next-10u
  meas tran level AVG v(vout) from=$&t_before to=$&t_at
  let err = abs(v(vout)-level)
  meas tran err_tail MAX err from=$&t_tail to=$&t_next
  let banded = err+(err_tail gt band)
  meas tran t_band WHEN banded=$&band CROSS=LAST from=$&t_back to=$&t_next
  let recover_us[k] = (t_band-t_back)*1e6
  let k = k+1
end
let dip_2us_us = recover_us[0]
let dip_200ns_us = recover_us[1]
let dip_deep_us = recover_us[2]
print dip_2us_us dip_200ns_us dip_deep_us

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata supply_dip.dat v(vdd) v(vout)
.endc
.end
