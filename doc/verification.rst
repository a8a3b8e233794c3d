Verification
============

CI runs ``.ci/run``, which installs numpy, scipy, pytest and klayout, prints ``signoff/pending`` and
calls ``make test``: the unit tests, then ``make signoff``. That target builds every layout from
its Magic script (``make layout``), the Verilog-A model with OpenVAF (``make model``) and each
macro's decks (``make benches``), and runs ``signoff run`` on every configuration in
``signoff/``, four at a time, each in its own build/signoff/NAME (``tools/signoff_all.sh``). It
then prints each configuration's wall and CPU time and its verdict, the x16 macro's last. Every block of
the macro (op-amp, array, bias reference and trim DAC) and the comparison network are
simulated from their extracted layouts (capacitance only, with the arrays' bus resistance added
beside them). The wires between the blocks carry the loads of the drawn top level, which
``design/make_wires.py`` takes from its extraction and strap record, and the whole macro is
simulated extracted on its own configuration. Before the sign-off, the unit tests extract the
macro and its blocks (``make extract``).

cocgain has no logic. The trim code and en are static pins, and the inverters that drive the
DAC's switches and the power-down devices are transistors inside the blocks, so no OpenROAD
flow, logic bench or logic fault applies.

What the sign-off run covers
----------------------------

- ``signoff/cocgain.toml`` (kind models): every locked row at tt, ss_cold, ff_hot and
  sf_cold, with the 40-sample Monte Carlo at tt and 16 trim samples at each corner over -40 C
  and 85 C and 1.62 V and 1.98 V, and the goal ``gain_sigma_ratio`` (at least 1.6). Rows of
  the project's own:

  - ``model_a0``, a floor of 70 dB on the open-loop gain that the model bench fits;
  - ``acquisition``, a stretch row with no limit that prints the ADC sampling time;
  - ``distortion``, at most -74 dB of harmonics 2 to 10 at 800 mVpp and 1 kHz;
  - ``powerdown_current`` (at most 1 uA), ``powerdown_input`` (at most 10 nA) and
    ``powerdown_follow`` (vout within 1 mV of the input pin), with en low and vin at
    vcm + 50 mV and vcm - 50 mV;
  - ``wakeup``, at most 10 us from en rising to vout within 0.22 mV, after en was low for 1 us
    and 1 ms, with the macro running before or powered up with en low;
  - ``wakeup_short``, the same after en-low pulses of 20, 60 and 200 ns while the macro runs;
  - ``wakeup_kick``, at most 1 nA through the start-up kick device while en is low, at every
    pulse length of the two wake-up rows;
  - ``trim_stepping``, no operating point of the trim bench needing gmin stepping.

  Four planted faults: ``open_ra_unit`` (one R_A strap left out of the array layout, must fail
  ``function_tt``), ``open_startup`` (the start-up device's drain open in the bias schematic
  and layout, must fail ``startup``), and one patch in two entries, ``opamp_short_load`` and
  ``opamp_short_load_model`` (the op-amp's second-stage load drawn at minimum length, must
  fail ``gain`` and ``model_a0``).
- ``signoff/cocgain_x4.toml`` and ``signoff/cocgain_x9.toml`` (kind models): the same for the
  x4 and x9 macros, with their own locked limits, which hold every locked row of x16 but the
  comparison with a series network, and the same rows of the project's own
  (``signoff/family/macro.toml``, which the three configurations include). Every block is
  extracted: the bias, op-amp and DAC of x16, the macro's own array and its compensation block.
  One planted fault, ``open_ra_unit_x9`` (one R_A strap left out of the x9 array's layout),
  must fail the x9 ``gain`` row.
- ``signoff/cocgain_opamp.toml`` (kind analog): DRC, LVS and extraction of the op-amp core, and
  its open-loop gain at 10 Hz with the gain network and ADC load on its output (at least
  74 dB, the project's own row).
- ``signoff/cocgain_rnet.toml`` (kind analog): DRC, LVS and extraction of the array, its DC
  ratio R_B / R_A (16.31 to 16.46, the project's own row), and the planted fault
  ``array_strap`` (one vin strap on the R_B string, must fail LVS).
- ``signoff/cocgain_bias.toml`` (kind analog): DRC, LVS and extraction of the bias reference,
  and the current of a pbias unit drawn as the op-amp draws its fingers, into the real pbias
  loads after a supply ramp (2.5 to 10 uA).
- ``signoff/cocgain_trimdac.toml`` (kind analog): DRC, LVS and extraction of the trim DAC, and
  its smallest code step over its mean step in 16 mismatch samples at tt (at least 0.5).
- ``signoff/cocgain_rnet_series16.toml`` (kind analog): DRC, LVS and extraction of the
  comparison network, and its DC ratio (16.04 to 16.38).
- ``signoff/cocgain_top.toml`` (kind analog): DRC, LVS against ``design/cocgain.spice`` and the
  four block netlists, the lef check of ``build/lef/cocgain.lef``, extraction of the whole
  macro, and its gain at 1 kHz from power-up, fully extracted (15.84 to 16.16 V/V, the
  project's own row ``function_top``).
- ``signoff/cocgain_x4_top.toml`` and ``signoff/cocgain_x9_top.toml`` (kind analog): the same
  for the drawn x4 and x9 macros, against 3.96 to 4.04 and 8.91 to 9.09 V/V.
- ``signoff/cocgain_rnet_x4.toml`` and ``signoff/cocgain_rnet_x9.toml`` (kind analog): DRC, LVS
  and extraction of the x4 and x9 arrays, and their DC ratio (4.02 to 4.07 and 9.11 to 9.21,
  derived as the x16 band is).
- ``signoff/cocgain_comp_x4.toml`` and ``signoff/cocgain_comp_x9.toml`` (kind analog): DRC, LVS
  and extraction of the compensation blocks, and their capacitance from out to outb at 100 kHz
  (6.95 to 9.40 pF and 2.32 to 3.14 pF, 15% either side of the extracted tt value).

Every configuration of kind analog judges the GDS that ``make layout`` ships:
build/layout/CELL.gds for a block and build/gds/MACRO.gds for a macro. The macro-level
configurations of kind models extract their blocks from the .mag files, which the same Magic
process writes together with the block's GDS.

The startup, powerdown and wakeup benches read device currents (the kick, the reference's leg)
on the extracted bias, so they run as command benches through ``benches/deck_currents.py``,
which finds each schematic device among the extracted ones by its terminal nets.

The unit tests cover the trim procedure (synthetic curves of both polarities, ties and
unequal residuals in both orders, missing, non-finite and out-of-rail readings, and a garbled
reading at each read in turn), the two bench post scripts, the generated netlists, the offset
read-out (a 1.000 mV source in series with inp in a copy of the macro), the loop bench's
double injection on a linear loop with a known gain and a loaded input, and the acquisition
bench's measurement on a source of known resistance, a late disturbance, a moving source and a
switch that never closes. Newer tests run the distortion read-out on amplifiers with known
second and third harmonics, the DAC bench's step read-out on DACs of known weights (one with a
flat step), the device-current runner on a device split into two fingers with one of them
reversed, the trim bench's nodesets, run indicator and count of stepped operating points, and
the sigma record on sample folders with known spreads. ``tests/test_verilog_view.py`` reads
the Verilog view with Icarus Verilog and Yosys, with and without ``USE_POWER_PINS``, and fails
on any warning or a missing tool. It compares the view's ports with the LEF's and the netlist's
in order, and its readers reject a LEF with two pins swapped, with a pin missing or cut short,
and a Verilog file with a port missing or its supply pins unguarded, for each of the three
macros. ``tests/test_wires.py`` holds each macro's wired netlist equal to what the generator
writes from this build, its vin path within 9 Ohm and the added capacitance on its inn within
50 fF, and runs the generator's readers on straps and extractions of known values and on
garbled lines. ``tests/test_generated.py`` holds each opened copy of a macro equal to the macro
but for the loop bench's break. ``tests/test_variant.py`` runs the deck writer on a deck of the
family (its includes, cells, gain and x16-only lines) and on decks that cannot serve a macro,
and ``tests/test_family.py`` holds each macro's configuration and netlists to its own array and
compensation block. ``tests/test_shipped_gds.py`` reads the GDS of every configuration of kind
analog and fails on poly resistor body (66/13) outside rpm (86/20), because every resistor of
the design is a res_high_po, and on a cell name that stands for two different contents across
those files. It also runs both checks on small layouts with and without rpm.
``tests/test_model_bench.py`` runs the
model bench's fits on synthetic responses with known parameters (both signs, poor starts first
and last, too few points), its nodal supply equation against an independent solve, the offset
fit with its temperatures in either order, and the compiled model itself in ngspice against its
own equations: the gain at 1 kHz, the offset at four codes and two temperatures, the supply
ripple, the supply current, and vout following vin with en low.

Figures of the project's own rows
---------------------------------

From the ``make signoff`` run of this tree (all blocks extracted, the top level's wire loads):

=============  ==========  ==========  ==========  ==========  ==========  ==============
Corner         Distortion  en low      en low      Wake-up     Short       Kick, en low
               dB          supply nA   input nA    us (worst)  pulse us    pA (worst)
=============  ==========  ==========  ==========  ==========  ==========  ==============
tt             -92.9       0.18        2.7         5.50        2.65-5.35   0.02
ss_cold        -93.9       0.14        2.2         6.73        2.27-5.56   0.00004
ff_hot         -81.8       0.45        3.5         4.29        2.61-4.23   0.73
sf_cold        -96.0       0.15        2.1         5.35        2.21-3.97   0.0004
=============  ==========  ==========  ==========  ==========  ==========  ==============

The wake-up figure is the worst of en low for 1 us and 1 ms and of the macro running before or
powered up with en low. The short-pulse figures span en low for 20, 60 and 200 ns, and the
200 ns pulse is the slowest at every corner, because pbias has then risen far enough that the
core restarts from the kick. The kick current with en low is the largest of the wakeup bench's
five pulse lengths, read from 5 ns after en falls (or from t = 0 when the supply comes up with
en low) to en rising.

Gain with the drawn wiring
--------------------------

The same tree was run twice with the gain and function benches, once with the estimated wire
loads that stood before the top level was drawn and once with those of the drawn top level
(``signoff sim`` of each bench at each corner, every block extracted). The whole macro
extracted on its own (``function_top`` of ``signoff run signoff/cocgain_top.toml``) is in the
last column. Its extraction has no wire resistance, so it leaves out the 1.2 Ohm before R_A
and the 10.9 Ohm after R_B that the wired netlist carries.

========  =========  =========  ======  ==========  ==============
Corner    Estimated  Drawn      Change  Computed    Whole macro
          V/V        V/V        %       change %    extracted V/V
========  =========  =========  ======  ==========  ==============
tt        16.0201    16.0315    0.071   0.072       16.0332
ss_cold   16.0494    16.0598    0.065   0.065       16.0613
ff_hot    15.9672    15.9800    0.080   0.081       15.9819
sf_cold   15.9511    15.9648    0.086   0.086       15.9668
========  =========  =========  ======  ==========  ==============

The figures are the function bench's, from power-up. The computed change is 3.42 Ohm less in
series with R_A and 2.31 Ohm more after R_B, each over its side of the network: R_A of the
corner (4877, 5373, 4312 and 4039 Ohm from the array's own bench) with the pad and wires, and
R_B (66.3 to 88.1 kOhm). The measured change agrees with it within 0.0005% at every corner, so
the wiring capacitance moves the gain at 1 kHz by less than that.

Model
-----

The model bench (``benches/model.py``) is a command bench that lists the four blocks. At each
corner it runs, through the corner's header and netlist:

- the array alone at 0.7 V, for R_A and R_B, to which the top level's bus and wire resistors are
  added as they stand in ``design/cocgain.spice``;
- the op-amp open above 1 Hz under the macro's own load (the top level's body, with a choke in
  place of the inn wire), for a0 and fp from a one-pole fit from 10 Hz to 100 kHz, and the
  output resistance at 100 kHz;
- the macro at zero input at every code, at the corner's temperature and at a second one, for
  vos0, the five bit weights and their drifts, and the supply current;
- the same macro's supply ripple at code 16 from 100 Hz to 10 MHz, referred to the model's
  output source through the model's nodal equations, for kin, aps, fzps and fps;
- the gain bench's own deck, once on the transistors and once on the model.

It prints ``gain_error_pct`` and every fitted parameter, and writes them to
``parameters.json``, with ``offset_codes.csv`` and ``supply_rejection.csv`` (transistors beside
the model). Any failed simulation or fit makes it exit with an error. ``make records`` runs it
at tt and then the model's long records, which CI does not run and which are marked as model
figures wherever they are used.

Sigma ratio over 300 samples
----------------------------

The locked sigma rows take 40 fixed-seed samples, and that estimate of the ratio scatters by
some 16% with the seeds (review finding 8). ``make sigma`` runs the Monte Carlo bench on 300
fixed-seed samples at tt and 1.62 V, outside CI, and ``benches/sigma_ratio.py`` takes both
sigmas, their ratio, and its 95% interval by a paired bootstrap of 4000 resamples with a fixed
seed (both amplifiers of a sample share its op-amp draw). One run of this tree, all blocks
extracted, 14 min 54 s of wall time on 8 cores (113 min of CPU):

===================================  ==========
Figure                               300 samples
===================================  ==========
Gain sigma, equal-area network       0.01103 V/V
Gain sigma, 16-series network        0.02256 V/V
Sigma ratio                          2.045
95% interval of the ratio            1.83 to 2.29
Ratio of each block of 40 samples    1.59 to 2.43
===================================  ==========

Samples 1 to 40 are those of the sign-off run (the same sigmas, 0.01124 and 0.02512 V/V, ratio
2.24). Of the seven blocks of 40 consecutive samples, one reads 1.59, below the goal's 1.6, so
the goal can be missed by the statistics of 40 samples alone. The 300-sample ratio agrees with
the 2.125 that equal-area partitioning predicts for the same area.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench outside CI at the crossings that the
specification's ranges allow: startup, powerdown and wakeup for the bias and the power-down
mode, loop and bandwidth for the op-amp, psrr for the trim DAC, and gain for the network. It
uses ``crossed/cocgain_crossed.toml``, which includes the macro's configuration and adds the
nine corners, and keeps one log per bench and corner in ``build/crossed``. A missed row is
recorded there, and a run that gives no value fails the target.

The figures below come from one ``make crossed JOBS=8`` run (17 min 55 s of wall time,
137 min of CPU) on this tree, with every block extracted and the drawn top level's wire loads.
The gain row runs at 1.62 V at every corner, the tt crossings included.

=================  ======  =====  ====  =======  ======  ======  ======  ======  =====  =====
Corner             settle  PM     BW    psrr     psrr    gain    wake    short   en     vdd
                   us      deg    kHz   10k dB   1M dB   V/V     us      us      low    ref V
                                                                                 nA
=================  ======  =====  ====  =======  ======  ======  ======  ======  =====  =====
ss, 85 C, high     5.99    70.7   1004  58.3     18.0    16.079  7.49    6.97    0.27   1.024
ff, -40 C, low     3.87    68.2   1581  57.5     17.9    15.966  4.77    4.50    0.14   1.191
ff, -40 C, high    4.35    74.1   849   61.2     18.7    16.062  5.71    5.32    0.14   1.177
ff, 85 C, low      4.33    64.3   1718  58.1     17.1    15.979  5.53    5.33    0.40   1.025
fs, -40 C          4.82    71.5   1141  51.1     19.4    16.020  5.86    5.55    0.14   1.154
fs, 85 C           5.25    68.4   1250  55.7     17.6    16.004  6.60    6.35    0.25   0.983
sf, 85 C           4.95    69.0   1366  56.8     18.5    15.989  6.15    5.62    0.50   1.076
tt, high R low C   4.41    68.2   1237  65.4     16.3    16.070  5.65    5.51    0.18   1.094
tt, low R high C   4.15    70.8   1267  62.9     19.9    15.976  5.31    5.15    0.18   1.112
=================  ======  =====  ====  =======  ======  ======  ======  ======  =====  =====

Every corner is at 1.62 V except the two tt rows (1.8 V, 27 C). "high" and "low" name the R
and C corner, and fs uses typical R and C. The settling figure is the 1 us ramp's, and the
1 ms ramp reads 0 at every corner. The wake-up figure is the worst of its four cases, "short"
the worst of en low for 20, 60 and 200 ns, and "en low" is the supply current with en low. The
input pin draws 2.2 to 3.6 nA with en low, vout stays within 0.036 mV of it, and the kick
current with en low is at most 0.0011 nA (sf, 85 C). No binding row and no row of the project's
own is missed at a crossed corner. The 1 MHz stretch row is missed at all nine.

For x9 and x4 the benches that their own blocks bear on, loop and bandwidth for the compensation
and gain for the array, ran at the same nine corners (``make crossed MACRO=cocgain_x9
CROSSED_BENCHES="loop bandwidth gain"``, and the same for x4), every block extracted with each
macro's drawn wire loads:

=================  =====  ====  =====  =====  ====  =====
Corner             x9                  x4
-----------------  ------------------  ------------------
\                  PM     BW    gain   PM     BW    gain
                   deg    kHz   V/V    deg    kHz   V/V
=================  =====  ====  =====  =====  ====  =====
ss, 85 C, high     72.1   831   9.034  73.0   801   4.009
ff, -40 C, low     70.1   1311  8.987  70.7   1272  3.995
ff, -40 C, high    75.3   701   9.027  76.2   678   4.007
ff, 85 C, low      66.5   1441  8.993  66.8   1398  3.997
fs, -40 C          72.9   941   9.009  73.6   912   4.002
fs, 85 C           70.0   1036  9.003  70.4   1004  4.000
sf, 85 C           70.6   1133  8.997  71.3   1093  3.998
tt, high R low C   70.0   1027  9.030  70.6   996   4.008
tt, low R high C   72.3   1046  8.991  73.0   1011  3.996
=================  =====  ====  =====  =====  ====  =====

Every row is met at every crossing. The lowest margin is at ff, 85 C and 1.62 V, as at ff_hot,
and the lowest bandwidth at ff, -40 C with high R and C.

Run time
--------

Both runs below are ``make signoff`` in a fresh clone on this 8-core machine, with nothing
else of weight running, timed by ``/usr/bin/time``. The first is the tree before the power-down
pin (the second landed design), the second is this tree.

==========================  ================  ================
Figure                      Before            After
==========================  ================  ================
Wall time                   15 min 47 s       15 min 8 s
CPU time                    109 min           102 min
Macro's spec rows (wall)    848 s             744 s
Macro's faults (wall)       80 s              128 s
Trim bench, 256 runs (CPU)  5599 s            3817 s
Trim bench, mean per run    21.9 s            14.9 s
Gmin-stepping starts        4373              0
==========================  ================  ================

The per-run figures are summed from the run folders of each sign-off, with every core busy.
The gain is in that busy case. One trim run alone on an otherwise idle machine (ss_cold, -40 C,
1.62 V, sample 1, twice each) takes 5.0 s of wall time before and 8.0 s after, because the
after netlist holds the extracted bias and DAC (595 device and capacitor lines against 282),
and more than half of the after run is its two loads of that deck. Under the sign-off's load
the runs that stepped slowed by 4.4 times against 1.9 times for the new ones. Two things take
back part of the gain over the whole run: every macro bench is slower with the extracted
blocks (the Monte Carlo bench from 12.1 s to 22.5 s a run), and the new rows add 24 runs
(wakeup, powerdown, distortion). The open start-up fault now rebuilds the layouts, which adds
about 50 s to the faults.

A fresh clone of this tree with an empty HOME and the shared folder beside it passed
``.ci/run`` in 14 min 39 s of wall time on 8 cores (99 min of CPU): 884 unit tests, the five
layouts, the model build, then the six sign-off runs, all ending SIGNOFF PASS, with the
macro's last. Its spec rows took 722 s and its four faults 112 s, and the drawn blocks' own runs
under 20 s each. Every figure of the macro's run equals that of the ``make signoff`` run above.
The target is 30 minutes.

With the drawn top level, a fresh clone of this tree with an empty HOME and the shared folder
beside it passed ``.ci/run`` in 38 min 9 s of wall time on 8 cores (248 min of CPU): 926 unit
tests, the layouts with the whole macro, the five extractions of the wire check, the model
build, then the seven sign-off runs, all ending SIGNOFF PASS, with the macro's last. The
macro's spec rows took 1731 s and its four faults 386 s. An earlier run of the same design
took 42 min 46 s. Every figure of the macro's run equals that of a ``make signoff`` run of the
same tree. The run is over the 30-minute target, and most of the rise is not this change: one
trim run alone on the idle machine of this session took 13.7 to 17.4 s, with the bias of this
tree or of the one before it, against the 8.0 s recorded above, and the trim row's 256 runs
took about 18 minutes of the earlier run. The change adds 12 wake-up runs (the short pulses), the whole
macro's configuration and the extractions before the unit tests.

Run time of the family
^^^^^^^^^^^^^^^^^^^^^^

The three macros' configurations and the two new top levels were run side by side by
``tools/signoff_all.sh 5`` on this 8-core machine, after the block configurations had passed on
their own. Each macro ran its benches on every core, so the load average stood near 30 and
every run was slower than alone:

========================  ==========  ==========  ================================
Configuration             Wall (s)    CPU (s)     Verdict
========================  ==========  ==========  ================================
cocgain                   3147        9158        SIGNOFF PASS, its four faults too
cocgain_x9                2985        7892        SIGNOFF PASS, its fault too
cocgain_x4                2865        7405        SIGNOFF PASS
cocgain_x9_top            76          107         SIGNOFF PASS
cocgain_x4_top            74          108         SIGNOFF PASS
========================  ==========  ==========  ================================

A fresh clone of this tree (commit 1e9e1ad) with an empty HOME and the shared folder beside it
passed ``.ci/run`` in 68 min 19 s of wall time on 8 cores (``nproc`` 8, 525 min of CPU, user
plus system): 988 unit tests, the layouts with the three macros, the eleven extractions of the
wire check, the model build, then the fifteen sign-off runs four at a time, all ending SIGNOFF
PASS, with x16's printed last. The three top levels judged the GDS that ``make layout`` wrote.
The tree differs from that of the run before it (commit 596aa28, 59 min 35 s and 453 min of
CPU) in two documents only, so both ran the same benches. The times that
``tools/signoff_all.sh`` printed:

========================  ==========  ==========
Configuration             Wall (s)    CPU (s)
========================  ==========  ==========
cocgain                   4013        11369
cocgain_x9                3814        9907
cocgain_x4                3695        9395
cocgain_top               162         167
cocgain_x4_top            162         170
cocgain_x9_top            157         164
cocgain_rnet              91          37
cocgain_trimdac           62          50
cocgain_rnet_x9           50          22
cocgain_opamp             39          31
cocgain_rnet_series16     39          18
cocgain_rnet_x4           38          19
cocgain_comp_x9           25          11
cocgain_comp_x4           15          12
cocgain_bias              9           17
========================  ==========  ==========

The small configurations ran beside the three macros and were done within their first minutes,
so the three macros set the total. The trim row takes 58 to 60% of each macro's bench time, the
supply rejection bench about 10% and the Monte Carlo bench 17% for x16 (two amplifiers a sample)
and 6% for x4. The 511 CPU minutes of the three macros in CI need 64 minutes on 8 cores at best,
and the 525 CPU minutes of the whole run would need 263 minutes on a 2-core machine, over CI's
120-minute cap (no run on 2 cores was made). The family's CI is over the 30-minute aim, and the
aim stands in ``signoff/pending``. The bench changes of the design notes (CI time) cut a trim
run from 11.0 s to 7.8 to 8.8 s alone and the Monte Carlo transient to 40%, with the same
figures.

Not covered yet
---------------

The 1 MHz supply rejection stretch row of x16 and the noise stretch row of x4 are missed and
stand in ``signoff/pending`` with their best figures, beside the CI time. The whole macro's row in
``signoff/cocgain_top.toml`` simulates a capacitance-only extraction. Magic's resistance
extraction of the whole macro gives about 56,000 resistors, and one tt run of the function bench
on it had not finished after several minutes, so it was stopped. The straps' resistance is
carried in the wired netlist instead, from the drawn geometry. The supply-dip recovery has no
row, and is recorded by ``make dip`` outside CI.
