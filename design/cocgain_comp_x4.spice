* cocgain_comp_x4: compensation added beside the op-amp for the x4 loop
* The x4 network feeds back 1/5 against x16's 1/17, so the op-amp's own 2.7 pF would cross over
* 3.4 times higher and keep 23 deg at ff_hot. This branch joins the op-amp's own Rz and Cc from out
* to outb, so the loop crosses at about the x16 frequency.
.subckt cocgain_comp_x4 outb out vss
XRZ out m vss sky130_fd_pr__res_high_po_2p85 l=26 $ about 3.1 kOhm, a zero above the crossover; 64 to 66 deg at ff_hot for l=17 to 26 on the schematic
XCC1 m outb sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ the op-amp's Cc unit, about 2.7 pF
XCC2 m outb sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ three units, 8.1 pF: 10.8 pF in all, 751 kHz closed-loop at ss_cold
XCC3 m outb sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ two units read 60 deg at ff_hot, too close to the 55 deg row
.ends cocgain_comp_x4
