# FOGS

FOGS is the transmit DAC macrocell of a broadband-modem SoC on IHP SG13G2. It is an 8-bit, 200 MS/s segmented current-steering DAC: the four most significant bits drive 15 unary sources of 16 LSB, each split into four quarter-cells placed symmetrically about both array axes and switched in the optimized permuting sequence, and the four least significant bits drive binary sources of 8, 4, 2 and 1 LSB. PMOS sources on the 3.3 V analog supply push 4 mA full scale differentially into two 75 ohm loads. Nothing is trimmed.

```
  D[7:0]  CLK  RST_N  PD  FORMAT
     |     |     |     |     |
 +---v-----v-----v-----v-----v-+   DVDD 1.2 V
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

The encoder registers the code on the rising edge of CLK and decodes the upper nibble into the thermometer bits, and the driver's flip-flops take them on the following falling edge, so the output changes once a period after the falling edge. The array's placement carries the switching sequence, so unary source k is simply the one switched on at level k. PD powers the macrocell down between bursts (the bias, the array and both clock paths stop, and the encoder holds code 0), and FORMAT selects straight binary or two's complement input.

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit be94240 with ../shared beside it and an empty HOME (`make test`, whose `signoff run` covers signoff/fogs.toml and signoff/fogs_array.toml side by side). fogs_array is simulated from its extracted layout (capacitance only), fogs_bias, fogs_switch and fogs_driver from their schematics with the estimated wire loads of fogs_core, and the kit's output buffers from the kit's netlist. In function, step and powerdown the encoder acts as RTL in Icarus through d_cosim. The model rows come from the model with parameters that the linearity testbench made on the same corner and seed. Where a row draws mismatch, the figure is the worst of its 8 seeds. The rows oxide_settled_hv and oxide_settled_lv run at AVDD 3.6 V at -40 and 125 C at every corner, and the figure is the worse of the two. The encoder rows run at no corner and stand under Typical. The same table, with the plots, is in doc/datasheet.rst.

| Row | Figure | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| function_typical | function.error_lsb | at most 0.5 LSB | 0.008547 |  |  | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| function | function.error_lsb | at most 0.5 LSB | 0.008547 | 0.006306 | 0.01126 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| inl | linearity.inl_lsb, worst of 8 seeds | at most 0.7 LSB | 0.1772 | 0.1475 | 0.2055 | extracted array, schematic bias and switches |
| dnl | linearity.dnl_lsb, worst of 8 seeds | at most 0.5 LSB | 0.13 | 0.1082 | 0.1503 | extracted array, schematic bias and switches |
| inl_gradient | linearity.inl_lsb | at most 0.2 LSB | 0.0496 | 0.04028 | 0.05824 | extracted array, schematic bias and switches |
| inl_gradient_rowcol (stretch) | linearity.inl_rowcol_lsb | printed | 0.1887 | 0.1532 | 0.2215 | extracted array, schematic bias and switches |
| model_inl | linearity.model_inl_error_lsb, worst of 8 seeds | at most 0.15 LSB | 4.359e-06 | 6.264e-06 | 4.394e-06 | model against the extracted array, same draw |
| sfdr | linearity.model_sfdr_dbc, worst of 8 seeds | at least 50 dBc |  | 67.94 |  | model, parameters from the extracted array |
| sfdr_stretch (stretch) | linearity.model_sfdr_dbc, worst of 8 seeds | at least 56 dBc |  | 67.94 |  | model, parameters from the extracted array |
| full_scale | fullscale.current_ma | 3.88 to 4.12 mA | 4.007 | 4.006 | 4.009 | extracted array, schematic bias, switches and drivers |
| settling | step.settling_ns | at most 4 ns | 1.177 | 1.257 | 1.137 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| glitch (stretch) | glitch.area_pvs | at most 5 pV*s | 0.2312 | 0.2383 | 0.2119 | extracted array, schematic bias, switches and drivers |
| power | power.total_mw | at most 35 mW | 14.01 |  |  | extracted array, schematic bias, switches and drivers |
| startup | startup.time_us | at most 5 us | 0.3113 | 0.3869 | 0.2311 | extracted array, schematic bias, switches and drivers |
| encoder_bench | encoder.failures | at most 0 | 0 |  |  | encoder RTL and model in Icarus |
| flow_violations | flow.violations | at most 0 | 0 |  |  | encoder after the stock flow, slow and fast Liberty |
| setup_slack | flow.setup_slack_ns | at least 0 ns | 0.6314 |  |  | encoder after the stock flow, slow and fast Liberty |
| hold_slack | flow.hold_slack_ns | at least 0 ns | 0.2157 |  |  | encoder after the stock flow, slow and fast Liberty |
| function_gates | function.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| fullscale_gates | fullscale.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers |
| step_gates | step.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| glitch_gates | glitch.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers |
| power_gates | power.gate_faults | at most 0 | 0 |  |  | extracted array, schematic bias, switches and drivers |
| element_self_check | linearity.element_check | at most 0.0001 | 9.58e-09 | 4.79e-09 | 1.28e-08 | extracted array, schematic bias and switches |
| gradient_sensitivity | linearity.sensitivity_error_pct | -0.5 to 0.5 % | -0.03184 | -0.02209 | -0.04257 | extracted array, schematic bias and switches |
| source_margin | linearity.source_margin_v | at least 0.2 V | 0.5814 | 0.6538 | 0.5369 | extracted array, schematic bias and switches |
| cascode_margin | linearity.cascode_margin_v | at least 0.2 V | 1.319 | 0.8038 | 1.772 | extracted array, schematic bias and switches |
| model_settling | linearity.model_settling_error_pct | at most 10 % | 2.361 | 1.358 | 2.513 | model against fogs_core on transistors, extracted array |
| sfdr_no_mismatch | linearity.model_sfdr_dbc | at least 50 dBc |  | 68.01 |  | model, parameters from the extracted array |
| model_glitch | linearity.model_glitch_error_pvs | at most 0.1 pV*s | 0.05777 | 0.06115 | 0.05357 | model against fogs_core on transistors, extracted array |
| function_encoder | function.encoder_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| step_encoder | step.encoder_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| encoder_powerdown | flow.encoder_powerdown_ua | at most 10 uA | 2.804 |  |  | encoder after the stock flow, slow and fast Liberty |
| switch_margin | fullscale.switch_margin_v | at least 0.05 V | 0.1831 | 0.1673 | 0.1822 | extracted array, schematic bias, switches and drivers |
| startup_hv_gate | startup.hv_gate_v | at most 3.3 V | 2.793 | 2.561 | 3.058 | extracted array, schematic bias, switches and drivers |
| startup_lv_device | startup.lv_gate_v | at most 1.65 V | 1.2 | 1.08 | 1.32 | extracted array, schematic bias, switches and drivers |
| dvdd_absent_current | startup.dvdd_absent_current_ua | at most 10 uA | 0.2389 | 0.151 | 0.4395 | extracted array, schematic bias, switches and drivers |
| dvdd_reverse | startup.dvdd_reverse_ma | at most 0.05 mA | 0.005968 | 0.00455 | 0.006439 | extracted array, schematic bias, switches and drivers |
| wake_up | powerdown.wake_up_us | at most 1 us | 0.4112 | 0.496 | 0.3579 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim, after ten periods of power-down |
| powerdown_current | powerdown.powerdown_current_ua | at most 10 uA | 5.824 | 13.21 | 5.206 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| powerdown_hv_gate_run | powerdown.hv_gate_run_v | at most 3.3 V | 2.827 | 2.615 | 3.067 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| powerdown_hv_gate_asleep | powerdown.hv_gate_powerdown_v | at most 3.3 V | 2.829 | 2.614 | 3.078 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| powerdown_gates | powerdown.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| oxide_settled_hv | settled.hv_gate_v | at most 3.3 V | 3.164 | 3.147 | 3.181 | extracted array, schematic bias and switches, AVDD 3.6 V, worst of -40 and 125 C |
| oxide_settled_lv | settled.lv_gate_v | at most 1.65 V | 1.2 | 1.08 | 1.32 | extracted array, schematic bias and switches, AVDD 3.6 V, worst of -40 and 125 C |
| array_inl_gradient | array.inl_gradient_lsb | at most 0.2 LSB | 0.0496 | 0.04028 | 0.05824 | extracted array, schematic bias and switches |

signoff/fogs.toml stands SIGNOFF OPEN in that run, and signoff/fogs_array.toml SIGNOFF PASS. The one open row is powerdown_current at the slow corner (13.2 uA against 10 uA): its window of 20 to 50 ns after the PD rise holds the recharge of VBC from its running level to its power-down level, which takes about 2 us at slow, while the settled power-down current is 0.3 to 0.5 uA. It stands on signoff/pending with its six attempts (doc/failures.rst). signoff/fogs_array.toml judges the drawn array alone: DRC with the kit's KLayout deck (zero errors), LVS against spice/fogs_array.spice (matched), capacitance extraction, and array_inl_gradient. signoff/pending also lists what is not built yet (the drawing of fogs_switch, fogs_driver and fogs_bias, the repairs of the array, L1 to L5 of the design review, and the move of the circuit faults into layout scripts, P2), the power-down entry at slow and -40 C, where the level shifter flips 35 to 45 ns after the PD rise (doc/corners.rst), and the run-time budget, which this change misses (Run time).

The rows power and powerdown_current count the transistor-level blocks, because the encoder is RTL in the co-simulation. With the routed encoder's own figures from report_power (encoder_power_mw 0.428 mW with the power testbench's activity, encoder_powerdown_ua 2.80 uA, the larger of the slow and fast Liberty), the macrocell draws 14.44 mW at typical and 16.0 uA in power-down at the worst corner of that window.

Every gate figure (startup_hv_gate, startup_lv_device, powerdown_hv_gate_run, powerdown_hv_gate_asleep, oxide_settled_hv, oxide_settled_lv) is the largest voltage from a gate to either of its diffusions, over every hv or lv device of the transistor-level blocks in the testbench, printed by fogs/oxide.py from the simulated netlist and the testbench's raw file. The settled testbench (benches/settled.py) takes the operating points of bias, array and switches running, in power-down and with DVDD absent, each from two starts that must agree within 10 mV, and fails where ngspice falls back to a transient operating point.

Every testbench that holds flip-flops starts from a converged operating point, clocks them twice before it measures, and reports the gate pairs that are not within 10 % of their rails. The powerdown testbench enters power-down from code 90 and also requires the pairs to steer that code from the first falling edge in power-down to the PD fall (row powerdown_gates). function and step also count every encoder output that is not at the rails of its code at a latching edge (rows function_encoder and step_encoder).

The configurations carry five planted faults, and every one is caught in that run: a reference branch drawn at 3 unit widths (full_scale), a driver output wired to the wrong gate line (fullscale_gates), R[-1] of the encoder tied to 0 (encoder_bench), both switches of the 8 LSB pair drained onto IOUTP (sfdr_no_mismatch, the model's SFDR at slow without mismatch, which reruns one linearity session where the row sfdr would rerun eight), and a wiring slip in the layout script that drains one quarter-cell of unary source 7 onto the line of source 8 (array_inl_gradient, and LVS).

The output noise at full scale is an estimate from `.noise` on the static circuit (3.52 nV/sqrt(Hz) differential at 10 MHz at typical, before the power-down change), because ngspice has no periodic noise analysis. The corner crossings outside CI (doc/corners.rst) meet every row of the testbenches run there except the power-down current at the two clocked power-down crossings. At ff and 125 C the switch wells on DVDD keep the on switch's threshold 58 mV above the full-scale output.

## Blocks

Every analog block is one hand-written SPICE subcircuit under spice/. fogs_array is also drawn, by the klayout.db script layout/fogs_array.py, and every testbench simulates its extraction (capacitance only) with the schematics of the other blocks. The encoder is synthesisable SystemVerilog, placed and routed by the kit's stock OpenROAD flow.

| Block | Topology | Devices |
|---|---|---|
| fogs_encoder (rtl/fogs_encoder.sv) | input register with asynchronous reset, register clock gated by sg13g2_lgcp_1, D held and code 0 in power-down, D[7] inverted for two's complement, two-level thermometer decode, one and-or gate per output | sg13g2_stdcell |
| fogs_driver | master-slave flip-flops on the falling clock edge with low-crossing output drivers, one dummy element, one clock buffer chain gated by a latch and NAND that take PD while CLK is low | sg13_lv_nmos, sg13_lv_pmos |
| fogs_switch | differential PMOS current switches in saturation, minimum length, n-wells on DVDD so that body effect keeps the on switch saturated at ff and 125 C | sg13_lv_pmos |
| fogs_array | cascoded PMOS unit-source array: 60 quarter-cells, 15 binary units, one active dummy and a ring of 68 dummies, drawn as 18 x 18 slots | sg13_hv_pmos |
| fogs_bias | wide-swing (Sooch) cascode PMOS current mirror, cascode gate from a diode sized for the source's Vsd with body effect, protected uncascoded copy branch and a start-up pull-down on VBC; for power-down an hv level shifter from DVDD to AVDD, stacked protection (PMOS devices on the shield reference, NMOS devices on the guard reference under each of them), a DVDD detector, a pull-up on VBP, a clamp that holds VBC one diode drop below AVDD, a cut of the reference branch and a tie of IREF to VSS | sg13_hv_pmos, sg13_hv_nmos, cap_cmim |
| fogs_core | bias, array, switches and drivers wired, with estimated wire loads between them | |
| fogs_dac (spice/fogs_dac.spice) | fogs_core with the encoder acting through d_cosim and kit output buffers, for the clocked testbenches | |

The unit source is sized by fogs/sizing.py from the current-source area equation of Starzyk and Mohn, Cost-Oriented Design of a 14-bit Current Steering DAC Macrocell, section 2, with the single-device mismatch coefficients that it reads from the kit's model files. Its printed result, 3.88 um by 1.27 um (4.9 um2 for 0.7 % current deviation at 0.6 V overdrive), is what fogs_array uses. The quarter-cell positions of each unary source are in fogs/sequence_table.csv, which fogs/sequence.py generates. The layout places its quarter-cells from that table, and the testbenches read each source's position back from the GDS (fogs/positions.py).

The real-number model model/fogs_dac.sv runs in Icarus with the encoder's RTL in front of 19 element currents, their output conductances and switching instants, all measured by the linearity testbench on the same mismatch draw as its transistor sweep. The model gives the SFDR, which the specification asks of the model, and its INL is held against the transistors'.

| Document | Contents |
|---|---|
| doc/datasheet.rst | the reference manual: pins, operating conditions, timing, power-down and format, every row at every corner, noise, main curves and the area against yield |
| doc/sequence.rst | the switching sequence |
| doc/bias.rst, doc/driver.rst | the bias and the drivers |
| doc/array.rst | the drawn array |
| doc/encoder.rst, doc/cosimulation.rst | the encoder, its flow, and its co-simulation with the transistors |
| doc/model.rst | the model, its parameters, its timing against the transistors and the spectrum run |
| doc/corners.rst | the corner crossings and the long mismatch run |
| doc/design_review.rst, doc/failures.rst | the review table and the design failures met on the way |

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | sources, bias |
| DVDD | supply | 1.08 to 1.32 V | encoder, flip-flops, drivers |
| VSS | ground | 0 V | one ground for both supplies |
| IREF | input | 50 uA | reference current drawn out of the pin by an outside sink; the pin sits 0.75 to 1.4 V above VSS at the three corners, below 0.74 V with slow transistors at -40 C and AVDD 3.0 V, and above 1.4 V with fast transistors at 125 C and AVDD 3.6 V; in power-down it sits between -0.083 V and VSS with an NMOS mirror as the sink |
| D[7:0] | input | DVDD levels | code, registered on the CLK rise |
| CLK | input | DVDD levels, 200 MHz | sample clock |
| RST_N | input | DVDD levels | asynchronous reset of the encoder, code 0 while low |
| PD | input | DVDD levels | power-down, active high, taken and released while CLK is low; IREF is tied to VSS while it is high |
| FORMAT | input | DVDD levels, static | low for straight binary, high for two's complement (D[7] inverted at the register) |
| IOUTP, IOUTN | output | 0 to 0.31 V | current outputs, IOUTP carries the code |

## Use

The main job runs the whole circuit, encoder included, at the typical corner and prints its figures:

    make

The tests build what is generated and check it against the committed copies, draw the array, compile the encoder for the co-simulation, run the Python tests, then `signoff run` on every configuration in signoff/, print signoff/pending, and rebuild the datasheet's tables and plots from that run:

    make test

`signoff` is a tool that this project needs and does not contain. It judges every figure against the locked rows of the specification, over corners and mismatch. Its verdict is its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which lists what is not met yet. One testbench can be run at one corner with `make bench BENCH=step CORNER=slow`. `make layout` writes build/layout/fogs_array.gds and checks the positions read back from it, `make array-plot` redraws doc/plots/fogs_array.png, `make cosim` compiles the encoder for d_cosim, `make datasheet` rewrites doc/datasheet_results.inc, doc/datasheet_yield.inc and the plots under doc/plots from the last run in build/signoff, `make montecarlo` runs the linearity testbench over 64 seeds at the typical and the slow corner outside CI and rewrites doc/montecarlo.inc, and `make spectrum` runs the whole circuit and the model on a 256-sample sine at the typical corner outside CI (benches/spectrum.sp, benches/spectrum.py, benches/spectrum.toml) and redraws doc/plots/model_spectrum.png. `make runtime` prints the time of every run of the last signoff run from build/signoff. `flow/run.sh` runs the encoder's flow alone into build/flow.

Needed on the machine: ngspice with the kit's OSDI models and XSPICE's d_cosim for Icarus, Icarus Verilog, yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit in $PDK_ROOT, KLayout's Python module ($PYTHON_EXE, or the klayout package), Python 3 and GNU make. .ci/run installs numpy, pytest, klayout and matplotlib into a virtual environment under build/venv and puts it first on PATH, so it works with an externally managed python3 and an empty HOME.

## Run time

Time of every run in the closing run above, from `make runtime` (fogs/runtime.py), which takes each run folder under build/signoff from its command line, written as the run starts, to the last file that it wrote. It is wall time, so it equals a run's CPU time only while no more runs than cores share the machine: two configurations run side by side, each with up to eight runs, and `make spectrum` ran beside the whole closing run on one core.

| Configuration | Runs | Each (s) | Sum (s) |
|---|---|---|---|
| fogs: linearity with mismatch | 24 | 53 to 171 | 2456 |
| fogs: function | 3 | 359 to 372 | 1091 |
| fogs: linearity | 3 | 278 to 311 | 887 |
| fogs: powerdown | 3 | 246 to 262 | 762 |
| fogs: startup | 3 | 209 to 251 | 692 |
| fogs: settled | 6 | 74 to 104 | 557 |
| fogs_array: array | 3 | 78 to 150 | 322 |
| fogs: step | 3 | 70 to 75 | 215 |
| fogs: fault switch_lsb_drained | 1 | 213 | 213 |
| fogs_array: fault array_drain_slip | 1 | 202 | 202 |
| fogs: glitch | 3 | 56 to 70 | 187 |
| fogs: power | 1 | 186 | 186 |
| fogs: flow | 1 | 128 | 128 |
| fogs: encoder | 1 | 91 | 91 |
| fogs: fault encoder_low_row | 1 | 78 | 78 |
| fogs: fullscale | 3 | 22 to 24 | 69 |
| fogs: fault reference_three_units | 1 | 58 | 58 |
| fogs: fault driver_output_swapped | 1 | 53 | 53 |
| all runs | 62 | | 8247 |

The whole of `.ci/run` in that run took 7112 s of user and 70 s of system CPU time, 119.7 CPU-minutes, and 21.4 minutes of wall time on this 8-core machine (558 % of one core), from `/usr/bin/time -v` around it. A second closing run, of commit b8874c3 (the same circuits and testbenches, with the linearity testbench's two table reads joined into one reader), with nothing else on the machine, took 6753 s of user and 77 s of system CPU time, 113.8 CPU-minutes, and 20.9 minutes (544 %), with the same verdicts and every fault caught. Both are over the budget of 75 CPU-minutes and 15 minutes, so run_time stays on signoff/pending. The two-core wall time of a clean clone was not measured for this change.

| Attempt | Closing run | CPU | Wall | What changed |
|---|---|---|---|---|
| 1 | 4d65896 | 136.5 CPU-min | 22.3 min | power-down, format and the model's timing added; linearity elements from two solo sweeps |
| 2 | clean clone of 53de2ba | 165 CPU-min | 27.3 min | the same release on a clean clone (plan, Run time) |
| 3 | be94240, b8874c3 | 119.7 and 113.8 CPU-min | 21.4 and 20.9 min | the levers below, with the settled testbench (557 s) and the DVDD-absent power-up (startup 692 s against about 585 s in the clean clone of attempt 2) added |

The levers of attempt 3, each priced from `/usr/bin/time` around `signoff sim` on one netlist before and after, with other runs on the machine:

| Lever | CPU before and after | Figures |
|---|---|---|
| linearity runs with mismatch leave out the 10 mV probe and the margins, and at typical and fast also the timing slice and the model's sine, which no row reads there | 96 to 66 s at typical and 105 to 56 s at fast, a run with mismatch | bit-identical, model_inl included |
| the whole linearity session is one DC sweep of a step index, so only its first point starts from scratch (1 gmin start a run instead of 6 or more) | nine runs 1500 to 1000 CPU-s; without mismatch 326 to 208 s at typical, 283 to 188 s at slow, 329 to 205 s at fast | inl, dnl, inl_gradient and the row-column INL within 6.1e-8 LSB, model_inl within 4.6e-8 LSB, at the three corners without mismatch and on CI's samples 1 and 2 |
| function at reltol 1e-3 | 343 to 191 s at typical | error_lsb within 3e-5 LSB (a tenth of the margin is 0.049) |
| step, glitch and fullscale at reltol 1e-3; fullscale, glitch and power without the operating point that their transient computes again | step 86 to 60 s, glitch 92 to 61 s, fullscale 51 to 28 s, power 263 to 137 s at typical | settling within 0.01 ns, glitch within 0.024 pV*s, full scale within 0.1 uA, power within 3 uW, each under a tenth of its margin |
| the switch fault's linearity run at slow without mismatch, shorter by the two levers above | about 283 to 199 s | still caught (sfdr_no_mismatch 37.9 dBc) |

The agreement of the linearity session was shown with `signoff sim signoff/fogs.toml linearity --corner typical,slow,fast --samples 2 -j 3` and `signoff sim signoff/fogs_array.toml array -j 3` in a clone of 53de2ba and in the changed tree, with spice/ identical in both. The largest parts left are the 24 linearity runs with mismatch (their DC sessions, and the timing slice and sine at slow), function (three runs of about 6 minutes with the encoder acting), and the new power-down testbenches (powerdown, startup with its 10 us power-up without DVDD, and settled).
