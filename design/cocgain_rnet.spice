* cocgain_rnet: equal-area gain network, theta = R_B / R_A = 16
.subckt cocgain_rnet vin vsum vout vss

* R_A, four units in parallel
* unit res_high_po_2p85 l=170: about 19.5 kOhm and 485 um2, so sigma_theta / theta is about 0.09%
XRA1 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170
XRA2 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170
XRA3 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170
XRA4 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=170

* R_B, four units in series
XRB1 vsum b1 vss sky130_fd_pr__res_high_po_2p85 l=170
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_2p85 l=170
XRB3 b2 b3 vss sky130_fd_pr__res_high_po_2p85 l=170
XRB4 b3 b4 vss sky130_fd_pr__res_high_po_2p85 l=170

* Pad, package and bus add about 105 Ohm in series with R_A, so R_B carries 16 times that
* (1.68 kOhm) and 0.35% more for the loop gain, 1.96 kOhm in all. It is the same poly, so it
* follows R_A over corners, but the pad does not: its share moves the gain by -0.4% at low R
* and +0.2% at high R, and the extra 0.1% centres that spread.
XRC b4 vout vss sky130_fd_pr__res_high_po_2p85 l=15.95

* dummies
XRD1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=170
XRD2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=170
.ends cocgain_rnet
