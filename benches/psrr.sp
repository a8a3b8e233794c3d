cocgain psrr: rejection of 100 mVpp supply ripple at 10 kHz and 1 MHz, worst of codes 0, 16 and 31
.include $ROOT/design/cocgain_wired.spice

* SUPPLY WITH RIPPLE
VDDDC vdc 0 {vdd}
VRIP vdd vdc dc 0 sin(0 0 10k)

VSIG pin 0 0.7
RPAD pin vin 100
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k

* TRIM PINS, high level from the same supply
ET4 t4 0 vdd 0 1
ET3 t3 0 vdd 0 0
ET2 t2 0 vdd 0 0
ET1 t1 0 vdd 0 0
ET0 t0 0 vdd 0 0
RT4 t4 trim4 1k
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k

* ENABLE, high through 1 kOhm from the same supply
REN vdd en 1k

XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain
RADC vout adc 500
CADC adc 0 4p

.save v(vout) v(xdut.xcore.inp) v(xdut.inn)
.control
option reltol=1e-5
let psrr_10k_db = 1000
let psrr_1m_db = 1000
foreach code 0 16 31
  let c = $code
  alter @et4[gain] = floor(c/16)
  alter @et3[gain] = floor(c/8)-2*floor(c/16)
  alter @et2[gain] = floor(c/4)-2*floor(c/8)
  alter @et1[gain] = floor(c/2)-2*floor(c/4)
  alter @et0[gain] = c-2*floor(c/2)

  * 10 kHz: two whole periods after 100 us
  alter @vrip[sin] = [ 0 0.05 10k ]
  tran 0.2u 300u 0 0.2u
  linearize v(vout)
  let ts = time[500,1499]
  let vo = v(vout)[500,1499]
  let a = 2*mag(mean(vo*cos(2*pi*10e3*ts))+j(mean(vo*sin(2*pi*10e3*ts))))
  let p10 = 20*log10(0.05/a)
  echo "psrr_10k_c{$code}_db = $&p10"
  if p10 < psrr_10k_db
    let psrr_10k_db = p10
  end
  destroy

  * 1 MHz: five whole periods after 5 us
  alter @vrip[sin] = [ 0 0.05 1meg ]
  tran 1n 10u 0 1n
  linearize v(vout)
  let ts = time[5000,9999]
  let vo = v(vout)[5000,9999]
  let a = 2*mag(mean(vo*cos(2*pi*1e6*ts))+j(mean(vo*sin(2*pi*1e6*ts))))
  let p1m = 20*log10(0.05/a)
  echo "psrr_1m_c{$code}_db = $&p1m"
  if p1m < psrr_1m_db
    let psrr_1m_db = p1m
  end
  destroy
  alter @vrip[sin] = [ 0 0 10k ]
end
print psrr_10k_db psrr_1m_db

* Offset against vdd at the trim extremes, DC sweep 1.62 V to 1.98 V
foreach code 0 31
  let c = $code
  alter @et4[gain] = floor(c/16)
  alter @et3[gain] = floor(c/8)-2*floor(c/16)
  alter @et2[gain] = floor(c/4)-2*floor(c/8)
  alter @et1[gain] = floor(c/2)-2*floor(c/4)
  alter @et0[gain] = c-2*floor(c/2)
  dc VDDDC 1.62 1.98 0.36
  let vos = v(xdut.xcore.inp)-v(xdut.inn)
  let slope = (vos[1]-vos[0])/0.36*1e3
  echo "offset_slope_c{$code}_mv_per_v = $&slope"
  destroy
end

* CURVES FOR THE DATASHEET
* Small-signal rejection with 1 V AC on the supply, one file for each code
set wr_singlescale
set wr_vecnames
alter VRIP ac = 1
foreach code 0 16 31
  let c = $code
  alter @et4[gain] = floor(c/16)
  alter @et3[gain] = floor(c/8)-2*floor(c/16)
  alter @et2[gain] = floor(c/4)-2*floor(c/8)
  alter @et1[gain] = floor(c/2)-2*floor(c/4)
  alter @et0[gain] = c-2*floor(c/2)
  ac dec 20 100 100meg
  let psrr_db = -vdb(vout)
  wrdata psrr_ac_c{$code}.dat psrr_db
  destroy
end
.endc
.end
