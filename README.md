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

Every figure below comes from one run of `.ci/run` in a fresh clone of commit 4d65896 with ../shared beside it and an empty HOME (`make test`, whose `signoff run` covers signoff/fogs.toml and signoff/fogs_array.toml side by side). fogs_array is simulated from its extracted layout (capacitance only), fogs_bias, fogs_switch and fogs_driver from their schematics with the estimated wire loads of fogs_core, and the kit's output buffers from the kit's netlist. In function, step and powerdown the encoder acts as RTL in Icarus through d_cosim. The model rows come from the model with parameters that the linearity testbench made on the same corner and seed. Where a row draws mismatch, the figure is the worst of its 8 seeds. The encoder rows run at no corner and stand under Typical. The same table, with the plots, is in doc/datasheet.rst.

| Row | Figure | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| function_typical | function.error_lsb | at most 0.5 LSB | 0.008146 |  |  | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| function | function.error_lsb | at most 0.5 LSB | 0.008146 | 0.006396 | 0.01123 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| inl | linearity.inl_lsb, worst of 8 seeds | at most 0.7 LSB | 0.1427 | 0.1243 | 0.1601 | extracted array, schematic bias and switches |
| dnl | linearity.dnl_lsb, worst of 8 seeds | at most 0.5 LSB | 0.1365 | 0.1153 | 0.1561 | extracted array, schematic bias and switches |
| inl_gradient | linearity.inl_lsb | at most 0.2 LSB | 0.0496 | 0.04028 | 0.05824 | extracted array, schematic bias and switches |
| inl_gradient_rowcol (stretch) | linearity.inl_rowcol_lsb | printed | 0.1887 | 0.1532 | 0.2215 | extracted array, schematic bias and switches |
| model_inl | linearity.model_inl_error_lsb, worst of 8 seeds | at most 0.15 LSB | 5.186e-06 | 7.317e-06 | 5.305e-06 | model against the extracted array, same draw |
| sfdr | linearity.model_sfdr_dbc, worst of 8 seeds | at least 50 dBc |  | 67.98 |  | model, parameters from the extracted array |
| sfdr_stretch (stretch) | linearity.model_sfdr_dbc, worst of 8 seeds | at least 56 dBc |  | 67.98 |  | model, parameters from the extracted array |
| full_scale | fullscale.current_ma | 3.88 to 4.12 mA | 4.007 | 4.006 | 4.009 | extracted array, schematic bias, switches and drivers |
| settling | step.settling_ns | at most 4 ns | 1.187 | 1.257 | 1.147 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| glitch (stretch) | glitch.area_pvs | at most 5 pV*s | 0.2455 | 0.2517 | 0.2359 | extracted array, schematic bias, switches and drivers |
| power | power.total_mw | at most 35 mW | 14.01 |  |  | extracted array, schematic bias, switches and drivers |
| startup | startup.time_us | at most 5 us | 0.4217 | 0.568 | 0.2525 | extracted array, schematic bias, switches and drivers |
| encoder_bench | encoder.failures | at most 0 | 0 |  |  | encoder RTL and model in Icarus |
| flow_violations | flow.violations | at most 0 | 0 |  |  | encoder after the stock flow, slow and fast Liberty |
| setup_slack | flow.setup_slack_ns | at least 0 ns | 0.6314 |  |  | encoder after the stock flow, slow and fast Liberty |
| hold_slack | flow.hold_slack_ns | at least 0 ns | 0.2157 |  |  | encoder after the stock flow, slow and fast Liberty |
| function_gates | function.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| fullscale_gates | fullscale.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers |
| step_gates | step.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| glitch_gates | glitch.gate_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers |
| power_gates | power.gate_faults | at most 0 | 0 |  |  | extracted array, schematic bias, switches and drivers |
| element_self_check | linearity.element_check | at most 0.0001 | 9.58e-09 | 6.38e-09 | 1.28e-08 | extracted array, schematic bias and switches |
| gradient_sensitivity | linearity.sensitivity_error_pct | -0.5 to 0.5 % | -0.03181 | -0.02206 | -0.04254 | extracted array, schematic bias and switches |
| source_margin | linearity.source_margin_v | at least 0.2 V | 0.5851 | 0.6574 | 0.54 | extracted array, schematic bias and switches |
| cascode_margin | linearity.cascode_margin_v | at least 0.2 V | 1.315 | 0.8 | 1.769 | extracted array, schematic bias and switches |
| model_settling | linearity.model_settling_error_pct | at most 10 % | 2.361 | 1.359 | 2.514 | model against fogs_core on transistors, extracted array |
| sfdr_no_mismatch | linearity.model_sfdr_dbc | at least 50 dBc |  | 68.01 |  | model, parameters from the extracted array |
| model_glitch | linearity.model_glitch_error_pvs | at most 0.1 pV*s | 0.05777 | 0.06115 | 0.05353 | model against fogs_core on transistors, extracted array |
| function_encoder | function.encoder_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| step_encoder | step.encoder_faults | at most 0 | 0 | 0 | 0 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| encoder_powerdown | flow.encoder_powerdown_ua | at most 10 uA | 2.804 |  |  | encoder after the stock flow, slow and fast Liberty |
| switch_margin | fullscale.switch_margin_v | at least 0.05 V | 0.1831 | 0.1673 | 0.1822 | extracted array, schematic bias, switches and drivers |
| startup_hv_gate | startup.hv_vgs_max_v | at most 3.3 V | 2.78 | 2.549 | 3.054 | extracted array, schematic bias, switches and drivers |
| startup_lv_device | startup.lv_max_v | at most 1.65 V | 1.2 | 1.08 | 1.32 | extracted array, schematic bias, switches and drivers |
| wake_up | powerdown.wake_up_us | at most 1 us | 0.568 | 0.7016 | 0.4672 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| powerdown_current | powerdown.powerdown_current_ua | at most 10 uA | 3.748 | 6.207 | 3.142 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| powerdown_hv_gate_run | powerdown.hv_vgs_run_v | at most 3.3 V | 2.854 | 2.645 | 3.095 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| powerdown_hv_gate_asleep | powerdown.hv_vgs_powerdown_v | at most 3.3 V | 2.876 | 2.667 | 3.11 | extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim |
| array_inl_gradient | array.inl_gradient_lsb | at most 0.2 LSB | 0.0496 | 0.04028 | 0.05824 | extracted array, schematic bias and switches |

Both verdicts of that run are SIGNOFF PASS. signoff/fogs_array.toml judges the drawn array alone: DRC with the kit's KLayout deck (zero errors), LVS against spice/fogs_array.spice (matched), capacitance extraction, and array_inl_gradient. signoff/pending lists what is not built yet (the drawing of fogs_switch, fogs_driver and fogs_bias, the repairs of the array, L1 to L5 of the design review, and the move of the circuit faults into layout scripts, P2) and the run-time budget, which this change misses (Run time).

The rows power and powerdown_current count the transistor-level blocks, because the encoder is RTL in the co-simulation. With the routed encoder's own figures from report_power (encoder_power_mw 0.428 mW with the power testbench's activity, encoder_powerdown_ua 2.80 uA, the larger of the slow and fast Liberty), the macrocell draws 14.44 mW at typical and 9.0 uA in power-down at the worst corner.

Every testbench that holds flip-flops starts from a converged operating point, clocks them twice before it measures, and reports the gate pairs that are not within 10 % of their rails. function and step also count every encoder output that is not at the rails of its code at a latching edge (rows function_encoder and step_encoder).

The configurations carry five planted faults, and every one is caught in that run: a reference branch drawn at 3 unit widths (full_scale), a driver output wired to the wrong gate line (fullscale_gates), R[-1] of the encoder tied to 0 (encoder_bench), both switches of the 8 LSB pair drained onto IOUTP (sfdr_no_mismatch, the model's SFDR at slow without mismatch, which reruns one linearity session where the row sfdr would rerun eight), and a wiring slip in the layout script that drains one quarter-cell of unary source 7 onto the line of source 8 (array_inl_gradient, and LVS).

The output noise at full scale is an estimate from `.noise` on the static circuit (3.52 nV/sqrt(Hz) differential at 10 MHz at typical, before the power-down change), because ngspice has no periodic noise analysis. The corner crossings outside CI (doc/corners.rst) meet every row of the testbenches run there. At ff and 125 C the switch wells on DVDD keep the on switch's threshold 58 mV above the full-scale output.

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
| IREF | input | 50 uA | reference current drawn out of the pin by an outside sink; the pin sits 0.75 to 1.4 V above VSS, and between -0.083 V and VSS in power-down with an NMOS mirror as the sink |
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

`signoff` is a tool that this project needs and does not contain. It judges every figure against the locked rows of the specification, over corners and mismatch. Its verdict is its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which lists what is not met yet. One testbench can be run at one corner with `make bench BENCH=step CORNER=slow`. `make layout` writes build/layout/fogs_array.gds and checks the positions read back from it, `make array-plot` redraws doc/plots/fogs_array.png, `make cosim` compiles the encoder for d_cosim, `make datasheet` rewrites doc/datasheet_results.inc, doc/datasheet_yield.inc and the plots under doc/plots from the last run in build/signoff, `make montecarlo` runs the linearity testbench over 64 seeds at the typical and the slow corner outside CI and rewrites doc/montecarlo.inc, and `make spectrum` runs the whole circuit and the model on a 256-sample sine at the typical corner outside CI (benches/spectrum.sp, benches/spectrum.py, benches/spectrum.toml) and redraws doc/plots/model_spectrum.png. `flow/run.sh` runs the encoder's flow alone into build/flow.

Needed on the machine: ngspice with the kit's OSDI models and XSPICE's d_cosim for Icarus, Icarus Verilog, yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit in $PDK_ROOT, KLayout's Python module ($PYTHON_EXE, or the klayout package), Python 3 and GNU make. .ci/run installs numpy, pytest, klayout and matplotlib into a virtual environment under build/venv and puts it first on PATH, so it works with an externally managed python3 and an empty HOME.

## Run time

CPU time of one run of each testbench, from `/usr/bin/time` around `signoff sim signoff/fogs.toml BENCH --corner slow` (typical for power), on this 8-core machine with other runs beside it, as the last column says. A run costs more while the machine is full, as it is in CI, so the CPU in CI is taken from the whole run below, not from this table.

| Testbench | Runs in CI | CPU for one run | Measured with |
|---|---|---|---|
| linearity without mismatch (DC session, 19-element timing slice, transient of fogs_core and the model on it, the model's ramp, and the sine at slow) | 3, and 1 for the fault switch_lsb_drained | about 170 s at slow, 192 s at typical and 193 s at fast | `--corner slow --samples 2 -j 3` (299 s for this run and two with mismatch), `--corner typical` and `--corner fast` with `--samples 0`, side by side |
| linearity with mismatch (DC session, timing slice, the model's ramp, and the sine at slow) | 24 | about 65 s at slow and fast; at typical 1550 s for the nine runs of `--corner typical --samples 8 -j 8`, up to three times a clean run for the draws whose first operating point falls back to gmin stepping (Design failures) | as the column before says |
| function (32 codes, whole circuit with the encoder) | 3 | 268 s | one other run beside it |
| fullscale, step, glitch (3 to 7 periods) | 3 each, and 6 more fullscale for two faults | 23, 61 and 58 s | before the power-down change, two at a time |
| power (22 periods, typical) | 1 | 167 s | before the power-down change, two at a time |
| startup (eight 2 to 7.2 us power-ups, PD low and high) | 3 | 79 s | by itself |
| powerdown (16 clocked periods and 1.2 us with CLK held) | 3 | 138 s | by itself; 180 s with five other runs beside it |
| encoder (Icarus, 2767 checks) | 1, and 1 for the fault encoder_low_row | 48 s | by itself |
| flow (stock flow, timing, and power from two VCD files) | 1 | 74 s | by itself |
| array (gradient-alone sweeps of the extracted array) and its DRC, LVS and extraction | 3, and 3 for the fault array_drain_slip | not timed alone in this change | |

The linearity testbench takes every element alone from two DC sweeps of the solo index instead of 38 operating points, each of which had started from scratch with gmin stepping. On one netlist (commit 545048f, before any new device, because every new device shifts the mismatch draws of the instances after it) the old and the new testbench gave, at the three corners without mismatch and on CI's sample 1, the same inl, dnl and inl_gradient to all printed digits and model_inl within 4e-8 LSB, for 559 s of CPU time for the nine runs against 1092 s (`signoff sim signoff/fogs.toml linearity --corner typical,slow,fast --samples 2 -j 2` in a clone of each). The power-down logic of fogs_bias then made the DC sessions at typical and fast four times as long, which the order of the session's analyses and a diode chain in the bias mended for every run without mismatch and most with it (Design failures).

The whole of `.ci/run` in the run of commit 4d65896 above took 8111 s of user and 79 s of system CPU time, 136.5 CPU-minutes, and 22.3 minutes of wall time on this 8-core machine (612 % of one core), from `/usr/bin/time -v` around it. That is over the budget of 75 CPU-minutes and 15 minutes that this step of the plan sets, and the budget stands on signoff/pending. An earlier closing run of the same change (commit e210849, with starting values for the bias in the linearity session) took 116.8 CPU-minutes and 19.8 minutes and failed one mismatch draw at typical. Most of the time is the linearity testbench, 28 runs with the 19-element timing slice and, without mismatch, the transient of fogs_core. Four of its eight draws at typical (seeds 3, 5, 7 and 8) fall back to gmin and source stepping in their first operating point and take up to three times a clean run, which is the power-down logic of fogs_bias and its DC solution (Design failures). The powerdown testbench (three runs of about 140 s) and the startup testbench with its PD-high power-ups are new. The two configurations run side by side, so the array configuration and the faults overlap the rows.
