cocgain powerdown: supply current and input with en low, after the macro has run
.include $ROOT/design/cocgain_wired.spice

* SUPPLY RAMP, then the macro runs until en falls at 30 us
VDD vdd 0 pwl(0 0 1u {vdd})

* ENABLE through 1 kOhm, with the supply until 30 us, then low with 1 ns edges
VEN endrive 0 pwl(0 0 1u {vdd} 30u {vdd} 30.001u 0)
REN endrive en 1k

* INPUT PIN, vcm + 50 mV until 130 us, then vcm - 50 mV
VSIG pin 0 pwl(0 0.75 130u 0.75 130.001u 0.65)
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

XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain

* ADC SAMPLING LOAD
RADC vout adc 500
CADC adc 0 4p

.save i(VDD) i(VSIG) v(vout) v(pin) v(en) v(xdut.xcore.xbias.start)
.save @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id]
.control
option reltol=1e-4
tran 10n 230u 0 100n

* Each level is read over the last 20 us of its 100 us with en low
meas tran idd_high AVG i(VDD) from=110u to=130u
meas tran idd_low AVG i(VDD) from=210u to=230u
meas tran iin_high AVG i(VSIG) from=110u to=130u
meas tran iin_low AVG i(VSIG) from=210u to=230u
meas tran vout_high AVG v(vout) from=110u to=130u
meas tran vout_low AVG v(vout) from=210u to=230u

let idd_off_ua = max(-idd_high, -idd_low)*1e6
let input_na = max(abs(iin_high), abs(iin_low))*1e9
let follow_mv = max(abs(vout_high-0.75), abs(vout_low-0.65))*1e3

* Start-up kick and its gate from 1 us after en falls to the end
let kick = @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id]
meas tran kick_max MAX kick from=31u to=230u
meas tran start_max MAX v(xdut.xcore.xbias.start) from=31u to=230u
let kick_na = kick_max*1e9
let start_mv = start_max*1e3
print idd_off_ua input_na follow_mv kick_na start_mv
.endc
.end
