.subckt cocgain_bias pbias en vdd vss

* CORE
* Beta multiplier in weak inversion, I = n U_T ln(4) / R, so v(rtop) is the run indicator.
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, gm/Id about 20 at 5 uA, L=4 halves the DIBL of L=2
XM2A kdrain nbias rtop vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4, one unit each
XM2B kdrain nbias rtop vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4, one unit each
XM2C kdrain nbias rtop vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4, one unit each
XM2D kdrain nbias rtop vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4, one unit each
XMC2 pbias cascode kdrain vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near weak inversion so kdrain sits 0.17 to 0.25 V, L=4 for gain
XR1 rtop vss vss sky130_fd_pr__res_high_po_2p85 l=84.7 $ about 9.8 kOhm, sets 5.00 uA in the pbias unit at tt
XM3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ the pbias unit, 5 uA at tt, W/L 20 for a Vdsat near 80 mV
XM4 pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM3
* The LVT cascode shares the pbias gate, and its lower threshold leaves XM4 about 0.35 V of
* drain voltage at sf_cold without a bias line of its own.
XMP4 nbias pbias pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low Vsg at 5 uA

* CASCODE BIAS
XM9 cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a fifth of a pbias unit, about 1.4 uA
XM10 cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long for a Vgs about 0.2 V above that of XMC2

* DECOUPLING
* About 4 pF from pbias to vdd keeps the pbias Vsg steady at 1 MHz. More buys little: 10 pF
* gave 3.5 dB more rejection at 1 MHz for 3000 um2 more. The metal 3 bottom plate (c1) goes to
* vdd so that its substrate capacitance does not load pbias.
XC1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* START-UP
* A dead core leaves pbias near vdd and nbias near vss, so XM5 pulls running low and XMS pulls
* pbias down. XM11 then holds the kick until XM6 carries more than the kick current, because the
* core regenerates slowly from a small current with the decoupling capacitance on pbias.
* Running, pbias - nbias stays below 0.35 V at every corner, start is low and no device conducts.
XM5 running pbias nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, leaks under 0.1 nA at ff_hot
XM11 running start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMS, sinks the kick current while start is high
XM6 running pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ two pbias units, releases once the core carries half the kick

* start = NOR(running, en_b). Power-down holds the dead state on purpose, so the gate keeps the
* kick off while en is low, and the edge that releases pbias fires it.
XM7 startp running vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, long L for leakage
XM7B start en_b startp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 start running vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8B start en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6 to 8 uA pull-down on pbias, gate at vss when running

* POWER-DOWN
* en low takes pbias to vdd and nbias to vss, so every mirror on pbias and the core are off.
XENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static level, L=0.5 for leakage
XENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the 4 pF in about 0.1 us
* XMR clears running whenever en is low, so each rising edge of en fires the kick, which XM6
* releases once the core carries it. A short pulse that lifts pbias only partway would otherwise
* leave running high with no kick. With running low and pbias at vdd, XM5 holds nbias at vss.
XMR running en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdrives XM6's 10 uA within a few ns
.ends
