cocgain family datasheet
========================

cocgain is a x16 inverting amplifier for SKY130, delivered as a hard macro. It sits between a
microcontroller's analog input pin and the sampling capacitor of the on-chip SAR ADC, and takes
a small signal around a 0.7 V reference up to the ADC's range. Its gain of -16 V/V is held to
1% from the input pin without a gain trim, because it is set by an equal-area ratio of
res_high_po units and a loop gain near 77 dB. A 5-bit code, found once in production test,
removes the input offset. The enable pin en switches the macro off between conversions.

cocgain_x9 (-9 V/V) and cocgain_x4 (-4 V/V) are the same macro with three and two units a side
in their arrays, and a compensation block beside the op-amp that holds their phase margin with
the larger feedback factor. The three macros have the same pins, outline, supply, trim and
power-down, and one of them can replace another on a chip without a change to its wiring.

=============  ====  ==============================  ====================================
Macro          Gain  Array (R_A, R_B)                Compensation
=============  ====  ==============================  ====================================
cocgain        16    4 units in parallel, 4 series   op-amp's own Cc, 2.7 pF
cocgain_x9     9     3 in parallel, 3 in series      2.7 pF more, beside the op-amp
cocgain_x4     4     2 in parallel, 2 in series      8.1 pF more, beside the op-amp
=============  ====  ==============================  ====================================

Each network includes a short segment that makes up for the 100 Ohm of pad and package in front
of the macro, so the gain is set from the pin, not from the macro's vin. A source with a
different resistance changes the gain (see Gain against source resistance).

Pins
----

===============  =========  ==============================================================
Pin              Direction  Description
===============  =========  ==============================================================
vin              input      signal input, from the pin through the pad and package
vcm              input      0.7 V reference, from a source of up to 1 kOhm
vout             output     to the ADC's 4 pF sampling capacitor through 500 Ohm
trim4 .. trim0   input      static offset code, CMOS levels on vdd, trim4 the MSB
en               input      enable, active high, CMOS level on vdd; low switches the macro off
vdd              supply     1.62 V to 1.98 V
vss              supply     ground
===============  =========  ==============================================================

Operating conditions
--------------------

=========================  ===================  ==========================================
Condition                  Range                Note
=========================  ===================  ==========================================
Supply vdd                 1.62 V to 1.98 V
Temperature                -40 C to 85 C
Source resistance at vin   100 Ohm              pad and package; see the gain curve below
vcm                        0.7 V, up to 1 kOhm
Load                       500 Ohm and 4 pF     the ADC's sampling switch and capacitor
Trim code                  0 to 31              16 untrimmed, held static after trim
en                         0 or vdd             static; see Power-down for its edges
=========================  ===================  ==========================================

Performance
-----------

The transistor figures come from one sign-off run of this tree (``tools/signoff_all.sh`` on the
three macros' configurations and their two top levels, after ``make signoff`` had passed on
every block's configuration), each ending SIGNOFF PASS. In that run every block of each macro
(the op-amp, the array, the bias reference, the trim DAC and, for x4 and x9, the compensation
block) and the comparison network are simulated from their extracted layouts, with the arrays'
bus resistance from the drawn geometry, so the view column says "extracted". The wires between
the blocks carry the loads of each macro's drawn top level (capacitance from its extraction,
resistance from its straps), and each whole macro is also simulated in one piece, extracted
from the GDS that ships (``signoff run signoff/cocgain_top.toml``, ``cocgain_x9_top.toml``
and ``cocgain_x4_top.toml``).
Each cell gives the range over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot
(1.98 V, 85 C) and sf_cold (sf, 1.62 V, -40 C), or the worst of them where the limit is one-sided.
G is the macro's gain. The plots are drawn by ``doc/plot_datasheet.py`` (``make datasheet``)
from the x16 run's outputs, the family plot from all three, and from ``make records``, and each
says whether it shows the model.

==========================================  ===============  ===============  ===============  ===============  =========
Figure                                      Limit            cocgain (x16)    cocgain_x9       cocgain_x4       View
==========================================  ===============  ===============  ===============  ===============  =========
Gain at 1 kHz, 1.62 V (V/V)                 G +- 1%          15.965, 16.060   8.987, 9.026     3.995, 4.007     extracted
Gain from power-up (V/V)                    G +- 1%          15.965, 16.060   8.987, 9.026     3.995, 4.007     extracted
Gain, whole macro extracted (V/V)           G +- 1%          15.967, 16.061   8.985, 9.025     3.995, 4.006     extracted
Gain, 40 mismatch samples, tt (V/V)         G +- 1%          16.014, 16.056   9.001, 9.028     3.999, 4.009     extracted
Gain sigma, equal-area network (V/V)        none             0.0113           0.0065           0.0030           extracted
Gain sigma, 16-series network (V/V)         none             0.0251                                             extracted
Sigma ratio, series / equal-area            at least 1.6     2.23                                               extracted
Offset sigma before trim (mV)               none             0.237            0.237            0.238            extracted
Offset after trim (mV)                      at most 2        0.336            0.336            0.336            extracted
Supply rejection, 10 kHz (dB)               at least 40      49.8             54.4             60.4             extracted
Supply rejection, 1 MHz (dB)                stretch, 20      15.6 (missed)    21.0             27.5             extracted
Supply current, tt (uA)                     at most 400      104.6            104.6            104.6            extracted
Supply current, en low (nA)                 at most 1000     0.45             0.45             0.45             extracted
Input pin current, en low (nA)              at most 10       3.5              3.5              3.5              extracted
Wake-up to 0.22 mV (us)                     at most 10       6.73             6.65             6.27             extracted
Wake-up after a short en pulse (us)         at most 10       5.56             5.41             5.05             extracted
Recovery after a supply dip (us)            none             11.3                                               extracted
Closed-loop bandwidth (kHz)                 at least 500     873              722              698              extracted
Loop phase margin (deg)                     at least 55      64.3             66.4             66.7             extracted
Distortion, 800 mVpp at 1 kHz (dB)          at most -74      -81.8            -87.0            -88.1            extracted
Start-up settling to 5 mV, 1 us ramp (us)   at most 20       5.29             5.21             5.01             extracted
Input noise, 10 kHz (nV/rtHz)               stretch, 30      25.5             27.2             31.5 (missed)    extracted
ADC acquisition to 0.22 mV (ns)             none             1085             1428             1464             extracted
Op-amp open-loop gain (dB)                  at least 74      75.7                                               extracted
Array ratio R_B / R_A                       own band         16.402, 16.403   9.167, 9.168     4.049, 4.049     extracted
Added compensation (pF)                     own band                          2.43, 3.04       7.28, 9.13       extracted
Model gain against transistors (%)          at most 0.2      0.011            0.011            0.020            model
Model's fitted open-loop gain (dB)          at least 70      75.6             74.1             72.2             model
Area (um2)                                  60,000           57603            57603            57603            drawn
Minimum ADC sampling time, 12 bits (us)                      1.1              1.45             1.5
==========================================  ===============  ===============  ===============  ===============  =========

Notes on the table:

- The offset after trim is the worst of 16 mismatch samples at each corner, with the code found
  at 27 C and 1.8 V and then held at -40 C and 85 C and at 1.62 V and 1.98 V. The worst case is
  ss_cold at 85 C and 1.98 V.
- Supply rejection is output-referred, 100 mV of ripple, the worst of codes 0, 16 and 31. The
  1 MHz stretch figure is missed by x16 at every corner and met by x9 and x4, whose larger
  compensation keeps more loop gain against the ripple at 1 MHz.
- The x4 noise misses its 30 nV/rtHz stretch figure at ff_hot and tt (31.0 nV/rtHz). The op-amp
  that the three macros share gives 26.6 nV/rtHz of it at ff_hot through x4's noise gain of
  1.25, and the two-unit R_A (9.75 kOhm) 14.6 nV/rtHz.
- The minimum ADC sampling time is the acquisition time rounded up (see ADC sampling time).
- Distortion is the sum of harmonics 2 to 10 against the fundamental, with the output swinging
  800 mVpp around 0.7 V into the ADC load. The second harmonic dominates at ff_hot
  (-82.7 dBc).
- On the 1 ms supply ramp the output settles before vdd reaches 1.62 V at every corner.
- The whole macro's gain is from its own configuration, extracted in one piece with the wiring
  capacitance between its blocks but without wire resistance. The other gain rows carry the
  drawn straps' resistance, which lowers the gain by about 0.002 V/V.
- The short-pulse wake-up is the worst of en low for 20, 60 and 200 ns. The supply-dip recovery
  is the worst of three dips and is recorded outside CI (see Power-down and supply dips).
- The noise is estimated from ``.noise`` at the input pin.
- The op-amp's open-loop gain is from its own configuration (``signoff run
  signoff/cocgain_opamp.toml``), under the x16 network. The array ratios are from each array's
  configuration (``signoff/cocgain_rnet.toml``, ``cocgain_rnet_x9.toml``,
  ``cocgain_rnet_x4.toml``) and the added compensation, the capacitance from out to outb at
  100 kHz, from ``signoff/cocgain_comp_x9.toml`` and ``cocgain_comp_x4.toml``. The model
  bench's fitted open-loop gain falls with the gain because the lower R_B loads the output
  more.
- The supply-dip recovery is recorded for x16 only, outside CI (``make dip``).
- The model row compares the Verilog-A model with the transistors in the gain bench's fixture
  at each corner's own supply (see Model).
- The sigma figures are from the 40 samples of the sign-off. Over 300 fixed-seed samples
  (``make sigma``, outside CI) the sigmas are 0.0110 and 0.0226 V/V and their ratio is 2.05,
  with a 95% interval of 1.83 to 2.29.
- signoff's table describes the 16-series network's sigma row as "schematic", in the wording of
  the locked limits. The network is drawn, and the run simulates its extracted layout.

.. image:: cocgain_family.png

The plots below are of cocgain (x16).

.. image:: cocgain_closed_loop.png

.. image:: cocgain_loop_gain.png

.. image:: cocgain_psrr.png

.. image:: cocgain_noise.png

.. image:: cocgain_distortion.png

.. image:: cocgain_startup.png

.. image:: cocgain_gain_histogram.png

Power-down and supply dips
--------------------------

With en low, the bias reference holds pbias at vdd and its core's gate at vss, so the op-amp's
tail, its second stage and the DAC's replica carry no current, and the DAC holds the output
device's gate at vss. The output stage is then off on both sides, and vout follows vin through
the network (about 83 kOhm): within 0.031 mV of the input pin with vin at vcm + 50 mV and
vcm - 50 mV at every corner. The input pin draws 2.1 nA to 3.5 nA, and the supply 0.14 nA to
0.45 nA (ff_hot). The ADC must not sample while en is low, because vout then shows vin, not the
amplified signal.

Every time en goes low, the start-up detector is reset, so the rising edge of en kicks the
reference on the same way as at power-up, however short the low interval was. While en is low
the kick is held off, and its device carries at most 0.73 pA (ff_hot), which is leakage. vout
swings up to about 1.6 V for a few tenths of a microsecond while the output stage comes up before
the loop, and then settles within 0.22 mV (half an LSB at 12 bits over 1.8 V) in 4.3 us to
6.7 us after en was low for 1 us or 1 ms or after a power-up with en low, the slowest at
ss_cold. After a pulse of 20 ns to 200 ns it settles in 2.2 us to 5.6 us. The ADC should
therefore wait 10 us after en rises before its first sample. en may stay high through a supply
ramp, or rise after it.

.. image:: cocgain_wakeup.png

.. image:: cocgain_short_pulse.png

A dip of the supply while en is high stops the reference when vdd falls far enough, and the
detector restarts it when vdd returns. The recovery below is the time from the end of the
supply's 100 ns rising edge to vout within 0.22 mV of its level before the dip, from the
supply-dip bench at each corner (``make dip``, outside CI, every block extracted with the top
level's wire loads):

========  ==================  ==================  ==================
Corner    0.6 vdd for 2 us    0.6 vdd for 200 ns  0.4 vdd for 100 ns
========  ==================  ==================  ==================
tt        1.77 us             1.44 us             3.63 us
ss_cold   8.38 us             4.21 us             8.48 us
ff_hot    1.86 us             1.65 us             2.30 us
sf_cold   10.39 us            4.05 us             11.32 us
========  ==================  ==================  ==================

A system that lets its analog supply dip should hold off the ADC for 12 us after the supply
returns.

.. image:: cocgain_supply_dip.png

Gain against source resistance
------------------------------

The network's pad segment centres the gain on a 100 Ohm source. Each ohm of source resistance
away from that moves the gain by about 0.0032 V/V (0.02%), so the gain stays within 1% from
about 61 Ohm to 161 Ohm at tt. A board that adds resistance in series with the pin should keep
it inside that window, or accept the gain error that the curve shows. The curve is from the
model with the parameters fitted at tt (``make records``), which reads 16.033 V/V at 100 Ohm
against 16.032 V/V on the transistors.

.. image:: cocgain_gain_source.png

Offset trim
-----------

The code is found in production test by ``trim/cocgain_trim.py``:

1. Tie the input pin to the vcm pin, at 27 C and 1.8 V, and read vout against that same vcm node.
2. Read codes 0 and 31. Their outputs must straddle vcm, which gives the DAC's polarity and
   proves that the offset lies inside the range.
3. Set the five bits from the MSB down by the sign of vout - vcm.
4. Read the neighbouring code and keep the one with the smaller residual.
5. Read every code that was used a second time. Each must agree with its first reading within a
   quarter step, and the final pair must straddle vcm.

A clean run takes 15 readings. Every one of the 256 trim runs of the sign-off (16 samples at
each corner, at each of four temperature and supply points) took 15. A missing, non-finite,
out-of-rail or inconsistent reading stops the procedure with an error rather than writing a
code. One code step moves the input offset by 0.38 mV at ss_cold to 0.57 mV at ff_hot (0.48 mV
at tt), and the range runs from about +7.4 mV at code 0 to -7.3 mV at code 31 at tt. The
residual after trim is at most 0.336 mV over the corners, temperature and supply. The offset
sigma before trim is 0.237 mV. The DAC is monotonic: its smallest code step is 0.81 of its mean
step over 16 mismatch samples at tt, on its own configuration (``signoff run
signoff/cocgain_trimdac.toml``, at least 0.5).

The plot below compares the transistors' offset at every code at tt with the model's. The model
tracks them within 0.019 mV at tt and 0.029 mV at every corner. The second plot is the model's offset at every code from -40 C to
85 C, a record too long for CI, which shows how the code's correction grows with temperature
(about 0.21%/K).

.. image:: cocgain_offset_trim.png

.. image:: cocgain_offset_temperature.png

ADC sampling time
-----------------

The acquisition bench reproduces the ADC's input. The sampling capacitor is reset to 0 V and
then connected to vout through 500 Ohm, with vout near 1.1 V, so the amplifier must resupply
about 4.4 pC. The sample comes within 0.22 mV (half an LSB at 12 bits over 1.8 V) of its final
value after:

==========  ==========  ==========  ==============================
Macro       tt (ns)     Worst (ns)  Minimum sampling time, 12 bits
==========  ==========  ==========  ==============================
cocgain     1021        1085        1.1 us
cocgain_x9  1058        1428        1.45 us
cocgain_x4  1079        1464        1.5 us
==========  ==========  ==========  ==============================

The worst corner is ff_hot for x16 and ss_cold for x9 and x4, whose larger compensation slows
the loop at the cold corner. The first part of the settling is slew and overshoot, so the error
at 250 ns is still about 100 mV. The minimum sampling times are figures of the project's own,
with no limit in the specification.

Layout and pins
---------------

Each macro is 242.14 um wide and 237.89 um tall (57603 um2, ``cocgain.area_um2`` of ``signoff run
signoff/cocgain_top.toml``, and the same for x9 and x4), with its origin at the south-west
corner. The pins lie on its edges, with the same layer and rectangle in the three macros, and
the supply pins are metal 4 stripes that a chip's power grid reaches from above:

======  =====  ============================  ==========================================
Pin     Layer  Rectangle (um)                Edge
======  =====  ============================  ==========================================
vin     met3   0.000 0.000 20.165 3.000      west, at the south-west corner
vcm     met3   224.840 0.000 225.640 54.420  south
vout    met3   239.640 159.005 242.140       east
               161.005
trim4   met2   136.895 0.000 137.155 2.115   south
trim3   met2   140.755 0.000 141.015 2.115   south
trim2   met2   144.615 0.000 144.875 2.115   south
trim1   met2   148.475 0.000 148.735 2.115   south
trim0   met2   152.335 0.000 152.595 2.115   south
en      met2   156.195 0.000 156.455 2.115   south
vdd     met4   123.410 177.355 242.040       stripe to the east edge, between the op-amp
               179.355                       and the bias
vss     met4   0.000 69.000 197.410 71.600   stripe from the west edge, above the DAC
======  =====  ============================  ==========================================

The rectangles are those of the x16 LEF. In the x9 and x4 LEFs vin's metal 3 stops at its first
via, 14.2 um and 12.2 um from the west edge, at the same height. The MIM capacitors of the op-amp (Cc), of the bias
(decoupling) and of the x9 and x4 compensation blocks carry their plates on metal 3 and metal 4, so no metal 3 or metal 4 of the chip may
cross the macro outside its pins. The LEF covers the whole macro with obstructions on metal 1 to
metal 4 outside the pins. Metal 5 is free.

.. image:: cocgain_layout.png

.. image:: cocgain_x9_layout.png

.. image:: cocgain_x4_layout.png

=================  ==========  ==============  ==========================================
Block              Area (um2)  Outline (um)    Source
=================  ==========  ==============  ==========================================
cocgain_opamp      19956       189 x 104       drawn, ``cocgain_opamp.area_um2``
cocgain_trimdac    12056       174.7 x 69.0    drawn, ``cocgain_trimdac.area_um2``
cocgain_bias       6343        110.3 x 57.5    drawn, ``cocgain_bias.area_um2``
cocgain_rnet       8452        45.2 x 187.0    drawn, x16 only
cocgain_rnet_x9    6964        37.24 x 187.0   drawn, x9 only
cocgain_rnet_x4    5475        29.28 x 187.0   drawn, x4 only
cocgain_comp_x9    1642        45.1 x 36.4     drawn, x9 only
cocgain_comp_x4    5089        45.1 x 112.8    drawn, x4 only
cocgain            57603       242.14 x        drawn, ``cocgain.area_um2``, with the
                               237.89          straps; x9 and x4 alike
=================  ==========  ==============  ==========================================

The comparison network ``cocgain_rnet_series16`` (7859 um2) is drawn for the Monte Carlo bench
only and is not part of the macro.

Views
-----

Each macro has the same set of views, named after it (cocgain, cocgain_x9, cocgain_x4):

=======================  ======================================================================
View                     Source and build
=======================  ======================================================================
GDS                      ``build/gds/MACRO.gds``, written by ``layout/cocgain.tcl`` (``make layout``)
LEF                      ``build/lef/MACRO.lef``, CLASS BLOCK, pins with direction and use,
                         obstructions on metal 1 to 4, from Magic's ``lef write -hide``
Verilog                  ``verilog/MACRO.v``, a blackbox with vdd and vss under
                         ``USE_POWER_PINS``, ports in the LEF's order
SPICE (LVS)              ``design/MACRO.spice`` with the block netlists
SPICE (with wire loads)  ``design/MACRO_wired.spice``, the blocks with the drawn top level's
                         strap resistance and wiring capacitance
Model                    ``model/cocgain.va``, Verilog-A, one model for the family, see Model
=======================  ======================================================================

The GDS and LEF are build outputs and are not kept in the repository. The unit tests read each
Verilog view with Icarus Verilog and Yosys, with and without ``USE_POWER_PINS``, and compare its
ports with the LEF's and the netlist's.

.. image:: cocgain_opamp_layout.png

.. image:: cocgain_rnet_layout.png

.. image:: cocgain_bias_layout.png

.. image:: cocgain_trimdac_layout.png

Model
-----

``model/cocgain.va`` is a behavioural Verilog-A model of the whole macro with the same pins,
compiled by OpenVAF (``make model`` writes ``build/model/cocgain.osdi``). It contains R_A and
R_B with their wiring, an op-amp with gain a0 and one pole, an output resistance, the offset as
vos0 plus one weight for each trim bit with linear temperature terms, supply rejection as an
input-referred coefficient and a path to the output with a zero and a double pole, and the
quiescent supply current. With en low it opens its output and draws no current, so vout
follows vin through the network, as the transistors do. Load it in ngspice with ``pre_osdi
build/model/cocgain.osdi`` and an instance ``NDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en
vdd vss cocgain_model`` with a ``.model cocgain_model cocgain`` card.

The model bench (``benches/model.py``) fits every parameter from transistor runs at the same
corner and writes them to ``parameters.json`` in its run folder. The fits of the sign-off run:

==========================  ========  ========  ========  ========
Parameter                   tt        ss_cold   ff_hot    sf_cold
==========================  ========  ========  ========  ========
R_B / R_A, wiring included  16.400    16.401    16.400    16.401
a0 (dB)                     77.4      76.9      75.6      77.1
Pole fp (Hz)                1816      1493      2915      1961
a0 fp (MHz)                 13.5      10.5      17.6      14.1
Output resistance (Ohm)     2005      2026      2198      1710
Bit 0 weight (mV)           -0.476    -0.379    -0.567    -0.400
Offset at code 0 (mV)       7.41      5.83      8.92      6.19
Supply current (uA)         104.6     74.0      143.9     101.9
Model gain error (%)        0.008     0.007     0.011     0.007
==========================  ========  ========  ========  ========

The x9 and x4 macros use the same model with their own fitted parameters, among them R_A and
R_B, so the gain is a fitted parameter of each macro:

==========================  ========  ========  ========  ========
Parameter, x9 / x4          tt        ss_cold   ff_hot    sf_cold
==========================  ========  ========  ========  ========
R_B / R_A, wiring included  9.169     9.169     9.169     9.170
                            4.049     4.049     4.049     4.050
a0 (dB)                     75.9      75.4      74.1      75.6
                            74.0      73.5      72.2      73.7
a0 fp (MHz)                 6.8       5.3       8.9       7.1
                            3.4       2.6       4.5       3.5
==========================  ========  ========  ========  ========

The x16 model's closed-loop supply rejection at code 16 lies within 0.3 dB of the transistors at
10 kHz and within 1.4 dB at 1 MHz at every corner, in the model bench's zero-input fixture. It
is a small-signal model about its fitted supply and temperature. It has no slew limit, no
second pole and no output swing limit, so it does not reproduce the acquisition transient,
start-up or wake-up. The model's supply rejection against frequency at tt (``make records``) follows.

.. image:: cocgain_psrr_model.png

Not covered
-----------

- The 1 MHz supply rejection stretch row is missed: 15.6 dB at sf_cold and 17.5 to 18.1 dB at
  the other corners, against 20 dB, after three recorded attempts.
- cocgain has no logic. The trim code and en are static pins, and the inverters that drive the
  DAC's switches and the power-down devices are transistors inside the blocks, so there is no
  logic bench, no OpenROAD flow and no logic fault.
- The x4 macro misses the 30 nV/rtHz noise stretch figure (31.5 nV/rtHz at ff_hot).
- The supply-dip recovery and the model's long records are recorded for x16 only.
