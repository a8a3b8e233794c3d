cocgain distortion: harmonics of an 800 mVpp output at 1 kHz into the ADC load
.include $ROOT/design/cocgain_wired.spice

.param gain_nominal=16

* SUPPLY
VDD vdd 0 {vdd}

* INPUT PIN, at 1 kHz around vcm, for 800 mVpp at the output
VSIG pin 0 dc 0.7 sin(0.7 {0.4/gain_nominal} 1k)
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

* ADC SAMPLING LOAD
RADC vout adc 500
CADC adc 0 4p

.save v(adc) v(pin)
.control
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 1u 5m 0 1u

* Harmonics over four whole periods, 1 ms to 5 ms, on a uniform 1 us grid. The transient has no
* noise source, and the window holds whole periods, so each harmonic falls on its own bin.
linearize v(adc) v(pin)
let ts = time[1000,4999]
let vo = v(adc)[1000,4999]
let vi = v(pin)[1000,4999]
let w = 2*pi*1e3
let level = vector(10)
let level_in = vector(10)
let k = 1
while k <= 10
  let level[k-1] = 2*mag(mean(vo*cos(k*w*ts))+j(mean(vo*sin(k*w*ts))))
  let level_in[k-1] = 2*mag(mean(vi*cos(k*w*ts))+j(mean(vi*sin(k*w*ts))))
  let k = k+1
end
let fundamental_vpp = 2*level[0]
let harmonics = level[1,9]
let thd_db = 10*log10(mean(harmonics*harmonics)*length(harmonics))-20*log10(level[0])
let h2_db = 20*log10(level[1]/level[0])
let h3_db = 20*log10(level[2]/level[0])

* The same analysis on the ideal input source shows the floor of the read-out
let harmonics_in = level_in[1,9]
let floor_db = 10*log10(mean(harmonics_in*harmonics_in)*length(harmonics_in))-20*log10(level_in[0])
* The figure holds only at the stated 800 mVpp, so an output more than 10% off gives none
if abs(fundamental_vpp-0.8) < 0.08
  print thd_db h2_db h3_db fundamental_vpp floor_db
else
  print fundamental_vpp floor_db
end

* CURVES FOR THE DATASHEET
* The harmonics go in a plot of their own, whose scale is the harmonic number
let level_dbc = 20*log10(level/level[0])
set distortion_plot = $curplot
setplot new
let harmonic = vector(10)+1
let level_dbc = {$distortion_plot}.level_dbc
setscale harmonic
set wr_singlescale
set wr_vecnames
wrdata distortion.dat level_dbc
.endc
.end
