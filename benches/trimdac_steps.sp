cocgain_trimdac steps: correction current at each of the 32 codes, loads held at their operating point
.include $ROOT/design/cocgain_trimdac.spice

VDD vdd 0 {vdd}

* BIAS
* One pbias unit, diode-connected, as the reference sets it in the macro
IBIAS pbias 0 5u
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COMMON MODE
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k

* LOAD NODES, held at the first stage's operating point
VOA outa 0 0.66
VOB outb 0 0.66

* TRIM PINS
ET4 t4 0 vdd 0 0
ET3 t3 0 vdd 0 0
ET2 t2 0 vdd 0 0
ET1 t1 0 vdd 0 0
ET0 t0 0 vdd 0 0
RT4 t4 trim4 1k
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k

* ENABLE, high through 1 kOhm
REN vdd en 1k

XDAC trim4 trim3 trim2 trim1 trim0 en outa outb vcm pbias vdd 0 cocgain_trimdac

.save i(voa) i(vob)
.control
* d is the current sunk from outb less that sunk from outa, so it rises with the code
let d = vector(32)
let code = 0
while code < 32
  alter @et4[gain] = floor(code/16)
  alter @et3[gain] = floor(code/8)-2*floor(code/16)
  alter @et2[gain] = floor(code/4)-2*floor(code/8)
  alter @et1[gain] = floor(code/2)-2*floor(code/4)
  alter @et0[gain] = code-2*floor(code/2)
  op
  let d[code] = i(voa)-i(vob)
  let code = code+1
end

let steps = d[1,31]-d[0,30]
let step_mean = (d[31]-d[0])/31
let step_min_lsb = vecmin(steps)/step_mean
let step_max_lsb = vecmax(steps)/step_mean
let step_na = step_mean*1e9
print step_min_lsb step_max_lsb step_na
.endc
.end
