cocgain_rnet ratio: R_B / R_A at DC, terminals held at the macro's operating point
.include $ROOT/design/cocgain_rnet.spice

.param gain_nominal=16

* TERMINALS
* vsum sits at the 0.7 V common mode, vin 10 mV above it and vout the gain times that below
VSUM vsum 0 0.7
VIN vin 0 0.71
VOUT vout 0 {0.7-0.01*gain_nominal}

XDUT vin vsum vout 0 cocgain_rnet

.control
op
let ra_ohm = (v(vin) - v(vsum)) / abs(i(VIN))
let rb_ohm = (v(vsum) - v(vout)) / abs(i(VOUT))
let ratio_vv = rb_ohm / ra_ohm
print ratio_vv ra_ohm rb_ohm
.endc
.end
