* cocgain_rnet_x9: equal-area gain network, theta = R_B / R_A = 9
.subckt cocgain_rnet_x9 vin vsum vout vss

* R_A, three units in parallel
* unit res_high_po_2p85 l=170, as in cocgain_rnet: about 19.5 kOhm and 485 um2
XRA1 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170
XRA2 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170
XRA3 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170

* R_B, three units in series
XRB1 vsum b1 vss sky130_fd_pr__res_high_po_2p85 l=170
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_2p85 l=170
XRB3 b2 b3 vss sky130_fd_pr__res_high_po_2p85 l=170

* Pad segment: nine times the 105 Ohm of pad, package and bus in series with R_A, and the
* loop gain's share
XRC b3 vout vss sky130_fd_pr__res_high_po_2p85 l=8.3

* dummies
XRD1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=170
XRD2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=170
.ends cocgain_rnet_x9
