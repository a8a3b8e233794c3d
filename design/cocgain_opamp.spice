* cocgain_opamp
.subckt cocgain_opamp inp inn out outa outb pbias vdd vss

* INPUT STAGE
* The pair bodies are tied to the tail node, so the pair needs an n-well of its own apart from vdd.
* The tail sits at vcm + Vsg, 1.46 V at sf_cold, so at 1.62 V it keeps only 0.16 V. The pbias
* unit therefore runs at W/L 20 (Vdsat near 80 mV) and the pair at L 4 rather than 5.5.
XM0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ six pbias units, 30 uA
XM1a outa inn tail tail sky130_fd_pr__pfet_01v8_lvt w=375 l=4 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ W/L 94 for a low Vsg at sf_cold, 1500 um2 for offset and 1/f
XM1b outa inn tail tail sky130_fd_pr__pfet_01v8_lvt w=375 l=4 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ same as XM1a, quad unit
XM2a outb inp tail tail sky130_fd_pr__pfet_01v8_lvt w=375 l=4 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ same as XM1a, quad unit
XM2b outb inp tail tail sky130_fd_pr__pfet_01v8_lvt w=375 l=4 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ same as XM1a, quad unit

* MIRROR LOAD
* W/L is set for a low Vgs, because the pair drains sit at outa and must stay saturated at ff_hot.
XM3 outa outa vss vss sky130_fd_pr__nfet_01v8 w=80 l=14 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Vgs near 0.65 V, 1120 um2 for 1/f
XM4 outb outa vss vss sky130_fd_pr__nfet_01v8 w=80 l=14 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XM3

* OUTPUT STAGE
XM6 out outb vss vss sky130_fd_pr__nfet_01v8 w=74.5 l=2 ad=21.605 as=21.605 pd=149.58 ps=149.58 $ Vgs of XM3 with the 1.8 uA DAC sinks, short L for p2
XM7 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ twelve pbias units, 60 uA

* COMPENSATION
XRZ out miller vss sky130_fd_pr__res_high_po_2p85 l=16.5 $ about 2 kOhm, above 1/gm6 at every corner
XCC miller outb sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ about 2.7 pF, 64 deg at ff_hot on the schematic

.ends cocgain_opamp
