cocgain montecarlo: gain, DC ratio and offset per sample, and for x16 against sixteen series units
.include $ROOT/design/cocgain_wired.spice

VDD vdd 0 {vdd}
VSIG pin 0 dc 0.7 sin(0.7 25m 1k)
VCM vcmsrc 0 0.7

* TRIM CODE 16
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* ENABLE, high through 1 kOhm
REN vdd en 1k

* EQUAL-AREA AMPLIFIER, the macro itself
RPAD pin vin 100
RCM vcmsrc vcm 1k
XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain
RADC vout adc 500
CADC adc 0 4p

* ONLY cocgain
* COMPARISON AMPLIFIER, same core with R_B as sixteen series units
RPADS pin svin 100
RCMS vcmsrc svcm 1k
XCMP svin svcm svout trim4 trim3 trim2 trim1 trim0 en vdd 0 snet_vin sinn_tap snet_vout sinn cocgain_core
XNETS sarray_vin sinn_tap sarray_vout 0 cocgain_rnet_series16
* buses of the drawn comparison array, from its geometry as for the macro's array
RBUSAS snet_vin sarray_vin 1.06
RBUSBS sarray_vout snet_vout 14.2
RWINNS sinn_tap sinn 2
CWTAPS sinn_tap 0 20f
RADCS svout sadc 500
CADCS sadc 0 4p
.save v(svout) v(sinn_tap) v(snet_vout) v(snet_vin)
* END ONLY cocgain

.save v(vout) v(pin) v(xdut.xcore.inp) v(xdut.inn) v(xdut.inn_tap) v(xdut.net_vout) v(xdut.net_vin)

.control
option reltol=1e-5 abstol=1e-13 vntol=1e-8

* Offset at code 16 with the input at vcm
op
let offset_mv = (v(xdut.xcore.inp)-v(xdut.inn))*1e3
print offset_mv

* DC ratio of each network, with 20 mV at the input
alter VSIG dc = 0.68
op
let ratio_vv = (v(xdut.inn_tap)-v(xdut.net_vout))/(v(xdut.net_vin)-v(xdut.inn_tap))
print ratio_vv
* ONLY cocgain
let ratio_series16_vv = (v(sinn_tap)-v(snet_vout))/(v(snet_vin)-v(sinn_tap))
print ratio_series16_vv
* END ONLY cocgain
alter VSIG dc = 0.7

* Gain over one whole period after 200 us, which is hundreds of the loop's time constants
tran 1u 1.2m 0 1u
linearize
let ts = time[200,1199]
let w = 2*pi*1e3
let vi = v(pin)[200,1199]
let hi = mean(vi*cos(w*ts))+j(mean(vi*sin(w*ts)))
let vo = v(vout)[200,1199]
let gain_vv = mag((mean(vo*cos(w*ts))+j(mean(vo*sin(w*ts))))/hi)
print gain_vv
* ONLY cocgain
let vo = v(svout)[200,1199]
let gain_series16_vv = mag((mean(vo*cos(w*ts))+j(mean(vo*sin(w*ts))))/hi)
print gain_series16_vv
* END ONLY cocgain
.endc
.end
