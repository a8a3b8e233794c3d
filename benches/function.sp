cocgain function: whole macro from power-up, gain at 1 kHz from the input pin
.include $ROOT/design/cocgain_wired.spice

* SUPPLY RAMP
VDD vdd 0 pwl(0 0 20u {vdd})

* INPUT PIN, 50 mVpp at 1 kHz around vcm, 100 Ohm pad and package
VSIG pin 0 dc 0.7 sin(0.7 25m 1k)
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

.save v(vout) v(pin)
.control
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 1u 3m 0 1u uic

* Gain over two whole periods, 1 ms to 3 ms, on a uniform 1 us grid
linearize v(vout) v(pin)
let ts = time[1000,2999]
let vo = v(vout)[1000,2999]
let vi = v(pin)[1000,2999]
let w = 2*pi*1e3
let oc = mean(vo*cos(w*ts))
let os = mean(vo*sin(w*ts))
let ic = mean(vi*cos(w*ts))
let is = mean(vi*sin(w*ts))
let h = (oc+j(os))/(ic+j(is))
let gain_vv = mag(h)
let phase_deg = ph(h)*180/pi
print gain_vv phase_deg
.endc
.end
