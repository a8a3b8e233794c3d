cocgain supply: idle supply current from a settled transient
.include $ROOT/design/cocgain_wired.spice

VDD vdd 0 {vdd}
VSIG pin 0 0.7
RPAD pin vin 100
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k

* TRIM CODE 16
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

.save i(VDD)
.control
tran 0.1u 20u
meas tran idd AVG i(VDD) from=10u to=20u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
