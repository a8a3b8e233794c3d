* cocgain_comp_x9: compensation added beside the op-amp for the x9 loop
* The x9 network feeds back 1/10 against x16's 1/17, so the op-amp's own 2.7 pF would keep 48 deg
* at ff_hot. This branch, a copy of the op-amp's own Rz and Cc, joins them from out to outb and
* doubles the compensation.
.subckt cocgain_comp_x9 outb out vss
XRZ out m vss sky130_fd_pr__res_high_po_2p85 l=16.5 $ about 2 kOhm, the op-amp's own Rz, so both branches share one time constant
XCC m outb sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ the op-amp's Cc unit, about 2.7 pF: 5.4 pF in all, 65.9 deg at ff_hot and 739 kHz closed-loop at ss_cold
.ends cocgain_comp_x9
