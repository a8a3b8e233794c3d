Design notes
============

Each design failure met on the way, with its cause and fix, and each attempt at a missed limit.
Figures here come from stand-alone block decks or from ``signoff sim`` runs of one bench at one
corner on the schematic, as each note says.

Op-amp
------

- **Pair in triode at ff_hot.** The first cut used the plan's load (gm3 / gm1 about 0.25, W = 15,
  L = 20). The lvt pair's Vgs falls from 0.42 V at tt to 0.25 V at ff_hot while the load's Vgs
  stays near 0.89 V, so the pair's Vsd fell to 0.05 V and A0 dropped to 30 dB. Fix: a wider load
  (W = 80, L = 14) with Vgs near 0.65 V. Its gm3 / gm1 is 0.8, not the plan's 0.25, which costs
  load noise (see the noise note below).
- **Low A0 with a short pair.** At L = 1 to 1.5 um the pair's output resistance is 0.1 to 0.3 MOhm
  at a Vsd of 0.25 V, and A0 reached only 59 to 69 dB. Fix: L = 5.5 um with W / L kept at 50. The
  pair then runs at an inversion coefficient of about 1.5, not the plan's 0.25, because the kit's
  lvt model needs W / L above about 1500 for 0.25, which leaves A0 near 55 dB.
- **Systematic offset.** With the second stage sized freely, outb sat 0.15 V below outa, which is
  2.5 to 3.5 mV of offset. Fix: the second-stage device has the same Vgs as the load at its
  current, with the DAC's mean sink of 1.8 uA per side included.
- **Mirror pole.** A load of W = 100, L = 18 puts about 20 pF on outa and left 56 degrees of phase
  margin at ff_hot. Fix: W = 80, L = 14.
- **Second pole too low.** A second-stage device of L = 4 loaded outb, and the second pole stood
  only 2.9 times above the loop crossover at ff_hot. Fix: L = 2, W = 74.5, for 0.3 dB of A0.
- **Smaller Miller capacitor.** gm1 is 0.21 mS per side, lower than the plan assumed, so 2.1 pF
  (not 3 pF) gives the 15 MHz GBW. This was later raised again (see the phase margin note).
- **Tail in triode at sf_cold.** The kit's sf section holds its slowest pfet_01v8_lvt, and with
  vcm at 0.7 V the pair's Vsg of 0.76 V put the tail node at 1.46 V (operating point of the
  whole macro at sf, 1.62 V, -40 C, low R). XM0 had 0.16 V of Vsd against a Vdsat of 0.134 V,
  and at the 1.57 V ripple trough its output conductance rose from 21 to 74 uS. The DAC's replica
  tail does the same, so the correction at codes 0 and 31 followed the ripple, and psrr_10k read
  28.1 dB at code 0. Attempts, each a psrr run on the schematic at sf_cold:

  1. pbias unit from W = 10 to W = 40 at L = 2 (W/L 20, weak inversion), with every PMOS on
     pbias scaled to keep its current. XM0's Vdsat fell to 77 mV and the reference's cascode
     XMC2 gained 0.12 V of Vds, because pbias rose by 87 mV. psrr_10k at code 0 read 39.7 dB.
  2. Pair at L = 4 instead of 5.5, W = 375 per quad device, so the area per device (1500 um2)
     and the offset stay where they were. Vsg falls by about 37 mV, the tail now sits at
     1.42 V and keeps 0.20 V of Vsd (0.15 V at the trough, where its conductance is 8.7 uS).
     psrr_10k read 49.2 dB at code 0 and 54.1 dB at ss_cold. The loop gain at 1 kHz fell by
     about 1 dB (A0 75.6 dB at ff_hot on the op-amp's own bench).
  3. With the op-amp and the array extracted, the psrr bench reads 51.3 dB at sf_cold and 54.7,
     64.4 and 63.3 dB at ss_cold, tt and ff_hot, so every corner keeps more than 6 dB.

  The 1 MHz stretch row stays missed (see below).
- **Phase margin read high.** The first loop bench broke the loop with a voltage source alone,
  which assumes that inn drives only a gate. inn carries several picofarads of gate capacitance
  against the network's 4 to 5 kOhm, and the bench read 68.2 deg at ff_hot where a double
  injection at the same break read 60.6 deg. The bench now measures the loop by Middlebrook's
  double injection (a voltage and a current injection in two AC runs), and a test holds it to
  a linear loop with a known gain. With the shorter pair the margin at ff_hot fell to 58.8 deg,
  so the Miller capacitor went from 32 x 32 um to 36 x 36 um (about 2.7 pF), which gives 64.9 deg
  on the schematic and 64.2 deg with the op-amp and array extracted. The bandwidth at ss_cold
  fell from 1180 kHz to 899 kHz (extracted), still well above 500 kHz.

Bias reference
--------------

- **Start-up stayed dead at ss_cold on the 1 ms ramp.** The first start-up detector was a PMOS
  with its source on pbias and its gate on nbias. The operating point was fine at every corner,
  but on a slow ramp a dead core leaves pbias only about 0.6 V below vdd, under the detector's
  threshold. Fix: an NMOS detector that compares pbias with nbias (below 0.35 V apart when
  running, about 1 V when dead), followed by an inverter so that the start-up device gets full
  gate drive.
- **Always-on pull-up rejected.** A weak always-on device (W = 0.42, L = 20) carries 0.3 to
  0.8 uA over the corners, far above the 1% of the leg current allowed to the start-up branch.
- **Supply sensitivity.** With L = 2 in the core's NMOS the reference moved 12.6%/V with vdd,
  from DIBL in the K-side devices, whose drains sit on pbias and follow vdd. L = 4 brought it to
  8.4%/V, which still cost supply rejection (see below). A cascode of the same type gated at
  nbias pushed the core devices into triode.
- **Cascodes that broke the operating point.** A low-voltage cascode on the diode leg together
  with a PMOS cascode on the mirror gave 0.1 to 0.7%/V, but the operating point no longer
  converged without source stepping at ss_cold. Taking the cascode gate from a resistor in the
  diode leg gave a second stable state near 40 nA, because the cascode starved the K side at low
  current. Fix: the diode leg stays plain, the K side has an NMOS cascode whose gate comes from a
  small branch of its own (about 1.4 uA, proportional to the core current), and the mirror has an
  lvt PMOS cascode on the pbias gate. The reference now moves 0.13 to 0.18%/V (stand-alone bias
  deck, 1.62 V to 1.98 V, all three corners).
- **Start-up released too early.** With the new core and about 4 pF on pbias, the old detector let
  go of the kick while the PMOS side was still off. Kicking pbias left ss_cold stuck with pbias at
  0.79 V, and kicking nbias settled in 12.4 us. Fix: the kick now pulls pbias down, a copy of the
  kick device holds the detector node while the kick is on, and the release device is two pbias
  units wide.
- **Operating point needs gmin stepping.** With the cascoded core, ngspice reports failed dynamic
  gmin stepping in some benches' operating points (most Monte Carlo samples, three times per trim
  run) and then converges on the running state by true gmin stepping. Every row's run converged,
  and an operating point started from a dead-state nodeset still lands on the running state.

Trim DAC
--------

- **Step too coarse for the pair's gm.** The DAC was sized for the plan's I_u = I_tail / 256.
  The op-amp's gm1 came out at 0.21 mS per side (moderate inversion), not the plan's 0.45 mS, so
  the step would have been 1.1 mV, which leaves a residual of up to 0.55 mV after trim. Fix: the
  tail replica now feeds sixteen diode units instead of eight, I_u = I_tail / 512 (about 58 nA
  at tt), for a step of about 0.55 mV and a range of about +-8.4 mV, some 30 times the offset
  sigma.
- **Replica at the pair's current density.** The replica's lvt device is a third of one pair
  side at the pair's L (W = 250, L = 4 since the pair went to L = 4), so that the replica's drain
  sits at the pair's common source over corners and its Vds takes the supply as the tail's does.

Power-down
----------

- **The kick would fire against the pull-up (review finding E1).** Pulling pbias to vdd and
  nbias to vss is the dead state that the start-up detector answers, so with the old inverter
  start would stay high and XMS would sink its 6 to 8 uA from pbias against the pull-up for as
  long as en stayed low. This was not simulated. The inverter after the detector is a NOR of
  running and en_b instead (XM7 and XM7B in series, XM8 and XM8B in parallel). With en low,
  start is held at vss by XM8B and no device of the branch is overdriven. The edge of en that
  releases pbias fires the kick, so every wake-up starts the reference the way a power-up does.
- **The output sinks on leakage.** With only pbias off, XM6 could still sink from out. The DAC's
  XHOLD now holds outb at vss while en is low, so the output stage is off on both sides and vout
  follows vin through the network. The drawn op-amp keeps its ports.
- **Wake-up time.** The slowest wake-up is at ss_cold, 6.73 us with every block extracted and
  the top level's wire loads, against 10 us (6.6 us with the bias and the DAC as schematics). About 1.5 us of it is the kick
  slewing pbias by 1.2 V, because pbias carries the 4 pF of decoupling and some 4 pF of gates
  and the kick is 5.7 uA there. The core then regenerates for about 3 us, and the loop settles
  to 0.22 mV in the last 1.5 us. A stronger kick would need a wider release device XM6, which
  loads pbias in turn, so the kick stays as it is.
- **Input current with en low.** The input pin draws 2.1 to 3.5 nA over the corners, the same
  sign at vcm + 50 mV and vcm - 50 mV. It is leakage to the substrate, not a current through the
  network into the output stage, which would change sign with vin - vcm.
- **pbias mirrors of one finger shape.** The bias block was first drawn with 8 um fingers in its
  pbias group, and its unit current read 8 to 10% below the schematic, while the op-amp and the
  DAC draw their pbias devices with 20 um fingers. The kit's model gives a narrow finger more
  current per um (five 8 um fingers carry about 13% more than one 40 um device at the same
  gate voltage, two 20 um fingers about 3.5% more), so the op-amp's tail would have carried
  about 9% less than designed. XM3, XM4 and XM6 are now drawn with 20 um fingers too, and the
  bias bench's replica unit with two. The extracted unit current reads 3.47 to 6.69 uA, within
  0.2% of the schematic with a single 40 um replica.
- **Schematic not the drawn bias (review finding R11).** The schematic wrote XM3 and XM4 as
  single 40 um devices, so a schematic run of the bias bench read 2 to 2.6% above the extracted
  one. Every fingered device of the bias is now written with its drawn fingers (``nf=2`` for
  XM1, XM2A to XM2D, XM3, XM4 and XMP4, ``nf=4`` for XM6), which gives the model the same bin.
  ``signoff sim`` of the bias bench, unit current in uA:

  ========  =========  ===========  =========
  Corner    Extracted  Schematic    Schematic
                       before       now
  ========  =========  ===========  =========
  tt        4.879      4.987        4.879
  ss_cold   3.472      3.564        3.468
  ff_hot    6.688                   6.693
  sf_cold   4.788                   4.768
  ========  =========  ===========  =========

- **A short en pulse left the reference without its kick (review finding R9).** An en-low pulse
  of a few tens of ns lifted pbias only partway (0.44 V to about 0.7 V at ss_cold) while XPD
  drained nbias to about 0.1 V. XM6 still saw more than 0.9 V of gate drive and held running
  high, so start never rose and the core regenerated from a few nA against the 4 pF on pbias.
  On the schematic at ss_cold the wake-up bench read 8.8 us after 20 ns and never settled within
  its 60 us after 60 ns (the review measured 100 us). Two changes, each tried on the schematic
  by the wake-up deck at the four corners for pulses of 5 ns to 100 us:

  1. XMR (W = 1, L = 0.5), gated by en_b, pulls running to vss whenever en is low. Every rising
     edge of en then finds running low and fires the kick, and XM11 holds it until XM6 carries
     more than the kick current. The worst wake-up became 6.57 us (1 us pulse, ss_cold), but a
     20 ns pulse on the extracted bias still took 8.26 us at ss_cold. XPD drained the gates on
     nbias in about 20 ns while pbias had barely moved, and the kick ended after 70 ns because
     pbias was still near its running level.
  2. XPD is removed. With running held low by XMR and pbias at vdd, XM5 holds nbias at vss, so
     power-down still turns the core off, and a short pulse leaves nbias nearly where it was.
     XMR is drawn in XPD's place. With the leaf blocks extracted, the wake-up reads 1.84 to
     6.70 us over 5 ns to 600 ns at the four corners (a scan outside CI), and the sign-off's
     rows hold 20, 60 and 200 ns as well as 1 us and 1 ms.

  The kick current with en low stays at leakage, at most 7.3e-4 nA (ff_hot), and is held by the
  row ``wakeup_kick``. The powerdown bench is unchanged (0.45 nA of supply current at ff_hot).
  Nodes of the bias for a 60 ns pulse at ss_cold, from the sign-off's run of the wake-up bench
  (every block extracted, the top level's wire loads), times from en rising:

  ========  =====  ======  ======  =======  ======  =====
  Time us   en     pbias   nbias   running  start   vout
  ========  =====  ======  ======  =======  ======  =====
  -0.061    1.62   0.435   0.625   1.620    0.000   0.905
  -0.051    0      0.456   0.624   0.011    0.000   0.891
  -0.002    0      0.630   0.592   0.001    0.000   0.744
  0.019     1.62   0.626   0.580   0.030    1.617   0.734
  0.146     1.62   0.551   0.552   0.035    1.620   0.733
  0.300     1.62   0.485   0.563   0.191    1.621   0.897
  0.441     1.62   0.445   0.604   0.623    1.623   1.400
  0.530     1.62   0.444   0.615   1.620    0.000   1.505
  0.946     1.62   0.436   0.624   1.620    0.000   0.927
  1.993     1.62   0.435   0.625   1.620    0.000   0.904
  ========  =====  ======  ======  =======  ======  =====

  running falls within 10 ns of en, start rises within 20 ns of en's return, and the kick pulls
  pbias back from 0.63 V to its running level until XM6 releases running at about 0.5 us.
  vout peaks at 1.57 V while the output stage comes up and settles within 0.22 mV 2.35 us after
  en rises. The plot ``cocgain_short_pulse.png`` shows the same run.

Bias reference layout
---------------------

- **Model bin of a narrow finger.** With 4 um fingers in the pbias group the unit current read
  27% low, because 4 um falls in the kit's 3 to 5 um model bin while the schematic's W = 40
  devices are in the W >= 7 um bin. The group went to 8 um fingers and then to the op-amp's
  20 um (see Power-down above).
- **Tap contacts of unequal cells.** Magic refused the partly overlapping tap contacts where the
  resistor's ring met the K = 4 row's, and where XM10 met XMC2. Rings of unequal cells are kept
  0.4 to 0.6 um apart and joined by drawn metal 1 or li bridges. Ring vias on abutting cells
  broke mcon.2 and met1.2 at the shared corners, so abutting cells have none, and drawn metal 1
  bars and li straps join their rings.
- **MIM landing.** capm.11 wants unrelated metal 3 1.34 um from the capacitor, so the pbias
  landing sits in a 3.2 um gap between the two plates. The two plates' footprint,
  (38.98, 13.4) to (109.9, 45.8) um in the cell, holds every metal 3 and metal 4 shape of the
  block.
- **Guard ring.** The kit has no generator for a bare ring, so the p-tap ring round the start-up
  and power-down group is drawn in the script, and each device inside keeps its own ring.

Trim DAC layout
---------------

- **Via enclosure on the small devices.** Single via1 cuts on the switch and inverter columns
  had 0.055 um of metal on every side, and the kit wants 0.085 um on two opposite sides. The
  script now draws metal 1 and metal 2 0.34 um long along one axis around each cut.
- **Diffusion too far from a tap.** The diode units drawn as single 37.3 um fingers left their
  middle more than 15 um from a tap (LU.2). Each unit is now two 18.67 um fingers in two rows
  that share a tap row, which LVS merges to the schematic's width.
- **Unit current 7% high after extraction.** With XTAIL drawn as four 10 um fingers, the
  extracted mean step was 124.4 nA against 116.2 nA on the schematic at tt, because the kit's
  width terms give a narrow finger more current per um. XTAIL is now two 20 um fingers, the
  finger of the op-amp's own tail, and the step is 119.3 nA. The tail and its replica then
  share one finger shape, so I_u / I_tail holds.

Gain network
------------

- **Gain 0.2% low after integration.** With the pad segment sized for the ratio alone
  (1.68 kOhm) the gain bench on the schematic read 15.971 V/V at tt, 16.001 at ss_cold and 15.922
  at ff_hot. The loss is the loop gain (17 / A0 at 80 dB is 0.17%) and, at ff_hot, low R, which
  makes the fixed 100 Ohm a larger share of R_A than the poly segment makes up for. Fix: the
  segment is 1.88 kOhm (l from 13.5 to 15.25 um), which read 16.011, 16.041 and 15.962.
  The remaining spread of about +-0.25% over corners is the price of a segment that follows R_A
  while the pad does not.
- **Gain low at sf_cold.** The new corner has low R like ff_hot, and the gain bench read
  15.935 V/V there against 16.033 V/V at ss_cold (array extracted, op-amp schematic). The
  segment is now l = 15.95 um (1.96 kOhm), which centres the corners: 15.952 to 16.050 V/V with
  both blocks extracted.

Array layout
------------

- **Bus resistance.** Extraction gives capacitance only, so the array's buses are computed
  from the drawn geometry of the layout script and stand in the top level as resistors. The
  kit's typical values are 0.125 Ohm/sq for metal 1 and 2, 9.3 Ohm per mcon cut and 4.5 Ohm
  per via cut (Magic technology file, extract section). The four R_A branches each carry a
  quarter of the current, so each branch's drops count a quarter.

  ==========================  ========  ========
  Part                        R_A path  R_B path
  ==========================  ========  ========
  vin track (metal 2)         0.104
  vsum track (metal 2)        0.269
  head and tail straps        0.117
  contact and via cuts        0.132
  tap to XRB1                           0.565
  b1 to b4 links                        4.543
  XRC to vout                           0.443
  Sum (Ohm)                   0.62      5.55
  ==========================  ========  ========

  0.62 Ohm is 0.013% of R_A, against a wiring budget of 9 Ohm. At the technology file's high
  values the sums are 0.93 and 10.4 Ohm. The top level carries 0.62 and 5.6 Ohm.

Top level layout
----------------

``layout/cocgain.tcl`` places the four drawn blocks and straps them on metal 2 to 4. The array
stands upside down on the west edge, so that vin enters at its foot and its vsum and vout ports
face the op-amp. The DAC runs along the south edge with its trim and en ports on that edge, the
op-amp sits above it, raised until its out port is level with the array's vout port, and the
bias sits upside down over the op-amp's east half. The macro is 242.14 x 237.89 um
(57603 um2).

- **Series resistance to R_A.** From the vin pin, 21.2 um of 3 um metal 3 (0.33 Ohm) and 14
  via2 cuts onto the array's vin port (0.24 Ohm) give 0.58 Ohm, and the array's own bus adds
  0.62 Ohm (see Array layout), 1.2 Ohm in all against a budget of 9 Ohm. The kit's sheet and cut
  resistances are those of the Array layout note. ``design/make_wires.py`` sums every recorded
  strap in the same way:

  ====================  ======  ==========================================================
  Wire                  Ohm     Straps (``build/layout/cocgain.straps``)
  ====================  ======  ==========================================================
  vin pin to array      0.58    metal 3, 21.2 x 3.0 um, 14 via2 cuts
  R_B's end to out      5.31    10 via2 and 10 via3 cuts, metal 4 155.9 x 2.0 um, 4 via3
  out to vout pin       2.31    4 via3 cuts, metal 4 44 um at 1 to 2 um, 15 via3, metal 3
  vcm pin to inp        16.81   metal 3 and 4 at 0.5 to 0.8 um, 2-cut via stacks
  inn                   10.05   metal 3 97 um x 0.6 um, carries only the pair's gate current
  ====================  ======  ==========================================================

- **Added capacitance.** The whole macro is extracted, and each block alone. A net's added
  wiring is its capacitance in the macro less what the blocks carry on the ports that it joins
  (coupling counted on both of its nets). inn gains 11.1 fF (budget 50 fF). The other nets gain
  1.9 fF (vin), 17.7 fF (vcm), 25.3 fF (vout), 26.0 and 30.9 fF (outa, outb) and 43.8 fF
  (pbias).
- **Feedback tap.** R_B's strap and the vout pin's strap each have their own via3 cuts on the
  op-amp's out port, on its lower and upper halves. The pin branch's 2.3 Ohm then lies outside
  the loop, in series with the ADC's 500 Ohm.
- **MIM keep-outs.** Every metal 3 and metal 4 shape of the top level keeps the kit's capm
  spacing from the footprints of Cc and the bias's two decoupling capacitors, which the script
  reads from the blocks' .mag files. It stops with an error where a strap would come closer.
- **inp under Cc.** The op-amp's inp port lies partly under Cc's bottom plate, so no metal 3
  can land on it. vcm climbs on metal 4 beside the out riser and drops to a metal 2 stub that
  reaches inp from below Cc.
- **Device cells rewritten off grid.** ``writeall force`` rewrote the leaf blocks' generated
  device cells that had not been read yet without their fine grid, rounding them to 0.01 um,
  and DRC failed inside the blocks. The script now saves the macro cell alone, so the blocks'
  .mag files stay as their own scripts wrote them.
- **Thin ports.** Several leaf ports are 0.23 um strips of metal 1, too narrow for a via (the
  bias's vdd and vss, the DAC's vdd, pbias and vcm, the array's vss). The script carries each one
  out to a landing beside its block.

Gain before and after the drawn wiring
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The estimates that the benches used before (4 Ohm in series with R_A, 3 Ohm from out to R_B's
end) are now 0.58 and 5.31 Ohm. With R_A and the pad at about 4980 Ohm and R_B with its pad
segment at about 80.0 kOhm, the gain should rise by 3.42 / 4980 + 2.31 / 80000, about 0.072%,
or 0.012 V/V. The figures of both runs are in the verification notes.

Comparison network layout
-------------------------

The comparison network is one row of nineteen columns, D, eight R_B units, R_A, eight more R_B
units, D, so that the centroids of R_A and R_B coincide. Its buses, computed from the drawn
geometry as for the main array (cut counts from the GDS):

=============================  ========  ========
Part                           R_A path  R_B path
=============================  ========  ========
head and foot straps           0.534
contact and via cuts           0.528
vsum track (metal 2)                     1.327
tap to XRB1                              0.598
b1 to b16 links and hops                 11.826
XRC to vout                              0.469
Sum (Ohm)                      1.06      14.22
=============================  ========  ========

The vsum pin sits at the R_A column, so the vsum track lies in the R_B path, where it weighs
sixteen times less. The Monte Carlo bench carries the two sums beside the comparison array, as
the top level carries the main array's.

Supply rejection
----------------

- **Codes 0 and 31 and 1 MHz.** The whole-macro psrr bench read 42.7 dB at 10 kHz at code 0 at
  ss_cold (58 dB at code 16), 10 to 15 dB at 1 MHz, and an offset slope against vdd of 0.16 to
  0.24 mV/V at codes 0 and 31. The cause is the reference's 8.4%/V supply sensitivity. The pair
  runs in moderate inversion, so gm1 grows more slowly than I_tail and the correction
  (2c - 31) I_u / gm1 goes roughly as I^0.3. With an ideal 5 uA reference in place of the bias
  block (a test only) the same bench gave 61 dB at 10 kHz, 25 to 30 dB at 1 MHz and 0.06 mV/V.
- **Attempt 1 at 1 MHz: pbias decoupled to vdd.** pbias misses vdd by 3.7% at 1 MHz (its diode's
  gm against about 0.35 pF to ground), and the tail's current ripple turns differential in the
  load mirror, whose pole is near 1.5 MHz. A MOS capacitor from pbias to vdd first showed no
  change, because the trial netlist had its gate on vdd. Correctly wired, 8.4 pF moved the output
  ripple at 1 MHz from -13.7 dB to -18.9 dB at tt (AC run of the whole macro). Not adopted on its
  own, because the reference's own supply sensitivity remains the larger term.
- **Attempt 2: cascoded reference and 4 pF of MIM from pbias to vdd.** The psrr bench on the
  schematic now reads 60.7, 44.5 and 61.9 dB at 10 kHz (tt, ss_cold, ff_hot, worst of the three
  codes), 21.6, 16.1 and 21.7 dB at 1 MHz, and offset slopes within +-0.08 mV/V. 10 pF instead
  of 4 pF would add 3.5 dB at 1 MHz at tt and 2 dB at ss_cold.
- **Attempt 3 at 1 MHz: tail headroom.** With the pbias unit at W/L 20 and the pair at L = 4
  (see the op-amp notes) the schematic read 21.0 to 22.0 dB at tt, ss_cold and ff_hot and
  17.6 dB at sf_cold. With the op-amp and array extracted it reads 18.8, 18.5, 18.3 and 15.9 dB
  (tt, ss_cold, ff_hot, sf_cold). The extracted op-amp puts about 0.27 pF on outa and 0.35 pF on
  outb, which lowers the mirror pole, so more of the tail's ripple current turns differential at
  1 MHz. With the bias reference and the trim DAC drawn and extracted too, the sign-off reads
  18.1, 18.2, 17.6 and 15.7 dB, and with the drawn top level's wire loads 18.0, 18.1, 17.5 and
  15.6 dB. The row stays missed and is listed in ``signoff/pending``.
- **Earlier state: 1 MHz at ss_cold (stretch row, 16.1 dB against 20 dB), and the thin 10 kHz
  margin at ss_cold (44.5 dB against 40 dB).** Both are the op-amp's now. An ideal reference gives 44.8 dB
  and 19.8 dB there. At the 1.57 V ripple trough the tail's source-drain voltage is about 0.17 V,
  at the edge of saturation, so the offset slope below 1.62 V is 0.6 mV/V against 0.08 mV/V above
  it. The tail's overdrive is set by the pbias unit (W / L = 5 at 5 uA, about 0.14 V), so the
  next step is a wider pbias unit for all mirrors, which is a change of the bias contract.

Model
-----

- **Supply rejection from the open loop.** The first model took its supply path from the
  op-amp's open-loop output with a choke holding inn, and one real pole. Fitted that way, the
  model's closed-loop rejection missed the transistors by 10 dB at 10 kHz and 9 dB at 1 MHz at
  tt. The choke and its 1 F capacitor hold inn at AC ground, so the fixture loses the ripple
  that reaches inn and inp through the pair's and the DAC's capacitance, which the loop then
  amplifies by its noise gain of 17. Fix: the supply terms are fitted to the closed-loop ripple
  of the whole macro at code 16, referred back to the model's output source through the model's
  own nodal equations.
- **One shape for every corner.** A low-pass plus high-pass pair fitted tt within 4 dB but left
  ss_cold 6 dB off at 10 kHz, where a large input-referred term rolls off with the dominant
  pole. Fix: an input-referred coefficient kin through the gain stage, plus
  aps (1 + s/wz) / (1 + s/wp)^2 around it. The model's closed-loop rejection then lies within
  0.5 dB of the transistors up to 200 kHz and within 3.3 dB up to 10 MHz at every corner. These
  are the fit's residuals on the supply ripple of the model bench's ``signoff sim`` runs at the
  four corners (op-amp and array extracted), computed by a scratch script that was not kept.

Op-amp fault
------------

- **Minimum length does more than lower A0.** The plan expected A0 near 60 dB with XM7 at the
  kit's minimum length. Drawn at L = 0.15 (the smallest pfet_01v8 bin) with its width kept, XM7
  sources 1.9 mA at tt from the L = 2 pbias unit's gate voltage, far more than XM6 can sink.
  out then sits at 1.76 V, the open-loop gain falls to -15.7 dB at tt (-2.3 to -21.2 dB over
  the corners, the op-amp's own dc_gain bench on a patched copy) and the gain reads 0.165 V/V.
  The fault is kept at the kit's minimum, as the slip is drawn. Both of its entries are caught
  by value: the gain row, and the project's floor of 70 dB on the model bench's fitted a0,
  which reads -15.7 dB at tt under the patch. By hand, L = 0.5 gives A0 = 69.6 dB and
  L = 1 gives 78.7 dB (extracted tt netlist edited, no layout drawn).

Testbenches
-----------

- **Noise contributors did not add up.** ngspice names a MOSFET's noise vectors
  ``onoise.m.x1.m1`` with generators ``onoise.m.x1.m1.id``, but a resistor's ``onoise_r.x1.r1``
  with ``onoise_r.x1.r1_thermal``. The post script counted only the second form. Fix: it takes
  both, and a test case holds one of each.
- **Start-up measures lost their inputs.** Vectors made with ``let`` after the ``op`` belong to
  that plot and are not seen after ``tran``. Fix: ramp_s and the stop time are read again from
  the transient.
- **Gain read-out tolerance (finding 8).** The 40 Monte Carlo samples at tt and 1.62 V were run
  twice with ``signoff sim`` outside CI: at reltol 1e-5 with a 1 us step, and at reltol 1e-6 with
  a 0.5 us step. Per-sample gains agreed within 1.6e-7 V/V for both networks (the review asks for
  0.002 V/V), and both runs gave sigmas of 0.01088 and 0.02484 V/V.
- **Every trim reading fell back to gmin stepping (review finding R8).** Each ``op`` of the trim
  bench started from zero, failed its direct solution on the cascoded reference and converged
  by gmin stepping, 4373 times over the 256 runs of one sign-off. Attempts, each on one
  schematic sample at ss_cold in a shared-library session:

  1. Nodesets for the bias nodes alone, taken from a converged operating point: 11 operating
     points still started gmin stepping 20 times.
  2. Nodesets for every node: every change of code stepped, because the DAC's switch logic and
     the trim pins were set to the previous code's levels.
  3. Nodesets for every node outside the DAC's logic and the trim pins: only the held point at
     -40 C and 1.62 V stepped, from nodesets taken at 27 C and 1.8 V.

  Fix: the bench now starts the macro from zero by a 40 us transient at the trim point, writes
  that running state with ``wrnodev``, and reloads the deck with it as nodesets for every node
  outside the DAC's logic. Reloading keeps the sample (the native offset agreed within 1e-8 mV).
  The held point is reached by one DC sweep of the supply nested in a sweep of temperature, each
  point starting from the last, and the last point agrees with a plain operating point within
  0.1 uV at vout. Each reading is checked to be the running state by the reference's resistor
  voltage, as in the startup bench. No operating point steps any more (``stepped_ops``, held at
  0 by the project's row ``trim_stepping``). In a whole sign-off with every core busy, the 256
  trim runs took 3817 s instead of 5599 s, with the bias and the DAC now extracted (the run
  times are in the verification notes).
- **Distortion read-out.** The distortion bench takes the first ten harmonics by a DFT over four
  whole periods on a uniform 1 us grid. The transient has no noise source, so each harmonic lies
  on its own bin. On the ideal input source the same read-out gives -217 dB. At ff_hot the THD
  read -81.518 dB at reltol 1e-5 with a 1 us step, and the same within 0.001 dB at reltol 1e-6,
  and at 1e-7 with a 0.25 us step. A run of the same deck outside signoff, without its
  ``.spiceinit`` (``ngbehavior=hsa``), read -81.0 dB, so the figure is taken only from runs with
  that initialisation, as every bench here is.
- **Device currents on extracted cells.** Extraction renumbers devices and splits them into
  fingers, so the startup, powerdown and wakeup decks could no longer read the kick current of
  XMS by name once the bias is drawn. ``benches/deck_currents.py`` runs such a deck as a command
  bench and replaces each schematic device current with the sum of the extracted devices that
  have its model and terminal nets. ngspice gives a MOSFET's ``id`` in its conducting direction,
  so a finger drawn with drain and source swapped adds with the same sign (found by a test, in
  which the first cut's sign change cancelled the two fingers).

The x4 and x9 family
--------------------

cocgain_x4 and cocgain_x9 reuse the bias, the op-amp and the DAC of cocgain. Each has its own
equal-area array of the same unit (res_high_po_2p85, l = 170) and a compensation block beside the
op-amp. ``design/family.py`` holds what sets the three macros apart: gain, array, compensation
block and the array's bus resistance.

Compensation
^^^^^^^^^^^^

- **The x16 op-amp alone (review finding E2).** With its own 2.7 pF, the x4 and x9 loops read
  23.6 and 47.9 deg at ff_hot, and 33.0 deg (x4) at tt, by double injection with the extracted
  x16 blocks and schematic arrays. The crossover of the x4 loop lies at 2.46 MHz against 0.88 MHz
  for x16.
- **A branch beside the op-amp.** Each compensation block is a series res_high_po and MIM branch
  from the op-amp's out to outb, in parallel with the op-amp's own Rz and Cc, so the op-amp keeps
  its layout and its ports. Schematic trials at four corners (x16 blocks extracted):

  ====  =============================  ===============  ===============  ==================
  Gain  Branch                         PM ff_hot (deg)  PM ss_cold       Loop crossover
                                                                          ss_cold (kHz)
  ====  =============================  ===============  ===============  ==================
  x4    2 MIM units, Rz l = 17 um      56.7             69.0             695
  x4    2 MIM units, Rz l = 45 um      60.1             72.3             698
  x4    3 units of 32 x 32, l = 30     61.8             73.0             624
  x4    3 MIM units, Rz l = 17 um      64.4             74.3             531
  x4    3 MIM units, Rz l = 26 um      65.9             75.7             532
  x9    1 MIM unit, Rz l = 16.5 um     65.9             75.0             530
  x9    1 MIM unit, Rz l = 34 um       66.6             75.6             530
  ====  =============================  ===============  ===============  ==================

  A MIM unit is the op-amp's Cc unit, w = l = 36 um (2.7 pF). Two units keep x4 at 60 deg at
  ff_hot on the schematic, with nothing left for the drawn top level, so x4 takes three units
  and Rz l = 26 um (10.8 pF in all). x9 takes one unit with the op-amp's own Rz, so both branches
  share one time constant. The closed-loop bandwidth at ss_cold is then 751 kHz (x4) and 739 kHz
  (x9) on the schematic, against 500 kHz.

Arrays
^^^^^^

- **Rows.** x4 is one row D A B B A D, whose centroids coincide. x9 has three units a side, and
  no single row of three A and three B units can share one centroid. Two rows of three units
  leave a third of the row pitch (about 60 um) between the centroids, across the units. We drew
  one row D A B B A A B D, which leaves a third of the column pitch instead:

  =========================================  ===================================
  Centroid of the A units (columns 1, 4, 5)  13.267 um from the row's west end
  Centroid of the B units (columns 2, 3, 6)  14.593 um
  Offset                                     1.327 um, B on the pad segment's side
  =========================================  ===================================

- **x9 gradient residue.** To first order a linear gradient g of sheet resistance along the row
  moves theta by g (x_B - x_A). That is 13.3 ppm (0.0013%) for a gradient of 1%/mm. A small
  ngspice network of ideal resistors at the extracted tt values, each unit scaled by its
  column's position, read 13.15 ppm with the pad segment held and 16.6 ppm with the pad segment
  following the gradient from its place 18.9 um east of the row's centre, and ten times that at
  10%/mm. The A and B units have the same second moment about the row's centre (46.2 um2), so a
  quadratic gradient leaves -0.008 ppm per 1%/mm2 (0.057 ppm with the pad segment). The residue
  at 1%/mm is about a 57th of the ratio's mismatch sigma at x9 (0.076%).
- **Pad segments.** R_B' = G (R_A + 105 Ohm) plus the loop gain's share (5 / A0 and 10 / A0)
  gives l = 2.9 um (x4) and 8.3 um (x9). With the x16 blocks extracted, the schematic gain read
  3.996 to 4.007 and 8.985 to 9.025 V/V over the four corners, and the extracted arrays read the
  schematic's ratio at every corner, so the lengths stand.
- **Buses.** Computed as for x16 (Array layout), each R_A branch carrying its share:

  ==========  ==========  ==========  ======================================================
  Array       R_A path    R_B path    Largest part
  ==========  ==========  ==========  ======================================================
  x4          0.75 Ohm    3.3 Ohm     string and the pad segment's foot, 2.30 Ohm
  x9          0.65 Ohm    12.6 Ohm    metal 2 return over the last dummy, 8.0 Ohm, +0.021%
  ==========  ==========  ==========  ======================================================

  An odd string ends at the top of the row, so the x9 array brings R_B's end back down on metal
  2 over the last dummy to the pad segment's foot. The pad segment and the vout port then stay at
  the vsum end, as in x16.
- **One script for the three arrays.** ``layout/cocgain_rnet.tcl`` draws every array from its
  row order through one procedure. The x16 cell, its GDS and its extraction came out
  identical to those of the former script.

Top levels
^^^^^^^^^^

``layout/cocgain.tcl`` draws the three macros through one procedure that takes the macro's
array and compensation block, one macro a Magic process. The x16 cell, its strap record, LEF
and extraction came out identical to those of the former script.

- **Same outline and pins.** The DAC, the op-amp and the bias sit where they sit in x16, placed
  from the x16 array's width even when a narrower array is drawn, so every pin keeps its layer
  and rectangle. Magic writes the vin pin in the LEF up to its first via, so it reaches 12.2 um
  (x4) and 14.2 um (x9) from the west edge against 20.2 um, at the same height.
- **Compensation block.** The block is too wide for the room that the narrower array leaves, so
  it lies on its side (rotated by 270 deg) above the array's head, with its ports on its south
  edge and its MIM clear of every metal 3 and 4 strap. Its out and outb straps run on metal 3 to
  the op-amp's out and outb ports (6.2 and 6.6 Ohm for x4, 6.2 Ohm each for x9), crossing R_B's
  strap once and keeping away from inn. Against the 2 to 3 kOhm of the branch they do not
  matter.
- **R_B's tap.** The x4 and x9 arrays' vout ports lie higher than x16's, so R_B's metal 4 strap
  drops to the x16 level just east of the array and then runs as in x16 to the lower half of the
  op-amp's out port, off the vout pin's path.
- **DRC.** The first x4 layout failed DRC on the metal 3 enclosure of a via2 in the compensation
  block's vss stack. Fix: that column is 1.6 um wide.
- **Plain poly in the x4 and x9 GDS.** The three arrays were drawn in one Magic process, and
  the three macros in another. Every ``gds write`` after the first in a process wrote the device
  cells that an earlier one had written without rpm (86/20). The x4 and x9 arrays' units and
  dummies, and in the x4 and x9 macros also the bias resistor and the op-amp's Rz, then
  extracted as res_generic_po, and LVS of those four files failed. Their .mag files
  were right, and the configurations named the .mag, from which signoff writes its own GDS in a
  fresh process, so DRC, LVS and the benches never saw the shipped files. Fix: ``make layout``
  draws and writes every cell in a Magic process of its own (CELL names it to the scripts that
  draw several), the configurations of kind analog judge the shipped GDS, and
  ``tests/test_shipped_gds.py`` checks rpm over every resistor body and one content for each
  cell name across the files. The x16 files and every .mag, LEF and strap record came out as
  before, and the x4 and x9 files differ from the old ones only by the added rpm. The macro
  script no longer rewrites the blocks it loads, because the x4 and x9 processes load the x16
  array for its outline without placing it, and ``writeall force`` then wrote its pad segment
  at 0.01 um.

==============================  ======  ======  ======
Wire, from the wired netlists   x16     x9      x4
==============================  ======  ======  ======
vin pin to array (Ohm)          0.58    0.48    0.45
and with the array's bus (Ohm)  1.20    1.13    1.20
R_B's end to out (Ohm)          5.31    5.77    6.08
inn, added (fF)                 11.1    11.4    11.6
out, added (fF)                 25.3    45.6    47.3
outb, added (fF)                30.9    52.7    55.0
==============================  ======  ======  ======

Benches for three macros
^^^^^^^^^^^^^^^^^^^^^^^^

The decks in benches/ are written for cocgain. ``benches/variant.py`` (``make benches``) writes
each macro's copy into build/benches/MACRO/: the includes and cell names become the macro's, the
``gain_nominal`` parameter takes its gain (the input levels of the acquisition, distortion,
wake-up and supply-dip decks, and the array's vout level in the ratio deck), and the lines
between ``* ONLY cocgain`` and ``* END ONLY cocgain`` are left out (the series comparison network
of the Monte Carlo deck). Each macro's configuration includes ``signoff/family/macro.toml``, which
holds the decks and the own rows, and sets ``macro``, which chooses the decks. The command
benches take the macro's name. The loop bench breaks the loop in ``MACRO_open``, a copy of the
macro with its inn wire opened, written by ``design/make_wires.py`` beside the macro itself.

- **Monte Carlo plots.** The first split of the Monte Carlo deck linearised the equal-area output
  and then the comparison's, but a second ``linearize`` works on the plot of the first, which
  holds neither vector. Fix: the deck saves only the nodes it reads and linearises the whole
  transient once.

CI time
^^^^^^^

- **Trim bench.** One run took 11.0 s alone at tt: 6.3 s in two loads of the deck (parsing and
  setting up 314 kit devices with their mismatch, 2.5 s each), 3.2 s in the 40 us start-up
  transient, 1.0 s in 17 operating points and 0.6 s in the held sweep. An operating point with
  gmin stepping finds the running state in 0.8 s alone at tt and ss_cold. In eight runs over
  the four corners (two samples each, held at -40 C and 1.62 V) it found the running state every
  time, and the reloaded deck's vout agreed with it within 1 nV. The bench now starts from that point and keeps the transient for
  the case where it is not the running state. A run then takes 7.8 s to 8.8 s alone, the codes
  and offsets are unchanged, and the stepping on the way to the running state is not counted in
  ``stepped_ops``. Loading the deck once only was not possible: ngspice starts every operating
  point from its junction guesses, and only nodesets, which need a reload, start it from the
  running state. Nodesets held as parameters and set by ``alterparam`` need a ``reset``, which
  took two thirds of the time of a reload, so that was not kept.
- **Monte Carlo.** The gain is taken over one whole period after 200 us instead of two after
  1 ms, which is hundreds of the loop's time constants. Over two samples at tt every figure
  agreed with the longer transient to the printed digits, and the x16 sign-off's 40 samples
  gave the range and sigma of the run before.
- **Start-up.** The 1 ms supply ramp runs with 100 ns steps instead of 20 ns. Its figures at tt
  (reference and output settling times) agreed with the 20 ns run to the printed digits.
- **Supply rejection.** The 1 MHz transients take most of the bench (about 30 of 50 s at tt).
  A 2 ns step in place of 1 ns saved 10% and moved the figures by up to 0.02 dB, so the bench
  was left as it was.
- **Still over the aim.** With these changes the three macros' configurations took 511 CPU
  minutes side by side in CI, and ``.ci/run`` 68 min 19 s in all (verification notes, Run
  time), against the 30-minute aim. The trim row is 58 to 60% of each macro's bench time, and
  two thirds of a trim run is the two loads of the extracted deck, which no option above
  removes. The aim stays in ``signoff/pending``.
