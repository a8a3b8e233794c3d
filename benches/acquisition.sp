cocgain acquisition: SAR ADC sampling capacitor recharged from 0 V, time to settle within half an LSB
.include $ROOT/design/cocgain_wired.spice

.param gain_nominal=16

* SUPPLY
VDD vdd 0 {vdd}

* INPUT PIN, held so that vout sits near 1.1 V
VSIG pin 0 {0.7-0.4/gain_nominal}
RPAD pin vin 100

* COMMON MODE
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

* ADC SAMPLING INPUT
* The reset switch holds the capacitor at 0 V and opens at 1 us. The sampling switch closes
* 5 ns later (break before make), and both control edges take 1 ns.
VRESET reset 0 pwl(0 1 1u 1 1.001u 0)
VSAMPLE sample 0 pwl(0 0 1.005u 0 1.006u 1)
SSAMPLE vout adcin sample 0 adcswitch
RADC adcin adc 500
CADC adc 0 4p
SRESET adc 0 reset 0 adcswitch

* A negative vh makes the resistance move smoothly from roff to ron over control levels 0.1 V
* to 0.9 V, so the 1 ns edges are not steps.
.model adcswitch sw vt=0.5 vh=-0.4 ron=0.1 roff=1e12

.save v(vout) v(adc) v(sample)
.control
tran 1n 8u 0 1n
let tstop = time[length(time)-1]

* Switch closing, and the settled output just before it
meas tran t_close WHEN v(sample)=0.5 RISE=1
let t_before = t_close-1n
meas tran target_v FIND v(vout) AT=$&t_before

* Half an LSB at 12 bits over 1.8 V
let band = 1.8/8192
let err = abs(v(adc)-target_v)

* A sample still outside the band in the last microsecond has not settled. Its error is then
* raised by 1 V, so the measure below finds no crossing and fails instead of reporting the
* last pass of a moving output.
let t_tail = tstop-1u
meas tran err_tail MAX err FROM=$&t_tail TO=$&tstop
let banded = err+(err_tail gt band)
meas tran t_band WHEN banded=$&band CROSS=LAST
let time_ns = (t_band-t_close)*1e9

* Error after 250 ns of sampling
let t_250 = t_close+250n
meas tran adc_250 FIND v(adc) AT=$&t_250
let error_250ns_mv = abs(adc_250-target_v)*1e3
print time_ns error_250ns_mv target_v
.endc
.end
