cocgain noise: input-referred noise at the input pin from .noise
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

.control
noise v(vout) VSIG dec 10 1k 100k 1
setplot noise1
set filetype=ascii
write noise.raw

* dec 10 from 1 kHz puts point 10 on 10 kHz
let f_check = frequency[10]
let en_10k_nv = inoise_spectrum[10]*1e9
print f_check en_10k_nv

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata noise_input.dat inoise_spectrum
.endc
.end
