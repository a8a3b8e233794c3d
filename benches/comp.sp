cocgain compensation blocks: effective capacitance at 100 kHz and series resistance at the zero
.include $ROOT/design/cocgain_comp_x4.spice
.include $ROOT/design/cocgain_comp_x9.spice

* TERMINALS
* out and outb sit at the 0.7 V common mode, out carries the AC drive and outb is held at AC ground.
VOUT4 out4 0 dc 0.7 ac 1
VOUTB4 outb4 0 dc 0.7
VOUT9 out9 0 dc 0.7 ac 1
VOUTB9 outb9 0 dc 0.7

X4 outb4 out4 0 cocgain_comp_x4
X9 outb9 out9 0 cocgain_comp_x9

* The admittance is taken from the current into outb, so that out's own load to vss is left out.
.control
ac dec 100 10k 10g
let y4 = i(VOUTB4) / v(out4)
let y9 = i(VOUTB9) / v(out9)
let c4 = imag(y4) / (2 * pi * frequency)
let c9 = imag(y9) / (2 * pi * frequency)

* At the zero the impedance's real and imaginary parts are equal and opposite.
let z4 = 1 / y4
let z9 = 1 / y9
let re4 = real(z4)
let re9 = real(z9)
let sum4 = real(z4) + imag(z4)
let sum9 = real(z9) + imag(z9)
meas ac c4_100k FIND c4 AT=100k
meas ac c9_100k FIND c9 AT=100k
meas ac r4_zero FIND re4 WHEN sum4=0
meas ac r9_zero FIND re9 WHEN sum9=0
meas ac f4_zero WHEN sum4=0
meas ac f9_zero WHEN sum9=0

let cc_x4_pf = c4_100k * 1e12
let cc_x9_pf = c9_100k * 1e12
let rz_x4_kohm = r4_zero / 1e3
let rz_x9_kohm = r9_zero / 1e3
let fz_x4_mhz = f4_zero / 1e6
let fz_x9_mhz = f9_zero / 1e6
print cc_x4_pf rz_x4_kohm fz_x4_mhz cc_x9_pf rz_x9_kohm fz_x9_mhz
.endc
.end
