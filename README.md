# FOGS

FOGS is the transmit DAC macrocell of a broadband-modem SoC on IHP SG13G2. It is an 8-bit, 200 MS/s segmented current-steering DAC: the four most significant bits drive 15 unary sources of 16 LSB, each split into four quarter-cells placed symmetrically about both array axes and switched in the optimized permuting sequence, and the four least significant bits drive binary sources of 8, 4, 2 and 1 LSB. PMOS sources on the 3.3 V analog supply push 4 mA full scale differentially into two 75 ohm loads. Nothing is trimmed.

```
        D[7:0]  CLK  RST_N
           |     |     |
 +---------v-----v-----v---+   DVDD 1.2 V
 | fogs_encoder            |   register on the CLK rise,
 | two-level thermometer   |   sg13g2_stdcell
 +------------+------------+
              | T[15:1] B[3:0]
 +------------v------------+
 | fogs_driver             |   20 master-slave flip-flops on the falling CLK edge,
 | latched low-crossing    |   one clock buffer chain
 +------------+------------+
              | GP[k] GN[k]
 +------------v------------+
 | fogs_switch             |   19 sg13_lv_pmos pairs, n-wells on DVDD
 +---^----------------+----+
     | IU[15:1] IB[3:0] +--> IOUTP, IOUTN (75 ohm || 2 pF each)
 +---+---------+  +----------------+
 | fogs_array  |<-| fogs_bias      |<-- IREF 50 uA
 | 18 x 18     |  | VBP, VBC       |   AVDD 3.3 V
 +-------------+  +----------------+
```

The encoder registers the code on the rising edge of CLK and decodes the upper nibble into the thermometer bits, and the driver's flip-flops take them on the following falling edge, so the output changes once a period after the falling edge. The array's placement carries the switching sequence, so unary source k is simply the one switched on at level k.

## Blocks

Every analog block is one hand-written SPICE subcircuit under spice/. fogs_array is also drawn, by the klayout.db script layout/fogs_array.py, and every testbench simulates its extraction (capacitance only) with the schematics of the other blocks. The encoder is synthesisable SystemVerilog, placed and routed by the kit's stock OpenROAD flow.

| Block | Topology | Devices |
|---|---|---|
| fogs_encoder (rtl/fogs_encoder.sv) | input register with asynchronous reset, two-level thermometer decode, one and-or gate per output | sg13g2_stdcell |
| fogs_driver | master-slave flip-flops on the falling clock edge with low-crossing output drivers, one dummy element, one clock buffer chain | sg13_lv_nmos, sg13_lv_pmos |
| fogs_switch | differential PMOS current switches in saturation, minimum length, n-wells on DVDD so that body effect keeps the on switch saturated at ff and 125 C | sg13_lv_pmos |
| fogs_array | cascoded PMOS unit-source array: 60 quarter-cells, 15 binary units, one active dummy and a ring of 68 dummies, drawn as 18 x 18 slots | sg13_hv_pmos |
| fogs_bias | wide-swing (Sooch) cascode PMOS current mirror, cascode gate from a diode sized for the source's Vsd with body effect, uncascoded copy branch and a start-up pull-down on VBC | sg13_hv_pmos, sg13_hv_nmos, cap_cmim |
| fogs_core | bias, array, switches and drivers wired, with estimated wire loads between them | |
| fogs_dac (spice/fogs_dac.spice) | fogs_core with the encoder acting through d_cosim and kit output buffers, for the clocked testbenches | |

The unit source is sized by fogs/sizing.py from the current-source area equation of Starzyk and Mohn, Cost-Oriented Design of a 14-bit Current Steering DAC Macrocell, section 2, with the single-device mismatch coefficients that it reads from the kit's model files. Its printed result, 3.88 um by 1.27 um (4.9 um2 for 0.7 % current deviation at 0.6 V overdrive), is what fogs_array uses. The quarter-cell positions of each unary source are in fogs/sequence_table.csv, which fogs/sequence.py generates. The layout places its quarter-cells from that table, and the testbenches read each source's position back from the GDS (fogs/positions.py).

The real-number model model/fogs_dac.sv runs in Icarus with the encoder's RTL in front of 19 element currents, their output conductances and switching instants, all measured by the linearity testbench on the same mismatch draw as its transistor sweep. The model gives the SFDR, which the specification asks of the model, and its INL is held against the transistors'.

| Document | Contents |
|---|---|
| doc/datasheet.rst | the reference manual: pins, operating conditions, timing, every row at every corner, noise, main curves and the area against INL yield |
| doc/sequence.rst | the switching sequence |
| doc/bias.rst, doc/driver.rst | the bias and the drivers |
| doc/array.rst | the drawn array |
| doc/encoder.rst, doc/cosimulation.rst | the encoder, its flow, and its co-simulation with the transistors |
| doc/model.rst | the model and its parameters |
| doc/corners.rst | the corner crossings and the long mismatch run |
| doc/design_review.rst, doc/failures.rst | the review table and the design failures met on the way |

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | sources, bias |
| DVDD | supply | 1.08 to 1.32 V | encoder, flip-flops, drivers |
| VSS | ground | 0 V | one ground for both supplies |
| IREF | input | 50 uA | reference current drawn out of the pin by an outside sink; the pin sits 0.75 to 1.4 V above VSS |
| D[7:0] | input | DVDD levels | straight binary code, registered on the CLK rise |
| CLK | input | DVDD levels, 200 MHz | sample clock |
| RST_N | input | DVDD levels | asynchronous reset of the encoder, code 0 while low |
| IOUTP, IOUTN | output | 0 to 0.31 V | current outputs, IOUTP carries the code |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit b938ad1 (`make test`, whose `signoff run` covers signoff/fogs.toml and signoff/fogs_array.toml). fogs_array is simulated from its extracted layout (capacitance only) and fogs_bias, fogs_switch and fogs_driver from their schematics with the estimated wire loads of fogs_core. No figure comes from the model, which does not exist yet. Where a row draws mismatch, the figure is the worst of its 8 seeds.

| Row | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| function_typical, function | function.error_lsb | 0.5 LSB | 0.0095 | 0.0075 | 0.0122 |
| inl | linearity.inl_lsb, gradient and mismatch | 0.7 LSB | 0.175 | 0.151 | 0.197 |
| dnl | linearity.dnl_lsb, gradient and mismatch | 0.5 LSB | 0.147 | 0.124 | 0.168 |
| inl_gradient | linearity.inl_lsb, gradient alone | 0.2 LSB | 0.050 | 0.040 | 0.058 |
| inl_gradient_rowcol | linearity.inl_rowcol_lsb, same array in row-column order | printed | 0.189 | 0.153 | 0.222 |
| array_inl_gradient (signoff/fogs_array.toml) | array.inl_gradient_lsb, positions read from the layout | 0.2 LSB | 0.050 | 0.040 | 0.058 |
| full_scale | fullscale.current_ma | 3.88 to 4.12 mA | 4.007 | 4.006 | 4.009 |
| settling | step.settling_ns | 4 ns | 1.17 | 1.24 | 1.13 |
| glitch (stretch) | glitch.area_pvs | 5 pV*s | 0.23 | 0.22 | 0.22 |
| power | power.total_mw | 35 mW | 14.0 | | |
| startup | startup.time_us | 5 us | 0.25 | 0.37 | 0.16 |
| startup_hv_gate | startup.hv_vgs_max_v | 3.3 V | 2.33 | 2.55 | 2.15 |
| startup_lv_device | startup.lv_max_v | 1.65 V | 1.15 | 1.05 | 1.26 |
| source_margin | linearity.source_margin_v, Vsd above Vdsat | 0.2 V | 0.59 | 0.66 | 0.54 |
| cascode_margin | linearity.cascode_margin_v, Vsd above Vdsat | 0.2 V | 1.32 | 0.78 | 1.80 |
| switch_margin | fullscale.switch_margin_v, switch threshold above the full-scale output | 0.05 V | 0.121 | 0.121 | 0.101 |
| element_self_check | linearity.element_check | 1e-4 | 1.6e-8 | 2.2e-8 | 1.6e-8 |
| gradient_sensitivity | linearity.sensitivity_error_pct | 0.5 % | -0.03 | -0.02 | -0.04 |

Every testbench that holds flip-flops starts from a converged operating point, clocks them twice before it measures, and reports the gate pairs that are not within 10 % of their rails (rows function_gates, fullscale_gates, step_gates, glitch_gates and power_gates, all 0).

signoff/fogs_array.toml judges the drawn array alone: DRC with the kit's KLayout deck (zero errors), LVS against spice/fogs_array.spice (matched), capacitance extraction, and array_inl_gradient on the extracted array between the schematic bias and switches. Its verdict in that run is SIGNOFF PASS. The verdict of signoff/fogs.toml is SIGNOFF OPEN, because the model rows (model_inl, sfdr) and the encoder rows stand on signoff/pending.

settling is specified with the encoder acting. The encoder does not exist yet, so the testbenches drive the flip-flops from the code, and signoff/pending says so. The configurations carry three planted faults, and every one is caught: a reference branch drawn at 3 unit widths (fails full_scale), a driver output wired to the wrong gate line (fails fullscale_gates), and a wiring slip in the layout script that drains one quarter-cell of unary source 7 onto the line of source 8 (fails array_inl_gradient with 4.0 LSB, and LVS).

At the corner crossings outside CI (doc/corners.rst) every row of the testbenches run there is met, but at ff and 125 C the on switch's threshold falls 8 mV below the full-scale output, against a budget of 50 mV above it. That miss stands on signoff/pending.

## Use

The main job runs the whole circuit, encoder included, at the typical corner and prints its figures:

    make

The tests build what is generated and check it against the committed copies, draw the array, compile the encoder for the co-simulation, run the Python tests, then `signoff run` on every configuration in signoff/, print signoff/pending, and rebuild the datasheet's tables and plots from that run:

    make test

`signoff` is a tool that this project needs and does not contain. It judges every figure against the locked rows of the specification, over corners and mismatch. Its verdict is its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which lists what is not met yet. One testbench can be run at one corner with `make bench BENCH=step CORNER=slow`. `make layout` writes build/layout/fogs_array.gds and checks the positions read back from it, `make array-plot` redraws doc/plots/fogs_array.png, `make cosim` compiles the encoder for d_cosim, `make datasheet` rewrites doc/datasheet_results.inc, doc/datasheet_yield.inc and the plots under doc/plots from the last run in build/signoff, and `make montecarlo` runs the linearity testbench over 64 seeds at the typical and the slow corner outside CI and rewrites doc/montecarlo.inc. `flow/run.sh` runs the encoder's flow alone into build/flow.

Needed on the machine: ngspice with the kit's OSDI models and XSPICE's d_cosim for Icarus, Icarus Verilog, yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit in $PDK_ROOT, KLayout's Python module ($PYTHON_EXE, or the klayout package), Python 3 and GNU make. .ci/run installs numpy, pytest, klayout and matplotlib into a virtual environment under build/venv and puts it first on PATH, so it works with an externally managed python3 and an empty HOME.

## Run time

One run of each testbench at the slow corner, timed with `/usr/bin/time` around `signoff sim signoff/fogs.toml BENCH --corner slow` (`signoff/fogs_array.toml` for array), with the array extracted. The CPU in CI is that time multiplied by the runs, an estimate, because the nominal runs at typical and fast differ from slow. The whole of `.ci/run` was timed in a fresh clone with an empty HOME on this 8-core machine.

| Testbench | Runs in CI | CPU for one run at slow | CPU in CI |
|---|---|---|---|
| linearity (38 operating points, two 256-code DC sweeps, gradient probe) | 3 without mismatch, 24 with | 195 s without mismatch, 98 s with (the row-column sweep is left out) | 49 min |
| function (32 codes, 172 ns, whole circuit) | 3 | 371 s | 19 min |
| fullscale (3 periods, whole circuit) | 3, and 6 more for the faults | 30 s | 4.5 min |
| step (7 periods) | 3 | 95 s | 4.8 min |
| glitch (7 periods) | 3 | 92 s | 4.6 min |
| power (22 periods) | 1, at typical | 289 s | 4.8 min |
| startup (operating point and four 7.2 us power-ups) | 3 | 92 s | 4.6 min |
| array (gradient-alone sweeps of the extracted array) | 3, and 3 more for the fault | 76 s | 7.6 min |
| DRC, LVS and extraction of fogs_array | 1 each | 12 s, 5 s, 5 s | 0.4 min |
| driver (fogs_driver alone) | none, no row names it | 52 s | |
| whole CI (`.ci/run`) | | | 104 min of CPU, 17.9 min of wall time |

The total stays within the 30 minutes of wall time on 8 cores. The extracted array holds 648 devices, one for every finger, against 288 in the schematic, where each quarter-cell is one device of four fingers, so every testbench that holds it takes two to three times as long as on the schematic. The function testbench is the longest single run.
