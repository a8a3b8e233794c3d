cocgain datasheet
=================

cocgain is a x16 inverting amplifier for SKY130, delivered as a hard macro. It sits between a
microcontroller's analog input pin and the sampling capacitor of the on-chip SAR ADC, and takes
a small signal around a 0.7 V reference up to the ADC's range. Its gain of -16 V/V is held to
1% from the input pin without a gain trim, because it is set by an equal-area ratio of
res_high_po units and a loop gain near 77 dB. A 5-bit code, found once in production test,
removes the input offset.

The network includes a short segment that makes up for the 100 Ohm of pad and package in front
of the macro, so the gain is -16 V/V from the pin, not from the macro's vin. A source with a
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
=========================  ===================  ==========================================

Performance
-----------

The transistor figures come from one ``make signoff`` run on this tree (``signoff run
signoff/cocgain.toml``, SIGNOFF PASS). In every such run the op-amp core and the resistor array
are simulated from their extracted layouts, and the bias reference, the trim DAC and the wiring
between blocks are schematics with estimated wire loads. The view column says "extracted" for
that mix. signoff's own table labels these rows "on the schematic", because two of the four
blocks are not drawn. Minimum and maximum are over the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ff_hot (1.98 V, 85 C) and sf_cold (sf, 1.62 V, -40 C). Typical is tt. The plots are
drawn by ``doc/plot_datasheet.py`` (``make datasheet``) from the same run's outputs and from
``make records``, and each says whether it shows the model.

=====================================  ==============  ========  ========  ========  =========
Figure                                 Limit           Min       Typ       Max       View
=====================================  ==============  ========  ========  ========  =========
Gain at 1 kHz, 1.62 V (V/V)            15.84 to 16.16  15.952    16.020    16.050    extracted
Gain from power-up (V/V)               15.84 to 16.16  15.952    16.021    16.050    extracted
Gain, 40 mismatch samples, tt (V/V)    15.84 to 16.16  15.989              16.042    extracted
Gain sigma, equal-area network (V/V)   none                      0.0116              extracted
Gain sigma, 16-series network (V/V)    none                      0.0257              schematic
Sigma ratio, series / equal-area       at least 1.6              2.22                mixed
Offset sigma before trim (mV)          none                      0.214               extracted
Offset after trim (mV)                 at most 2                           0.359     extracted
Supply rejection, 10 kHz (dB)          at least 40     51.3      64.4      64.4      extracted
Supply rejection, 1 MHz (dB)           stretch, 20     15.9      18.8      18.8      extracted
Supply current (uA)                    at most 400               106.6               extracted
Closed-loop bandwidth (kHz)            at least 500    899       1257      1765      extracted
Loop phase margin (deg)                at least 55     64.2      69.7      74.0      extracted
Start-up settling, 1 us ramp (us)      at most 20      2.96      4.10      5.13      extracted
Input noise, 10 kHz (nV/rtHz)          stretch, 30     20.8      25.0      25.4      extracted
ADC acquisition to 0.22 mV (ns)        none            866       996       1064      extracted
Op-amp open-loop gain (dB)             at least 74     75.7      77.5      77.5      extracted
Array ratio R_B / R_A                  16.31 to 16.46            16.402              extracted
Model gain against transistors (%)     at most 0.2     0.008     0.008     0.011     model
=====================================  ==============  ========  ========  ========  =========

Notes on the table:

- The offset after trim is the worst of 16 mismatch samples at each corner, with the code found
  at 27 C and 1.8 V and then held at -40 C and 85 C and at 1.62 V and 1.98 V. The worst case is
  sf_cold at -40 C and 1.62 V.
- Supply rejection is output-referred, 100 mV of ripple, the worst of codes 0, 16 and 31. The
  1 MHz stretch figure is missed at every corner.
- On the 1 ms supply ramp the output settles before vdd reaches 1.62 V at every corner.
- The noise is estimated from ``.noise`` at the input pin.
- The op-amp's open-loop gain is from its own configuration (``signoff run
  signoff/cocgain_opamp.toml``), and the array ratio from ``signoff run
  signoff/cocgain_rnet.toml``. The model bench fits 75.7 to 77.5 dB too.
- The model row compares the Verilog-A model with the transistors in the gain bench's fixture
  at each corner's own supply (see Model).

.. image:: cocgain_closed_loop.png

.. image:: cocgain_loop_gain.png

.. image:: cocgain_psrr.png

.. image:: cocgain_noise.png

.. image:: cocgain_startup.png

.. image:: cocgain_gain_histogram.png

Gain against source resistance
------------------------------

The network's pad segment centres the gain on a 100 Ohm source. Each ohm of source resistance
away from that moves the gain by about 0.0032 V/V (0.02%), so the gain stays within 1% from
about 57 Ohm to 157 Ohm at tt. A board that adds resistance in series with the pin should keep it inside
that window, or accept the gain error that the curve shows. The curve is from the model with
the parameters fitted at tt (``make records``), which reads 16.022 V/V at 100 Ohm against
16.021 V/V on the transistors.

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
code. One code step moves the input offset by 0.37 mV at ss_cold to 0.56 mV at ff_hot (0.46 mV
at tt), and the range runs from about +7 mV at code 0 to -7 mV at code 31 at tt. The residual
after trim is at most 0.359 mV over the corners, temperature and supply. The offset sigma before
trim is 0.214 mV.

The plot below compares the transistors' offset at every code at tt with the model's. The model
tracks them within 0.019 mV. The second plot is the model's offset at every code from -40 C to
85 C, a record too long for CI, which shows how the code's correction grows with temperature
(about 0.21%/K).

.. image:: cocgain_offset_trim.png

.. image:: cocgain_offset_temperature.png

ADC sampling time
-----------------

The acquisition bench reproduces the ADC's input. The sampling capacitor is reset to 0 V and
then connected to vout through 500 Ohm, with vout near 1.1 V, so the amplifier must resupply
about 4.4 pC. The sample comes within 0.22 mV (half an LSB at 12 bits over 1.8 V) of its final
value after 866 ns to 1064 ns over the corners, 996 ns at tt. The first part of the settling is
slew and overshoot, so the error at 250 ns is still 69 to 110 mV.

We therefore specify a minimum sampling time of 1.1 us for a 12-bit conversion. This is a
figure of the project's own, with no limit in the specification.

Area
----

===============  ==========  ===========================================================
Block            Area (um2)  Source
===============  ==========  ===========================================================
cocgain_opamp    19956       drawn, ``cocgain_opamp.area_um2``
cocgain_rnet     8452        drawn, ``cocgain_rnet.area_um2``
cocgain_bias     6400        estimate: 1.8 times its device and MIM area
cocgain_trimdac  7800        estimate: 1.8 times its device area
Total            42600       before top-level wiring, which is not drawn
===============  ==========  ===========================================================

The factor 1.8 is the drawn op-amp's area over the sum of its own device and capacitor areas.

.. image:: cocgain_opamp_layout.png

.. image:: cocgain_rnet_layout.png

Model
-----

``model/cocgain.va`` is a behavioural Verilog-A model of the whole macro with the same pins,
compiled by OpenVAF (``make model`` writes ``build/model/cocgain.osdi``). It contains R_A and
R_B with their wiring, an op-amp with gain a0 and one pole, an output resistance, the offset as
vos0 plus one weight for each trim bit with linear temperature terms, supply rejection as an
input-referred coefficient and a path to the output with a zero and a double pole, and the
quiescent supply current. Load it in ngspice with ``pre_osdi build/model/cocgain.osdi`` and an
instance ``NDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 vdd vss cocgain_model`` with a
``.model cocgain_model cocgain`` card.

The model bench (``benches/model.py``) fits every parameter from transistor runs at the same
corner and writes them to ``parameters.json`` in its run folder. The fits of the sign-off run:

==========================  ========  ========  ========  ========
Parameter                   tt        ss_cold   ff_hot    sf_cold
==========================  ========  ========  ========  ========
R_B / R_A, wiring included  16.388    16.390    16.386    16.387
a0 (dB)                     77.5      77.1      75.7      77.3
Pole fp (Hz)                1827      1501      2944      1971
a0 fp (MHz)                 13.7      10.8      17.9      14.4
Output resistance (Ohm)     1934      1949      2144      1655
Bit 0 weight (mV)           -0.465    -0.366    -0.558    -0.392
Offset at code 0 (mV)       7.24      5.64      8.78      6.07
Supply current (uA)         106.6     75.7      146.4     103.9
Model gain error (%)        0.008     0.008     0.011     0.008
==========================  ========  ========  ========  ========

The model's closed-loop supply rejection at code 16 lies within 0.3 dB of the transistors at
10 kHz and within 1.3 dB at 1 MHz at every corner, in the model bench's zero-input fixture. It
is a small-signal model about its fitted supply and temperature. It has no slew limit, no
second pole and no output swing limit, so it does not reproduce the acquisition transient or
start-up. The model's supply rejection against frequency at tt (``make records``) follows.

.. image:: cocgain_psrr_model.png

Not covered
-----------

- The bias reference and the trim DAC are not drawn. Their figures are from schematics with
  estimated wire loads, and their areas above are estimates.
- The top level is not drawn, so the wires between blocks are estimates, and the macro has no
  abstract view for placement yet.
- The 1 MHz supply rejection stretch row is missed: 15.9 dB at sf_cold and 18.3 to 18.8 dB at
  the other corners, against 20 dB, after three recorded attempts.
- cocgain has no logic. The trim code is a static pin, and the inverters that drive the DAC's
  switches are transistors inside the DAC block, so there is no logic bench, no OpenROAD flow
  and no logic fault.
- The gains of 4 and 9 from the same unit cell are not built.
