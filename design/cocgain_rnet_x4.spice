* cocgain_rnet_x4: equal-area gain network, theta = R_B / R_A = 4
.subckt cocgain_rnet_x4 vin vsum vout vss

* R_A, two units in parallel
* unit res_high_po_2p85 l=170, as in cocgain_rnet: about 19.5 kOhm and 485 um2
XRA1 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170
XRA2 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170

* R_B, two units in series
XRB1 vsum b1 vss sky130_fd_pr__res_high_po_2p85 l=170
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_2p85 l=170

* Pad segment: four times the 105 Ohm of pad, package and bus in series with R_A, and the
* loop gain's share
XRC b2 vout vss sky130_fd_pr__res_high_po_2p85 l=2.9

* dummies
XRD1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=170
XRD2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=170
.ends cocgain_rnet_x4
