cocgain loop: loop gain by double injection in the closed amplifier, phase and gain margin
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

XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 inn ret cocgain_open

RADC vout adc 500
CADC adc 0 4p

* LOOP BREAK
* inn carries the pair's gate capacitance against the network's source resistance, so the
* break takes a voltage and a current injection (Middlebrook) rather than the voltage alone.
VINJ inn ret dc 0 ac 1
IINJ 0 inn dc 0 ac 0

.control
* voltage injection
ac dec 50 1k 1g
let tv = -v(ret)/v(inn)
set voltage_plot = $curplot

* current injection
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 50 1k 1g
let iv = i(VINJ)
let ti = iv/(1-iv)
let tv = {$voltage_plot}.tv

let tloop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(tloop)
let loopph = cph(tloop)*180/pi
settype decibel loopdb

meas ac loop_1k_db FIND loopdb AT=1k
meas ac fc WHEN loopdb=0 FALL=1
meas ac phase_fc FIND loopph AT=fc
meas ac f180 WHEN loopph=-180 FALL=1
meas ac loop_180_db FIND loopdb AT=f180
let pm_deg = 180+phase_fc
let gm_db = -loop_180_db
let fc_mhz = fc/1e6
let f180_mhz = f180/1e6

* A curve that comes back up through 0 dB above the crossover shows a resonance
let above = loopdb gt 0
let crossings = 0
let k = 1
while k < length(above)
  if above[k] ne above[k-1]
    let crossings = crossings+1
  end
  let k = k+1
end
print pm_deg fc_mhz gm_db f180_mhz loop_1k_db crossings

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loopdb loopph
.endc
.end
