Verification
============

CI runs ``.ci/run``, which installs numpy, scipy and pytest, prints ``signoff/pending`` and
calls ``make test``: the unit tests, then ``make signoff``. That target builds both layouts
from their Magic scripts (``make layout``) and the Verilog-A model with OpenVAF (``make
model``), and runs ``signoff run`` on every configuration in ``signoff/``. The op-amp core and the gain network are simulated from their extracted layouts
(capacitance only, with the array's bus resistance added in the top level). The bias
reference, the trim DAC and the top-level wiring are schematics with estimated wire loads.

cocgain has no logic. The trim code is a static pin, and the inverters that drive the DAC's
switches are transistors inside the DAC block, so no OpenROAD flow, logic bench or logic fault
applies.

What the sign-off run covers
----------------------------

- ``signoff/cocgain.toml`` (kind models): every locked row at tt, ss_cold, ff_hot and
  sf_cold, with the 40-sample Monte Carlo at tt and 16 trim samples at each corner over -40 C
  and 85 C and 1.62 V and 1.98 V, and the goal ``gain_sigma_ratio`` (at least 1.6). Two rows
  of the project's own: ``model_a0``, a floor of 70 dB on the open-loop gain that the model
  bench fits, and ``acquisition``, a stretch row with no limit that prints the ADC sampling
  time. Four planted faults: ``open_ra_unit`` (one R_A strap left out of the array layout,
  must fail ``function_tt``), ``open_startup`` (the start-up device's drain open, must fail
  ``startup``), and one patch in two entries, ``opamp_short_load`` and
  ``opamp_short_load_model`` (the op-amp's second-stage load drawn at minimum length, must
  fail ``gain`` and ``model_a0``).
- ``signoff/cocgain_opamp.toml`` (kind analog): DRC, LVS and extraction of the op-amp core, and
  its open-loop gain at 10 Hz with the gain network and ADC load on its output (at least
  74 dB, the project's own row).
- ``signoff/cocgain_rnet.toml`` (kind analog): DRC, LVS and extraction of the array, its DC
  ratio R_B / R_A (16.31 to 16.46, the project's own row), and the planted fault
  ``array_strap`` (one vin strap on the R_B string, must fail LVS).

The unit tests cover the trim procedure (synthetic curves of both polarities, ties and
unequal residuals in both orders, missing, non-finite and out-of-rail readings, and a garbled
reading at each read in turn), the two bench post scripts, the generated netlists, the offset
read-out (a 1.000 mV source in series with inp in a copy of the macro), the loop bench's
double injection on a linear loop with a known gain and a loaded input, and the acquisition
bench's measurement on a source of known resistance, a late disturbance, a moving source and a
switch that never closes. ``tests/test_model_bench.py`` runs the model bench's fits on
synthetic responses with known parameters (both signs, poor starts first and last, too few
points), its nodal supply equation against an independent solve, the offset fit with its
temperatures in either order, and the compiled model itself in ngspice against its own
equations: the gain at 1 kHz, the offset at four codes and two temperatures, the supply ripple
and the supply current.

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

Crossed corners
---------------

``make crossed`` runs each block's shortest bench outside CI at the crossings that the
specification's ranges allow: startup for the bias (both ramps), loop and bandwidth for the
op-amp, psrr for the trim DAC, and gain for the network. It uses
``crossed/cocgain_crossed.toml``, which includes the macro's configuration and adds the nine
corners, and keeps one log per bench and corner in ``build/crossed``. A missed row is recorded
there, and a run that gives no value fails the target.

The figures below come from one ``make crossed`` run (JOBS=2, 384 s of wall time on 8 cores)
on the design of this change, with the op-amp and array extracted. The gain row runs at
1.62 V at every corner, the tt crossings included.

=================  ========  =====  =======  =========  ========  ========  ======
Corner             settle    PM     BW       psrr 10k   psrr 1M   gain      vdd_ref
                   us        deg    kHz      dB         dB        V/V       V (1 ms)
=================  ========  =====  =======  =========  ========  ========  ======
ss, 85 C, high     5.77      70.7   1023     58.5       18.6      16.070    1.025
ff, -40 C, low     3.85      68.0   1633     57.6       18.6      15.954    1.192
ff, -40 C, high    4.16      74.0   878      61.3       19.3      16.052    1.178
ff, 85 C, low      4.18      64.2   1756     58.1       17.9      15.967    1.026
fs, -40 C          4.74      71.3   1182     51.2       19.7      16.009    1.155
fs, 85 C           5.13      68.3   1278     55.8       18.2      15.993    0.984
sf, 85 C           4.74      69.0   1390     57.0       19.2      15.977    1.077
tt, high R low C   4.11      68.2   1269     65.5       17.1      16.061    1.095
tt, low R high C   4.00      70.7   1296     63.0       20.6      15.963    1.113
=================  ========  =====  =======  =========  ========  ========  ======

Every corner is at 1.62 V except the two tt rows (1.8 V, 27 C). "high" and "low" name the R
and C corner, and fs uses typical R and C. The settling figure is the 1 us ramp's; the 1 ms
ramp reads 0 at every corner, and its output settles 190 to 390 us before vdd reaches 1.62 V.
No binding row is missed at a crossed corner. The 1 MHz stretch row is missed at eight of the
nine, as at the locked corners. An earlier pass with the op-amp on its schematic met it at all
nine (20.3 to 23.8 dB).

Run time
--------

A fresh clone with an empty HOME and the shared folder beside it passed ``.ci/run`` in
9 min 30 s of wall time on 8 cores (58 min of CPU): 836 unit tests, both layouts, the model
build, then the three sign-off runs, all ending SIGNOFF PASS. The macro's run takes most of it,
about 9 minutes, of which the spec rows are 425 s and the four faults 114 s. The drawn blocks'
own runs take under 20 s each. The target is 30 minutes.

Not covered yet
---------------

The 1 MHz supply rejection stretch row is missed and stands in ``signoff/pending`` with its best
figure. The bias reference and the trim DAC are not drawn, and the top level has no layout, so
the wires between blocks are estimates.
