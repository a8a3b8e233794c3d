cocgain_opamp dc gain: open-loop gain and unity-gain frequency under the macro's own load
.include $ROOT/design/cocgain_bias.spice
.include $ROOT/design/cocgain_rnet.spice
.include $ROOT/design/cocgain_trimdac.spice

VDD vdd 0 {vdd}

* COMMON MODE AND INPUT PIN
VCM vcmsrc 0 0.7
RCM vcmsrc inp 1k
VSIG pin 0 0.7
RPAD pin vin 100

* TRIM CODE 16
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* ENABLE, high through 1 kOhm
REN vdd en 1k

XBIAS pbias en vdd 0 cocgain_bias
XDAC trim4 trim3 trim2 trim1 trim0 en outa outb inp pbias vdd 0 cocgain_trimdac
XAMP inp inn out outa outb pbias vdd 0 cocgain_opamp
XNET vin vsum out 0 cocgain_rnet

* ADC SAMPLING LOAD
RADC out adc 500
CADC adc 0 4p

* LOOP CLOSED AT DC ONLY
* The choke holds inn at the closed loop's operating point and opens above a fraction of a hertz,
* so the AC drive through the large capacitor sees the open loop.
LDC vsum inn 1g
CAC drive inn 1
VAC drive 0 dc 0 ac 1

.save v(out) v(inn) v(inp)
.control
ac dec 50 1 1g
let aol = v(out)/(v(inn)-v(inp))
let aol_db = db(aol)
settype decibel aol_db
meas ac a0_db FIND aol_db AT=10
meas ac unity WHEN aol_db=0 FALL=1
let gbw_mhz = unity/1e6
print a0_db gbw_mhz
.endc
.end
