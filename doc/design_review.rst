Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan and the specification without simulating. A second review of
the plan added two cases later, a third measured the first landed design, and a fourth measured
the second landed design and read the plan's extension (power-down, the whole macro drawn, and
the x4 and x9 macros). Each finding
below gives the failing case, its severity, the fix now in the design and the test or run that
covers it. "Covered by" names what the project runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A series comparison network built from our own 20 kOhm unit has 17 units, 2.1 times our
       area, so its expected sigma ratio is 1.46 and the 1.6 goal can fail for the wrong reason.
     - high
     - ``cocgain_rnet_series16`` uses seventeen units of 8/17 the area (same width, l = 80 um
       against 170 um), so the expected ratio is 2.125.
     - montecarlo bench, which prints both networks' unit areas (``area_um2``,
       ``area_series16_um2``) and DC ratios beside the two gains; goal ``gain_sigma_ratio``.
   * - 2
     - Supply ripple moves the trim correction at codes 0 and 31 (34.5 dB at code 0, 85 C),
       which code 16 hides.
     - high
     - The DAC copies its unit current from a replica of the tail whose drain is held at the
       pair's common source by an lvt device gated from vcm, and the pair's n-well is on its
       common source. Simulation then showed a second cause, the reference's own supply
       sensitivity, and the reference is now cascoded (see the design notes).
     - psrr bench at codes 0, 16 and 31 (worst printed) at every corner, and its DC sweep of vdd
       printing the offset slope at codes 0 and 31 (``offset_slope_c0_mv_per_v``,
       ``offset_slope_c31_mv_per_v``).
   * - 3
     - A strong-inversion reference loses half its current at ss_cold, and the closed-loop
       bandwidth falls to about 440 kHz.
     - high
     - Weak-inversion beta multiplier (I = n U_T ln K / R), so gm1 of the weak-inversion pair
       tracks 1 / R. GBW budget 15 MHz typical, 11 MHz everywhere.
     - bandwidth bench at every corner, and ``make crossed`` outside CI, whose run at ff, -40 C,
       1.62 V with high R and C reads 878 kHz (recorded in the verification notes).
   * - 4
     - A dead bias leaves vout near 0.7 V through the network, so ``settle_us`` reads about zero.
     - high
     - Settling counts only once the reference's resistor voltage (n U_T ln K) has passed half its
       nominal value. A reference still below that at the end of the run reads the whole run as
       its settling (60 us), which fails the row by value. The start-up branch current is
       printed.
     - startup bench at both ramps and every corner, and the ``open_startup`` fault.
   * - 5
     - A reading of 0.000 V at code 24 keeps the wrong bit and ends at code 24 with 1.65 mV, with
       no error.
     - high
     - Every reading must lie within the rails and the span of codes 0 and 31, every code used is
       read a second time and must agree within a quarter step, no code is read twice in a row,
       and the final pair must straddle vcm.
     - ``tests/test_trim.py``: 0 V, vdd, a stale value and a neighbour's value at each read in
       turn, each of which must raise.
   * - 6
     - The op-amp fault (second-stage load at minimum length) moves the model and the transistors
       alike, so the model agreement row cannot catch it.
     - high
     - The fault is aimed at the gain row and still moves the model's a0. Drawn at the kit's
       minimum length, the output stage loses its operating point rather than reaching 60 dB
       (see the design notes).
     - ``opamp_short_load`` (fails ``gain``) and ``opamp_short_load_model`` (fails the
       project's floor ``model_a0`` of 70 dB on the fitted a0), one patch in both.
   * - 7
     - With a 1 kOhm source the noise gain is 14.3, so (vout - vcm) / 17 reads a true 2.30 mV as
       1.94 mV.
     - medium
     - Offsets are the DC voltage between the op-amp inputs, and vin is driven through 100 Ohm.
     - ``tests/test_offset_readout.py``: a 1.000 mV source in series with inp in a copy of the
       macro must read 1.00 +- 0.03 mV.
   * - 8
     - With independent draws the 40-sample ratio estimate scatters by about 16%, and gain
       scatter common to both amplifiers or measurement noise dilutes it further.
     - medium
     - Gains are read by a DFT over two whole periods on a uniform 1 us grid with a 1 us maximum
       step and reltol 1e-5, and each network's DC ratio is printed.
     - montecarlo bench, and a recorded run of the 40 seeds at two tolerance settings (per-sample
       gains within 1.6e-7 V/V), in the design notes.
   * - 9
     - Wiring in series with R_A is unbudgeted and invisible to capacitance-only extraction.
     - medium
     - Units of about 485 um2, inn tapped at the R_A / R_B junction, at least 40 cuts at each
       shared node. The array's buses, computed from the drawn geometry, add 0.62 Ohm in series
       with R_A and 5.6 Ohm with R_B, and stand in the benches' wired macro as resistors beside
       the drawn top level's straps (0.58 Ohm from the vin pin to the array).
     - gain rows on the extracted array, with the bus sum and the straps' resistance in the
       design notes, and ``tests/test_wires.py``, which holds the vin path within 9 Ohm.
   * - 10
     - The input noise comes to 25 to 36 nV/rtHz against the 30 nV stretch limit.
     - medium
     - Pair of at least 250 um2 per side, load of at least 300 um2 with gm3 / gm1 <= 0.25.
     - noise bench at every corner, with the main contributors printed by its post script.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 100 Ohm of pad and package lies between the microcontroller pin and the macro. Read
       from the macro's vin, the gain is about 16.0, but from the pin it is 80 / 5.1 = 15.69,
       2% low.
     - high
     - Every gain is read from the outer side of the 100 Ohm. R_B carries a segment of the same
       poly (about 1.6 kOhm, 16 times the pad) so that R_B / (R_A + 100 Ohm) is 16 plus a small
       allowance for the loop gain.
     - function, gain and montecarlo benches, which divide vout by the source node ``pin``.
   * - S2
     - The trim procedure never says how vin is connected. A tester that forces vin 3 mV above
       the real vcm trims in a 2.8 mV error that no check of the procedure sees.
     - high
     - During trim the input pin is tied to the vcm pin, and vout is read against that same node.
     - trim bench, which ties the input pin through its pad resistance to the vcm pin and passes
       the vcm pin's voltage to the procedure.

Review of the first landed design
---------------------------------

The landed schematic was measured outside its own benches, at crossed corners and with a
double-injection loop deck. The findings and what now covers them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At sf, 1.62 V, -40 C with low R (the kit's slowest lvt PMOS), the tail node sat at
       1.45 V, so the tail and the DAC's replica tail kept 0.17 V of Vsd and went into triode at
       the ripple trough. psrr_10k read 28.1 dB at code 0 against 40 dB, and the reference's
       cascode kept only 7 to 36 mV above its Vdsat.
     - high
     - The pbias unit runs at W/L 20 (Vdsat near 80 mV), with every PMOS on pbias scaled, and
       the pair at L = 4 with the same area. The tail keeps 0.20 V at sf_cold, 1.62 V. The
       lock holds the case as the corner sf_cold.
     - psrr bench at tt, ss_cold, ff_hot and sf_cold on the extracted op-amp and array (worst
       51.3 dB at sf_cold), offset_trimmed at sf_cold, and the crossed-corner runs. The three
       attempts at the 1 MHz stretch row are in the design notes.
   * - R2
     - The loop bench injected a voltage alone, but inn carries 3.7 to 5.0 pF against the
       network's 4.2 to 5.2 kOhm. It read 68.2 deg at ff_hot where double injection read
       60.6 deg, and its curve came back through 0 dB near 8 MHz.
     - medium
     - The loop bench uses Middlebrook's double injection and prints the crossover, the gain
       margin and the number of 0 dB crossings. The Miller capacitor is now about 2.7 pF, for
       64.2 deg at ff_hot on the extracted op-amp.
     - ``phase_margin`` row at every corner, and ``tests/test_loop_bench.py``, which runs the
       bench's measurement on a linear loop with a known gain and a loaded input.
   * - R3
     - On the 1 ms ramp the output settles before the ramp ends, so ``settle_us`` reads 0 at
       every corner and shows nothing.
     - low
     - The startup bench also prints ``vdd_ref_v``, the supply at which the reference passes
       its run threshold, and ``settle_from_min_us``, the settling counted from vdd = 1.62 V.
       The latter is signed: negative means settled before vdd reached 1.62 V.
     - startup bench at both ramps and every corner (figures printed, the row stays on
       ``settle_us``), and the ``open_startup`` fault.
   * - R4
     - The project's own pending rows used keys with a colon, like signoff's own, and an
       ngspice output file was committed.
     - low
     - The project's rows use keys with no colon, the file is removed, and ``*.out`` is
       ignored.
     - ``signoff/pending``, ``.gitignore``.
   * - R5
     - Every bench drives a static 4 pF, but the SAR ADC resets its sampling capacitor to 0 V
       and reconnects it through 500 Ohm for each conversion. The output must then resupply
       about 4.4 pC, which needs about 1 us to settle within 0.22 mV at tt. A 250 ns window
       leaves 80 to 150 mV of error.
     - medium
     - The acquisition bench reproduces the ADC's input with its switches in the bench, and
       the datasheet gives the minimum sampling time from it.
     - ``acquisition`` stretch row of the project's own (no limit) at every corner, and
       ``tests/test_acquisition_bench.py``.

Review of the second landed design and of the plan's extension
--------------------------------------------------------------

R6 to R8 come from measurements of the second landed design outside its own benches. E1 to E5
come from a reading of the extended plan, with no simulation. E2 and E4 came with the x4 and x9
macros and the parallel CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The 40-sample sigma ratio read 1.82 to 2.40 across views of the same design, with
       instance order alone, which is the scatter that finding 8 predicted.
     - medium
     - The locked row stays at 40 samples. ``make sigma`` runs 300 fixed-seed samples of the
       Monte Carlo bench and records both sigmas, their ratio and its 95% interval (a paired
       bootstrap with a fixed seed).
     - ``make sigma``, outside CI, with its figures in the verification notes, and
       ``tests/test_sigma_ratio.py``.
   * - R7
     - The datasheet had no distortion figure, which a user of an ADC driver reads right after
       gain.
     - medium
     - The distortion bench drives 50 mVpp at 1 kHz for 800 mVpp at the output into the ADC
       load, and takes harmonics 2 to 10 by a DFT over four whole periods of a noiseless
       transient. The read-out's floor on an ideal sine is -217 dB.
     - ``distortion`` row of the project's own, at most -74 dB at every corner, and
       ``tests/test_distortion_bench.py`` (amplifiers with known second and third harmonics,
       and an output off its level, which gives no figure).
   * - R8
     - Every operating point of the trim bench fell back to gmin stepping, 4373 times in the
       256 runs of one sign-off, which took most of the macro's 21 minutes.
     - medium
     - The trim bench starts the macro by a transient from zero, reloads the deck with that
       running state as nodesets for every node outside the DAC's logic, and reaches each held
       point by a nested DC sweep of supply and temperature. Every reading is checked to be the
       running state. The bench prints ``stepped_ops``.
     - ``trim_stepping`` row of the project's own, 0 at every sample, corner and point, and
       ``tests/test_trim_bench.py``. The run times before and after are in the verification
       notes.
   * - E1
     - Power-down pulls pbias to vdd and nbias to vss, which is the dead state that the start-up
       detector answers, so its kick would sink 6 to 8 uA from pbias against the pull-up.
     - high
     - The detector's inverter is a NOR of running and en_b, so start stays at vss while en is
       low and no device of the branch is overdriven. The edge that releases pbias fires the
       kick.
     - ``powerdown`` and ``wakeup`` benches at every corner, which print the kick current with
       en low (``kick_na``, ``kick_low_na``), read on the extracted bias through
       ``benches/deck_currents.py``; rows ``powerdown_current`` and ``wakeup``.
   * - E2
     - The x9 and x4 loops on the x16 op-amp read 47.9 deg and 23.3 deg at ff_hot by double
       injection.
     - high
     - Each variant keeps the x16 op-amp and adds a compensation block beside it, a series
       res_high_po and MIM branch from out to outb, drawn and extracted: three MIM units and
       Rz l = 26 um for x4 (10.8 pF in all), one unit and the op-amp's own Rz for x9 (5.4 pF).
     - ``phase_margin`` row of ``signoff run signoff/cocgain_x4.toml`` and
       ``signoff/cocgain_x9.toml`` by double injection at every corner, and their ``bandwidth``
       rows at 500 kHz, with every block extracted and the drawn top level's wire loads; the
       blocks' own ``cc`` rows in ``signoff/cocgain_comp_x4.toml`` and
       ``signoff/cocgain_comp_x9.toml``. Figures: 66.7 deg (x4) and 66.4 deg (x9) at ff_hot, their worst corner, and 698 and
       722 kHz at ss_cold. ``make crossed`` outside CI read at least 66.8 and 66.5 deg and 678
       and 701 kHz at nine crossed corners (verification notes).
   * - E3
     - With only pbias off, XM6 can still sink from out, so vout drifts towards vss and the
       input pin draws microamps.
     - high
     - XHOLD in the trim DAC holds outb at vss while en is low. The op-amp keeps its ports.
     - ``powerdown`` bench with vin at vcm + 50 mV and vcm - 50 mV: rows ``powerdown_follow``
       (vout within 1 mV of the input pin) and ``powerdown_input`` (at most 10 nA).
   * - E4
     - Three macros, each with its trim row and Monte Carlo, would take about 45 minutes run one
       after another.
     - medium
     - The configurations run side by side, each in its own build/signoff/NAME
       (``tools/signoff_all.sh``, called by ``make signoff``), which prints each one's wall
       and CPU time. The trim bench finds its running state from an operating point instead
       of a 40 us transient, the Monte Carlo bench takes its gain over one period, and the
       millisecond supply ramp runs with 100 ns steps, with the same samples, corners and
       points.
     - ``make signoff`` in ``.ci/run``, with each configuration's times and the total in the
       verification notes (Run time).
   * - E5
     - A metal 4 stripe or a metal 3 or 4 strap drawn across a MIM shorts a rail to pbias or to
       the compensation node.
     - high
     - The bias block keeps all of its own metal 3 and metal 4 inside the footprint of its
       decoupling MIMs. ``layout/cocgain.tcl`` reads every MIM footprint from the built blocks
       and stops with an error where its metal 3 or metal 4 would come within the kit's capm
       spacing of one. The stripes run beside them, and the LEF covers them as obstructions.
     - LVS of the whole macro against design/cocgain.spice, and the lef check, in ``signoff run
       signoff/cocgain_top.toml``.

Review of the third landed design
---------------------------------

The landed design, every leaf block extracted and the power-down pin in, was driven through mode
changes that its own benches did not make: en low for 5 ns to 600 ns while the macro runs, and
supply dips, at ss_cold, sf_cold, tt and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - An en-low pulse of about 20 to 150 ns at the cold corners lifts pbias only to 0.6 to
       0.7 V while nbias drains, XM6 holds running high and start never rises. vout returns
       within 0.22 mV after 100.3 us (60 ns, ss_cold), against the wake-up row's 10 us.
     - high
     - XMR pulls running to vss whenever en is low, so every rising edge of en fires the kick.
       The fast nbias pull-down XPD is removed, because it drained nbias within 20 ns while
       pbias had barely moved. XM5 holds nbias at vss in power-down instead.
     - Rows ``wakeup_short`` (en low for 20, 60 and 200 ns) and ``wakeup_kick`` (kick current
       with en low at every pulse length) beside ``wakeup``, at every corner on the extracted
       bias. The waveforms of a 60 ns pulse at ss_cold are in the design notes.
   * - R10
     - A dip of vdd to 0.6 vdd for 2 us at ss_cold took 10.5 us for vout to return within
       0.22 mV, and no figure of the datasheet gave it.
     - low
     - The datasheet gives the recovery after three dips (0.6 vdd for 2 us and 200 ns, 0.4 vdd
       for 100 ns), with no row.
     - ``benches/supply_dip.sp``, run by the sign-off at every corner without a row. Its figures
       are in the datasheet.
   * - R11
     - XM3 and XM4 were written as single 40 um devices where the layout has two 20 um fingers,
       so a schematic run of the bias bench read 2% above the extracted one.
     - low
     - Every fingered device of the bias schematic carries its drawn ``nf``.
     - The bias bench on the schematic and extracted, both figures in the design notes.

Shipped files
-------------

The GDS files that ``make layout`` writes were read after the family landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The x9 and x4 GDS lacked rpm over most resistor bodies, which extracted as plain poly.
     - high
     - Every cell is drawn and written in its own Magic process.
     - LVS on the shipped GDS, and ``tests/test_shipped_gds.py``.
