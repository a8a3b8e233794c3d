cocgain bandwidth: closed-loop -3 dB bandwidth from the input pin into the ADC load
.include $ROOT/design/cocgain_wired.spice

VDD vdd 0 {vdd}
VSIG pin 0 dc 0.7 ac 1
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

.save v(vout)
.control
ac dec 50 100 100meg
meas ac g1k FIND vdb(vout) AT=1k
let g3 = g1k-3
meas ac bw WHEN vdb(vout)=g3 FALL=1
let bw_khz = bw/1e3
meas ac peak_db MAX vdb(vout)
let peaking_db = peak_db-g1k
print bw_khz peaking_db

* CURVES FOR THE DATASHEET
let gain_db = vdb(vout)
let phase_deg = cph(v(vout))*180/pi
set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat gain_db phase_deg
.endc
.end
