# cocgain

cocgain is a fixed-gain x16 inverting amplifier for SKY130, built as a hard macro that sits
between a microcontroller pin and the sampling capacitor of its SAR ADC. The gain is accurate
to 1% from the input pin with no gain trim: it comes from an equal-area resistor ratio and a
high loop gain. A 5-bit code, written once in production test, removes the offset. An enable
pin en switches the whole macro off between conversions, where it draws under a nanoampere.

cocgain_x9 and cocgain_x4 are the same macro with gains of 9 and 4. They share the bias, the
op-amp and the DAC, and have their own array of the same unit cell and a compensation block
beside the op-amp. All three have the same outline and the same pins, so a chip can take any of
them in the same place.

The gain network follows the equal-area rule of Lin and Geiger (Resistor Layout Techniques for
Enhancing Yield in Ratio-Critical Monolithic Applications, section Optimal Area Partitioning).
R_B is four unit cells in series and R_A four in parallel, so both have the same area and
theta = 16 with sigma_theta = 2 K_p theta / sqrt(A_T). x9 uses three units a side and x4 two.
R_B also carries a short segment of the same poly that makes up for the 100 Ohm of pad and
package in front of R_A, so the ratio is the gain from the pin, not from the macro's vin.

The family's datasheet, with every figure of each gain, the trim procedure, the area and the
minimum ADC sampling time, is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
                   vdd
                    |
  +-----------------+------------------------------------------+
  |  en --> cocgain_bias -- pbias -->  op-amp tail, second     |
  |                                    stage, DAC replica      |
  |                                                            |
  |  trim[4:0], en --> cocgain_trimdac -- outa/outb --> loads  |
  |                                                            |
  |  vin -- R_A (4 par) --+-- R_B (4 ser + pad segment) --+    |
  |        cocgain_rnet   |                               |    |
  |                    inn|                               |    |
  |  vcm ------------ inp  cocgain_opamp  out ------------+----+--> vout
  |                        outb |          | out               |
  |                       cocgain_comp_x4 / _x9 (x4, x9 only)  |
  +-----------------+------------------------------------------+
                    |
                   vss
```

| Block | File | Contents |
|---|---|---|
| cocgain | design/cocgain.spice, layout/cocgain.tcl, verilog/cocgain.v | top level: the four blocks and their connections, drawn with straight straps on metal 2 to 4; LEF and Verilog blackbox views |
| cocgain_x4, cocgain_x9 | design/cocgain_x4.spice, design/cocgain_x9.spice, layout/cocgain.tcl, verilog/cocgain_x4.v, verilog/cocgain_x9.v | the same top level with the macro's own array and compensation block; same outline and pins |
| (benches' view) | design/cocgain_wired.spice, design/cocgain_x4_wired.spice, design/cocgain_x9_wired.spice | each macro with the wire loads of its drawn top level, written by design/make_wires.py |
| cocgain_bias | design/cocgain_bias.spice, layout/cocgain_bias.tcl | weak-inversion beta multiplier (K = 4, res_high_po), cascoded against the supply, start-up branch gated by en, power-down pull-up and detector reset; drawn |
| cocgain_opamp | design/cocgain_opamp.spice, layout/cocgain_opamp.tcl | two-stage Miller op-amp, pfet_01v8_lvt pair in common-centroid with its n-well on the tail; drawn |
| cocgain_trimdac | design/cocgain_trimdac.spice, layout/cocgain_trimdac.tcl | 5-bit binary current DAC on the load nodes, unit current from a tail replica, 31 sink units in common centroid, and the switch that holds outb at vss with en low; drawn |
| cocgain_rnet | design/cocgain_rnet.spice, layout/cocgain_rnet.tcl | eight res_high_po_2p85 units (about 19.5 kOhm each) in one row D A B B A A B B A D; drawn |
| cocgain_rnet_x4, cocgain_rnet_x9 | design/cocgain_rnet_x4.spice, design/cocgain_rnet_x9.spice, layout/cocgain_rnet.tcl | the same unit in rows D A B B A D and D A B B A A B D; drawn |
| cocgain_comp_x4, cocgain_comp_x9 | design/cocgain_comp_x4.spice, design/cocgain_comp_x9.spice, layout/cocgain_comp.tcl | a res_high_po and MIM branch from the op-amp's out to outb beside its own Cc: 8.1 pF for x4, 2.7 pF for x9; drawn |
| cocgain_rnet_series16 | design/cocgain_rnet_series16.spice, layout/cocgain_rnet_series16.tcl | same-area comparison network in one row D, 8 B, A, 8 B, D, used by the Monte Carlo bench only; drawn |

| Drawn block | Area | Run |
|---|---|---|
| cocgain, the whole macro | 57603 um2 (242.14 x 237.89 um) | `signoff run signoff/cocgain_top.toml` |
| cocgain_opamp | 19956 um2 (about 189 x 104 um) | `signoff run signoff/cocgain_opamp.toml` |
| cocgain_rnet | 8452 um2 (45.2 x 187.0 um) | `signoff run signoff/cocgain_rnet.toml` |
| cocgain_bias | 6343 um2 (110.3 x 57.5 um) | `signoff run signoff/cocgain_bias.toml` |
| cocgain_trimdac | 12056 um2 (174.7 x 69.0 um) | `signoff run signoff/cocgain_trimdac.toml` |
| cocgain_x4, cocgain_x9 | 57603 um2 each, the same outline | `signoff run signoff/cocgain_x4_top.toml` (x9 alike) |
| cocgain_rnet_x4 | 5475 um2 (29.28 x 187.0 um) | `signoff run signoff/cocgain_rnet_x4.toml` |
| cocgain_rnet_x9 | 6964 um2 (37.24 x 187.0 um) | `signoff run signoff/cocgain_rnet_x9.toml` |
| cocgain_comp_x4 | 5089 um2 (45.1 x 112.8 um) | `signoff run signoff/cocgain_comp_x4.toml` |
| cocgain_comp_x9 | 1642 um2 (45.1 x 36.4 um) | `signoff run signoff/cocgain_comp_x9.toml` |
| cocgain_rnet_series16 | 7859 um2 (81.0 x 97.0 um), comparison only | `signoff run signoff/cocgain_rnet_series16.toml` |

The four blocks of the macro take 46807 um2, and the macro with its straps 57603 um2. Its pins
sit on the edges: vin at the south-west corner, entering from the west, vout on the east edge
towards the ADC, vcm, en and trim4..trim0 on the south edge, and vdd and vss as metal 4 stripes
across the macro. The MIM capacitors of the op-amp, the bias and the compensation blocks
are metal 3 and metal 4 keep-outs, which the LEF declares as obstructions. In cocgain_x4 and cocgain_x9 the DAC, the
op-amp and the bias sit where they sit in cocgain, and the compensation block lies on its side
above the array's head. Every pin has the same layer and rectangle in the three macros, except
that vin's metal 3 in the LEF stops at its first via, 12.2 um (x4) and 14.2 um (x9) from the
west edge against 20.2 um.

![whole macro layout with its pins](doc/cocgain_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | input | signal input, through the chip's pad and package (about 100 Ohm) |
| vcm | input | 0.7 V common-mode reference, from a 1 kOhm source |
| vout | output | output to the ADC's 4 pF sampling capacitor through 500 Ohm |
| trim4 .. trim0 | input | offset trim code, static CMOS levels; 16 is the untrimmed default |
| en | input | enable, active high, static CMOS level on vdd; low switches the macro off |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Results

Figures from the sign-off run of this tree (`make signoff`), in which every configuration in
signoff/ ends SIGNOFF PASS. Every block of each macro, and the comparison network, is simulated
from its extracted layout (capacitance, with the arrays' bus resistance computed from the drawn
geometry), so signoff's table says "met" on every row. The wires between the blocks carry each
drawn top level's loads (design/MACRO_wired.spice), and each whole macro, extracted from the GDS
that ships, has its own gain row (signoff/cocgain_top.toml, cocgain_x9_top.toml,
cocgain_x4_top.toml). Each figure is the worst over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high R and C), ff_hot (1.98 V, 85 C, low R and C) and sf_cold (sf, 1.62 V,
-40 C, low R, high C), or the range over them, unless the row names fewer. G is the macro's gain.

| Row | Limit | cocgain (x16) | cocgain_x9 | cocgain_x4 |
|---|---|---|---|---|
| Gain from power-up, tt (function_tt) | G +- 1% | 16.032 | 9.014 | 4.003 |
| Gain from power-up (function) | G +- 1% | 15.965 to 16.060 | 8.987 to 9.026 | 3.995 to 4.007 |
| Gain at 1.62 V (gain) | G +- 1% | 15.965 to 16.060 | 8.987 to 9.026 | 3.995 to 4.007 |
| Gain over 40 mismatch samples, tt, 1.62 V (gain_mismatch) | G +- 1% | 16.014 to 16.056 | 9.001 to 9.028 | 3.999 to 4.009 |
| Whole macro extracted, from power-up (own row function_top) | G +- 1% | 15.967 to 16.061 | 8.985 to 9.025 | 3.995 to 4.006 |
| Gain sigma, equal-area network, 40 samples | stretch | 0.0113 V/V | 0.0065 V/V | 0.0030 V/V |
| Gain sigma of the series network, and the ratio (goal) | at least 1.6 | 0.0251 V/V, 2.23 | | |
| Offset sigma before trim | stretch | 0.237 mV | 0.237 mV | 0.238 mV |
| Offset after trim, 16 samples, -40 and 85 C, 1.62 and 1.98 V | at most 2 mV | 0.336 mV | 0.336 mV | 0.336 mV |
| Supply rejection at 10 kHz, codes 0, 16, 31 | at least 40 dB | 49.8 dB | 54.4 dB | 60.4 dB |
| Supply rejection at 1 MHz | stretch, 20 dB | 15.6 dB (missed) | 21.0 dB | 27.5 dB |
| Supply current, tt | at most 400 uA | 104.6 uA | 104.6 uA | 104.6 uA |
| Closed-loop bandwidth (ss_cold) | at least 500 kHz | 873 kHz | 722 kHz | 698 kHz |
| Loop phase margin, double injection (ff_hot) | at least 55 deg | 64.3 deg | 66.4 deg | 66.7 deg |
| Start-up settling to 5 mV, 1 us and 1 ms ramps | at most 20 us | 5.29 us | 5.21 us | 5.01 us |
| Input noise at 10 kHz (ff_hot) | stretch, 30 nV/rtHz | 25.5 | 27.2 | 31.5 (missed) |
| Model gain against transistors (model_agreement) | at most 0.2% | 0.011% | 0.011% | 0.020% |
| Model's fitted open-loop gain (own row model_a0) | at least 70 dB | 75.6 dB | 74.1 dB | 72.2 dB |
| ADC acquisition to 0.22 mV (own stretch row) | no limit | 1085 ns | 1428 ns | 1464 ns |
| Distortion, 800 mVpp at 1 kHz (own row) | at most -74 dB | -81.8 dB | -87.0 dB | -88.1 dB |
| Supply current with en low (own row) | at most 1 uA | 0.45 nA | 0.45 nA | 0.45 nA |
| Input pin current with en low (own row) | at most 10 nA | 3.5 nA | 3.5 nA | 3.5 nA |
| vout against the input pin with en low (own row) | at most 1 mV | 0.031 mV | 0.032 mV | 0.038 mV |
| Wake-up after 1 us and 1 ms low, and from power-up (own row) | at most 10 us | 6.73 us | 6.65 us | 6.27 us |
| Wake-up after an en-low pulse of 20, 60 or 200 ns (own row) | at most 10 us | 5.56 us | 5.41 us | 5.05 us |
| Kick current while en is low (own row) | at most 1 nA | 0.0007 nA | 0.0007 nA | 0.0007 nA |
| Trim bench operating points that needed gmin stepping (own row) | 0 | 0 | 0 | 0 |

The drawn blocks also carry rows of their own, on their extracted layouts, and each
configuration ends SIGNOFF PASS with no DRC error and an LVS match:

| Configuration | Row | Limit | Figure |
|---|---|---|---|
| signoff/cocgain_opamp.toml | open-loop gain with the x16 network and ADC on its output | at least 74 dB | 75.7 to 77.5 dB |
| signoff/cocgain_rnet.toml | array ratio R_B / R_A | 16.31 to 16.46 | 16.402 to 16.403 |
| signoff/cocgain_rnet_x9.toml | array ratio | 9.11 to 9.21 | 9.167 to 9.168 |
| signoff/cocgain_rnet_x4.toml | array ratio | 4.02 to 4.07 | 4.049 at every corner |
| signoff/cocgain_comp_x9.toml | added compensation, out to outb at 100 kHz | 2.32 to 3.14 pF | 2.43 (ff_hot) to 3.04 pF |
| signoff/cocgain_comp_x4.toml | added compensation | 6.95 to 9.40 pF | 7.28 (ff_hot) to 9.13 pF |
| signoff/cocgain_bias.toml | pbias unit current into a replica of its loads | 2.5 to 10 uA | 3.47 (ss_cold) to 6.69 uA (ff_hot) |
| signoff/cocgain_trimdac.toml | smallest of the 31 code steps, 16 samples at tt | at least 0.5 LSB | 0.809 LSB |
| signoff/cocgain_rnet_series16.toml | comparison network ratio | 16.04 to 16.38 | 16.212 at every corner |
| signoff/cocgain_top.toml, cocgain_x9_top.toml, cocgain_x4_top.toml | each whole macro's gain, fully extracted, with its LEF checked | G +- 1% | in the table above |

The model row compares the Verilog-A model (model/cocgain.va, built by OpenVAF) with the
transistors in the gain bench's fixture at each corner. The model bench fits every parameter of
the model, the gain among them (R_B and R_A), from transistor runs of each macro's blocks at
that corner. The stretch rows still missed (supply rejection at 1 MHz for x16, noise for x4)
and the CI time over its 30-minute aim are listed in `signoff/pending`, which CI prints.

The figures of the project's own rows at every corner, and the records kept outside CI (300
Monte Carlo samples, crossed corners, run times), are in doc/verification.rst. The datasheet
(doc/datasheet.rst) gives every figure with its view.

cocgain has no logic. The trim code is a static pin, and the inverters that drive the DAC's
switches are transistors inside the DAC block, so no OpenROAD flow and no logic fault apply.

## Running it

Two commands on a fresh machine, from the repository's root:

| Job | Command |
|---|---|
| Main job: the sign-off run of every macro and block | `make deps signoff` |
| Tests: unit tests, then the sign-off run | `make deps test` |

`make signoff` runs every configuration in signoff/ four at a time, each with its own
build/signoff/NAME and its log in build/signoff/logs, and then prints each one's wall and CPU
time and its verdict, the x16 macro's last. It builds the layouts, the model (`make model`) and
the macros' decks (`make benches`) first. `.ci/run` installs what it uses and calls `make test`.
`make layout` builds every block from its script into build/layout and then the three macros,
with their GDS in build/gds and their LEF in build/lef. The unit tests first extract the macros
and their blocks (`make extract`), because they compare the Verilog views with the LEFs and the
wire loads with the extractions. After a change to a top level, `make wires` writes each
design/MACRO_wired.spice again from its extraction and strap record.

While designing, `make sim BENCH=gain CORNER=ss_cold` runs one bench at one corner. `make
crossed` (with MACRO=cocgain_x4 for another macro) runs each block's shortest bench at the
crossed corners outside CI (figures in doc/verification.rst). `make sigma` runs 300 fixed-seed
Monte Carlo samples and records both networks' sigmas and their ratio with its 95% interval in
build/records, `make dip` records the recovery after supply dips at the four corners in
build/records/dip, and `make pictures` redraws the layout pictures in doc/ from the GDS. `make
records` runs the model bench at tt and then the model's long records (offset at every code over
temperature, supply rejection against frequency, gain against source resistance) into
build/records. `make datasheet` draws the datasheet's plots in doc/ from the last sign-off run
and those records, with matplotlib, which it installs.

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at every corner and judges each row.
  Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is on the pending list.
- ngspice 45 with libngspice (the trim and model benches drive the shared library), and the sky130A PDK
  under `$PDK_ROOT`.
- OpenVAF, which compiles the Verilog-A model (`make model`).
- Magic 8.3 and Netgen, which build and check the layouts, and the klayout module of
  `$PYTHON_EXE` for the layout pictures.
- Icarus Verilog and Yosys, which the unit tests use to read the Verilog views.
- Python 3.11 with numpy, scipy, pytest and klayout (`make deps` installs them from PyPI). The
  unit tests read the shipped GDS with klayout.

## One deck for three gains

Each deck in benches/ is written once, for cocgain, and serves every gain. `make benches` runs
benches/variant.py, which writes each macro's copy into build/benches/MACRO/: the includes and
cell names become that macro's, the deck's `gain_nominal` parameter takes its gain (where an
input level follows the gain), and lines between `* ONLY cocgain` and `* END ONLY cocgain` (the
series comparison network) are left out for x4 and x9. The variant is chosen in one place, the
`macro` variable of the macro's configuration (signoff/cocgain.toml, signoff/cocgain_x4.toml,
signoff/cocgain_x9.toml). Those three include signoff/family/macro.toml, which lists the decks as
build/benches/$macro/NAME.sp and holds the project's own rows, so every macro carries the same
rows. The command benches (trim, model and the device-current runner) take `$macro` on their
command line. design/family.py lists what sets each macro apart: gain, array, compensation block
and the array's bus resistance.

## Trim procedure

`trim/cocgain_trim.py` finds the code in production and in the trim bench alike. The input pin
is tied to the vcm pin and the output is read against that same node, so that the tester cannot
trim in an error of its own. The procedure reads codes 0 and 31 (which gives the DAC's polarity
and proves that zero lies in range), sets the five bits from the MSB by the sign of vout - vcm,
reads the neighbouring code and keeps the smaller residual. Every code it used is then read a
second time, and must agree with its first reading within a quarter step. The final pair must
straddle vcm. A missing, non-finite or out-of-range reading, or one that disagrees, stops it
with `TrimError`. A clean run takes 15 reads.

## Repository

| Folder | Contents |
|---|---|
| design/ | one subcircuit per file, the top levels, the family's table, the two scripts that type out the regular netlists (the DAC and the series network), and the script that writes the benches' wired macros |
| layout/ | one Magic Tcl script per drawn block, placing the kit's device generators, and the top level's, placing the blocks |
| verilog/ | each macro's Verilog blackbox |
| benches/ | ngspice decks, one per figure group, the script that writes them for each macro, the trim and model benches, the runner that reads device currents on extracted cells, the model's records, the sigma record and two post scripts |
| model/ | the Verilog-A model |
| trim/ | the production trim procedure |
| signoff/ | each macro's configuration and the benches and rows that they share (signoff/family/), one configuration for each drawn block and one for each drawn macro, the locked limits and the pending list |
| tools/ | the script that runs the configurations side by side and prints their times |
| crossed/ | the configuration of the crossed-corner runs, outside CI |
| tests/ | unit tests, their cases and case generators in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, verification notes, the plots and the two scripts that draw them |
