Design review
=============

The plan was reviewed against the specification before design work started, again by a second reading of the plan, and once more when the layout, encoder and model were added to it. Each entry below is a failing case that the review showed, with its severity, the fix or the reason for none, and the test or run of this project that covers it. "Not built yet" means that the part that would carry the test does not exist, and the case stands on signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - A clocked 256-code transient for every static figure costs about 480 CPU-minutes, far over the CI budget.
     - Static figures come from DC sweeps of bias, array and switches in one command testbench (benches/linearity.py). Every testbench is timed at the slow corner.
     - CPU table in the README, measured with ``signoff sim`` at the slow corner and with the whole CI run.
   * - R2
     - critical
     - Model currents and transistor INL taken from different decks see different mismatch draws, so the model agreement fails in most seeds.
     - One ngspice session on one circuit instance measures the element currents, the currents at a second output voltage and the 256-code sweep. It fails when an element measured alone and the same state in the sweep differ by more than 1e-4 of the element.
     - Row element_self_check (linearity.element_check), and tests/test_linearity_bench.py, where element currents of one mismatch draw against the sweep of another must be refused. Row model_inl compares the model built from those currents with the sweep of the same run.
   * - R3
     - major
     - A DC operating point leaves a symmetric latch at its metastable point, so both switches of a pair half conduct and full scale reads about half.
     - Every testbench with flip-flops is a transient from a converged operating point that clocks them twice before measuring. A failed explicit ``op`` voids the run, and a gate pair not within 10 % of its rails at a measuring instant fails the testbench's gate row (benches/gate_pairs.spice, shared by every clocked testbench).
     - Rows function_gates, fullscale_gates, step_gates, glitch_gates and power_gates, and the planted fault driver_output_swapped, which leaves one switch gate floating and must fail fullscale_gates. The static sweep holds no latches.
   * - R4
     - major
     - A single latch on the falling edge is transparent while CLK is high, so the output moves after the rising edge and settling measured from the fall is negative.
     - Each element of fogs_driver is a master-slave flip-flop triggered on the falling edge.
     - step testbench prints the falling edges that it measures from (step.edge_up_ns, step.edge_down_ns) and, with the encoder acting, early_lsb, the largest move of the output between the rise that registers a step and the fall that latches it (0.027 LSB at the fast corner, where the zero-delay encoder changes T 0.12 ns after the rise). Rows function and settling at every corner with the encoder acting.
   * - R5
     - major
     - The locked configuration is of kind models and judges no layout, so extracted rows would run on an array that no LVS matched.
     - The drawn array has its own configuration of kind analog, signoff/fogs_array.toml, where DRC, LVS and capacitance extraction are judged with the row array_inl_gradient on the extracted array. signoff/fogs.toml gives fogs_array its layout, so every testbench there simulates the extracted array.
     - ``signoff run signoff/fogs_array.toml`` (DRC zero, LVS match, array_inl_gradient) and the planted fault array_drain_slip, which fails both LVS and array_inl_gradient.
   * - R6
     - major
     - A gradient source found by the drain net shifts only part of a split source, and with resistive extraction the net names vanish and the gradient silently disappears.
     - fogs/gradient.py selects sg13_hv_pmos devices by gate on VBP and diffusions on AVDD and a quarter-cell net in either order, checks the summed widths, and the testbench checks that 10 mV on the four quarter-cells of one source moves it by the change that their own gm/Id predicts, within 0.5 % (3.3 % at typical, 2.7 % at slow).
     - tests/test_gradient.py (swapped terminals, split fingers, missing net, wrong width) and row gradient_sensitivity, which runs on the extracted array with its four-finger sources split into single fingers.
   * - R7
     - major
     - With VBC held at AVDD by its decoupling and a cascoded copy branch, the bias loop stays dead at power-up.
     - The copy branch is uncascoded and a start-up device pulls VBC down until the copy conducts.
     - Row startup in both supply orders with IREF before and after AVDD, and rows startup_hv_gate and startup_lv_device.
   * - R8
     - major
     - Sampling the model 16 times a period lets 10 ps of skew move the SFDR by 8 dB.
     - The model output is averaged over each sixteenth of a period from exact event times.
     - model/fogs_dac.sv solves each load in closed form between breakpoints, and fogs/model.py takes each bin's average from the charge delivered in it. tests/test_model.py, where one element 10 ps late moves only its first bin, by the computed charge, and tests/test_linearity.py for the bin average of fogs/linearity.py.
   * - R9
     - minor
     - A quarter-size Sooch diode leaves the current source about 0.02 V of margin once the cascode's body effect is counted.
     - The cascode-gate diode is sized for the target Vsd with body effect (1/7 of the unit W/L).
     - Rows source_margin and cascode_margin of the linearity testbench at every corner, AVDD 3.0 V at the slow corner.
   * - R10
     - minor
     - The binary block's site decides the gradient INL of the optimized order.
     - The binary block sits at a site whose bowl equals the array mean and counts in the sequence objective.
     - tests/test_sequence.py (optimized against row-column) and rows inl_gradient and inl_gradient_rowcol.
   * - R11
     - minor
     - The thermometer formula reads R[3] for elements 13 to 15, which is X in SystemVerilog at code 0.
     - R[3] = 0 is stated.
     - The encoder testbench (row encoder_bench), exhaustive over the 256 codes with back-to-back changes, fails on any X or Z on T or B, and the planted fault encoder_low_row (R[-1] tied to 0) must fail it.
   * - R12
     - minor
     - At fast process, hot and low supply the lv threshold nears the 0.31 V full-scale output and the switches leave saturation.
     - Minimum-length switches, and the crossing is run before the corners close. The n-well of every switch pair is tied to DVDD instead of its common source, so body effect raises the threshold, and the switches carry 0.75 um of width per LSB instead of 0.5 um, which lowers their sources and adds to the body effect.
     - The crossing runs recorded in doc/corners.rst and row switch_margin (fullscale.switch_margin_v, 0.05 V or more at the three corners). At ff and 125 C with the low supplies the margin is 0.058 V, where the former switches fell 8 mV short. Row startup_lv_device takes every switch gate, source and drain against the well on DVDD.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - The start-up time was taken to 1 % of the final value of the run, so a bias that settles in a wrong state, or a current still creeping when the run ends, passes.
     - The start-up testbench measures to 1 % of the full-scale current of the same corner's converged operating point, and prints a failing value when the current never enters that band or leaves it again before the run ends.
     - Row startup.
   * - S2
     - major
     - The gradient follows net names, which carry no position, so an array drawn in the wrong order but labelled correctly still shows the optimized figure.
     - The extracted-array testbench must take each source's position from its drawn device in the layout database, matched to its extracted net, and fail when a source has no position.
     - fogs/positions.py reads every quarter-cell and binary node's label from the GDS, refuses a missing label or one that is not over a source finger of its net, and gives the gate centroid of the net's fingers. tests/test_positions.py, and the array and linearity testbenches, which print where their positions came from. ``make layout`` checks the positions read back against fogs/sequence_table.csv.

Review of the layout, encoder and model plans
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - A quadrant drawn as a translated copy of another leaves only a quarter of each source displaced and moves the gradient INL by 0.03 to 0.11 LSB, so as a planted layout fault it can never fail the 0.2 LSB row.
     - The planted layout fault is a wiring slip in layout/fogs_array.py that drains one quarter-cell of unary source 7 (q07mp) onto the line of source 8, so T7 carries 12 units and T8 20. The translated quadrant is a test of the position reader.
     - Fault array_drain_slip of signoff/fogs_array.toml, built by ``make layout`` in the fault's copy, fails array_inl_gradient (4.0 LSB at every corner) and LVS. tests/test_positions.py reads a translated quadrant back as drawn.
   * - D2
     - major
     - A unit missing from the 8 LSB source only brings the model's SFDR to about 55 dBc, and once the array is drawn a patch to its schematic no longer reaches any simulation.
     - The model fault goes into a block that stays schematic and must fail 50 dBc, such as both switches of the 8 LSB pair drained onto IOUTP in fogs_switch.
     - Fault switch_lsb_drained (tests/faults/switch_lsb_drained.patch) must fail sfdr. One run at slow on the patched tree gave 37.9 dBc, and the linearity testbench still ends normally under it, because its element self-check divides by the element's share of the span and its 10 mV probe subtracts the output with every element off.
   * - D3
     - major
     - A rising-edge output delay of 0.2 ns lets the flow accept encoder paths up to 4.8 ns, while the driver's master latch closes 2.3 ns after the rise at the slow corner.
     - The encoder's outputs are constrained to the falling edge of CLK (set_output_delay 0.2 -clock_fall).
     - flow/constraint.sdc, and fogs/flow.py, which fails the flow testbench unless every output is required 2.3 ns after the rise on the falling edge at both corners. Row setup_slack (0.99 ns, the RST_N recovery check; worst output T[9] 1.06 ns at slow).
   * - D4
     - major
     - The linearity testbench named array devices (xcs01pp, xcc01pp) for its saturation margins and 10 mV probe. Extraction renumbers every device and splits each four-finger source, so every linearity run would stop with "no such vector".
     - The margin devices and the probe fingers are chosen by their terminals, as the gradient is: a source finger by its gate on VBP between AVDD and its node, a cascode by its gate on VBC between the node and its drain line. The testbench prints the instances it used.
     - tests/test_linearity_bench.py on tests/cases/linearity_extracted_array.spice (renumbered single fingers, diffusions in either order), and rows source_margin, cascode_margin and gradient_sensitivity on the extracted array.

Review of the switch change
---------------------------

The crossing at ff and 125 C moved the n-wells of fogs_switch from the common sources to DVDD and widened the switches. The plan ties each pair's well to its common source and budgets the lv gate to n-well voltage below 1.32 V, so the change was read against the same requirements once more.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - major
     - With each well on its common source the on switch's threshold falls to 0.292 V at ff and 125 C, below the 0.301 V full-scale output, so the switch leaves saturation at the top of the swing.
     - Every well on DVDD, so body effect raises the threshold, and 0.75 um of width per LSB, which lowers the common source and adds to it. Wells on DVDD alone left 0.049 V.
     - Row switch_margin at the three corners (0.18, 0.17 and 0.18 V), and runs S1 to S7 of the corner crossings document (0.058 V at ff, 125 C and the low supplies).
   * - W2
     - minor
     - A switch gate at 0 V now has DVDD across its oxide, 1.32 V at the top of the range, which meets the plan's lv gate to n-well budget only at equality.
     - None. Every lv PMOS of fogs_driver sees the same, and the process specification allows 1.65 V for sg13_lv devices at 125 C.
     - Row startup_lv_device, which takes every switch gate, source and drain against DVDD in all four power-up orders.
   * - W3
     - minor
     - While AVDD is up and DVDD is not, the common sources forward-bias the wells into DVDD.
     - None in the circuit. The current stays below 0.03 mA in every power-up order and corner, and it flows only until DVDD is up.
     - startup.dvdd_reverse_ma, printed by the startup testbench without a row (0.0027, 0.025 and 0.0038 mA at typical, slow and fast).
   * - W4
     - minor
     - The drain junctions of the switches now face DVDD, so noise on DVDD reaches IOUTP and IOUTN, in common mode.
     - None. The outputs are differential and the coupling is common to both.
     - Not simulated, because every testbench holds DVDD ideal.

Review of the third release and of the plans for modes and drawn blocks
-----------------------------------------------------------------------

The third release met every row of the specification. The drawn array, the encoder, its flow, the co-simulation and the model were then read against what they built, and the plan sections for power-down and input format, the model's timing, the steering path and bias layout, the array for assembly and the run time were read against the specification. L1 to L5 and P2 belong to the drawing of fogs_switch, fogs_driver and fogs_bias and to the repair of the array, which are not built yet, and each stands on signoff/pending under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - Each unary element line couples to the other element lines by 72 to 120 fF of its 146 to 149 fF, so a switching line kicks its neighbours by code.
     - Shields on AVDD or spacing, so that a line couples to the other element lines by at most 10 % of its capacitance.
     - Not built yet (pending key L1).
   * - L2
     - major
     - The binary lines carry the unary joiner and column, 82 fF per unit of current on IB0 against 9 fF on a unary line, so the binary tail nodes settle 1.7 to 8.8 times slower.
     - Binary lines routed for their own span, at most twice a unary line's capacitance per unit.
     - Not built yet (pending key L2). The timing slice already loads every line with its own extracted capacitance (M4), so the model carries today's binary lines.
   * - L3
     - major
     - Upper metal covers the source gates of mirrored quarter-cells differently, a systematic error that the mirror placement cannot cancel.
     - Equal cover over all four quarter-cells of every source, or none.
     - Not built yet (pending key L3).
   * - L4
     - major
     - No substrate tie around the array's n-well, and metal density of 5 to 30 % against the kit's 35 %.
     - A p+ ring on a new VSS port, and the block's own fill copied slot by slot by translation, with density checked on the cell.
     - Not built yet (pending key L4).
   * - L5
     - minor
     - Ports carry text only, and the trunks leave in a fixed order that the switch row must follow.
     - Pin shapes on every port, and fogs_switch placed in the trunk order.
     - Not built yet (pending key L5).
   * - M1
     - major
     - model_inl_error_lsb compares DC values only, so a model with zero delays passes every row.
     - In its runs without mismatch the linearity testbench simulates fogs_core at transistor level through a full-scale step and the 127 to 128 transition, and runs the model on the same codes.
     - Rows model_settling and model_glitch at every corner (1.4 to 2.5 % and 0.054 to 0.061 pV*s in the CI run of commit 4d65896).
   * - M2
     - major
     - The model's load lacked the 150 fF output wire of fogs_core, so its settling was 0.075 ns short at slow.
     - The model's load is 2.15 pF on each side.
     - Row model_settling, and tests/test_model.py, which holds the model's pole to 75 ohm times 2.15 pF.
   * - M3
     - major
     - model_sfdr_dbc is set by quantisation and does not move for 50 ps of skew.
     - The linearity testbench prints model_excess_dbc at slow, the largest spur of the model less the ideal held record, and ``make spectrum`` compares a 256-sample sine through the whole circuit with the model.
     - model_excess_dbc in every run at slow (-85.1 dBc without mismatch and -69.9 dBc on the worst of the 8 seeds in the CI run of commit 4d65896), tests/test_model.py with a known added tone, and the spectrum run of the model document (61.29 dBc on the transistors, 60.91 dBc on the model).
   * - M4
     - major
     - The timing slice fed ideal sources without the element lines and copied T1's timing to T2 to T15.
     - Each line carries its capacitance from the extracted array, and all 19 elements switch in one transient, each with its own instant, edge and glitch charge.
     - The timing slice of every linearity run, tests/test_linearity_bench.py (line capacitance read from a netlist, a net without capacitors refused), and rows model_settling and model_glitch.
   * - M5
     - minor
     - The flow's hold check was measured against the previous fall and met by any path, and the co-simulation buffers were not the cell that the flow places.
     - A rising-edge minimum output delay of 0.15 ns, checked for every output by fogs/flow.py, and sg13g2_buf_1 in the co-simulation, as in the routed netlist.
     - Row hold_slack (0.216 ns at fast on B[1] against the rising-edge check), tests/test_flow.py with a real report of the old bound, which is refused.
   * - P1
     - critical
     - A wake-up testbench clocked for a microsecond would cost about 45 CPU-minutes a corner.
     - The powerdown testbench clocks 2 periods before power-down, 10 in it and 4 after PD falls, then holds CLK low while the bias settles.
     - Testbench powerdown, about 140 s of CPU at slow (README, Run time). The whole of CI still misses its budget, which stands on signoff/pending (run_time).
   * - P2
     - critical
     - Once fogs_switch and fogs_bias have layout keys, a patch to their schematics reaches no simulation, so the planted circuit faults would no longer be caught.
     - The faults move into the layout scripts of the blocks that they hit.
     - Not built yet (pending key P2). Today every circuit fault patches a schematic that the testbenches simulate, and each is caught.
   * - P3
     - major
     - In power-down the start-up chain stays on and sinks from VBC against the pull-up, and the outside sink pulls an open IREF below VSS.
     - PD opens the start-up chain at its top and grounds the kick node, cuts the reference branch from IREF, and ties IREF to VSS through an hv NMOS.
     - Row powerdown_current at every corner (3.7, 6.2 and 3.1 uA at typical, slow and fast in the CI run of commit 4d65896) and the crossings Q1 to Q5 of the corner crossings document.
   * - P4
     - major
     - Holding the encoder at code 0 with CLK running costs about 40 uA at slow, which the RTL co-simulation cannot show.
     - The kit's clock-gating cell on the register clock and D held at the register; the driver gates its own clock chain with a latch and gate at transistor level.
     - Row encoder_powerdown (2.8 uA, larger of slow and fast, from report_power on the routed netlist) and row powerdown_current, which holds the driver's gated chain.
   * - P5
     - major
     - A rail-to-rail level shifter puts 3.6 V across hv gates at AVDD 3.6 V, and with DVDD absent the bias could run with the switch gates at 0 V.
     - The shifter's low side stops one threshold above a shield reference, and a detector on AVDD holds the bias in power-down while DVDD is absent.
     - Rows startup_hv_gate, startup_lv_device, powerdown_hv_gate_run and powerdown_hv_gate_asleep at every corner, and runs Q3 to Q5 of the corner crossings document with DVDD at 0 V.

Last reading of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - I1
     - major
     - A powerdown testbench that entered power-down from time zero would leave the flip-flops at their metastable point.
     - Two periods with PD low until code 0 is latched.
     - Testbench powerdown, its gate pairs at four instants.
   * - I2
     - major
     - A spectrum plot made by ``make datasheet`` would need the spectrum run, which CI does not make.
     - ``make spectrum`` draws its own plot, which is committed and cited by the datasheet.
     - ``make test`` on a clean clone.
   * - I3
     - major
     - Comparing the cheaper linearity testbench with older figures fails on any new device, because every device changes the mismatch draws after it.
     - Old and new testbench run on one netlist.
     - The comparison in the README, Run time.
   * - I4
     - major
     - One CPU budget for this step and the next would let this one spend it all.
     - 75 CPU-minutes and 15 minutes of wall time before the blocks are drawn.
     - /usr/bin/time around .ci/run in the closing run (README, Run time): 136.5 CPU-minutes and 22.3 minutes, over the budget, so it stands on signoff/pending (run_time).
   * - I5
     - major
     - Reference fingers drawn from the unit finger give 3 or 4 unit widths, and one identical driver slice cannot match the binary slices.
     - Reference fingers at the schematic's widths, and one slice with its drivers' width as a parameter.
     - Not built yet (pending key fogs_bias_layout and fogs_driver_layout).
   * - I6
     - minor
     - A capacitance-only extraction makes the clock arrival spread zero for any spine.
     - The driver's own configuration extracts with resistance.
     - Not built yet (pending key fogs_driver_layout).

Review of the power-down release and of the mended plan
-------------------------------------------------------

The figures in this table come from ``signoff sim`` runs of the reworked bias at the three corners of CI (schematic bias, switches and drivers, extracted array), made before the closing run, and are repeated by every CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - critical
     - At AVDD 3.6 V the array cascodes had 3.50 to 3.60 V from gate to drain in power-down, xst, xlnb, xnm and xcopy 3.46 to 3.60 V, and the off pull-downs xrn, xrnd, xlna and xlnd 3.60 V while running, while the rows measured the gate against the source side only (3.11 V).
     - fogs.oxide takes every gate against both diffusions for every device of the named blocks, from the simulated netlist and the testbench's raw file. fogs_bias holds VBC one xdio drop below AVDD in power-down, stacks an NMOS protection device on guard under every PMOS protection device, and protects xcopy with xcp.
     - Rows startup_hv_gate (3.06 V at fast), startup_lv_device (1.32 V), powerdown_hv_gate_run and powerdown_hv_gate_asleep (3.07 and 3.08 V at fast), oxide_settled_hv (3.18 V at fast and 125 C) and oxide_settled_lv (1.32 V); tests/test_oxide.py.
   * - V2
     - major
     - CI took 165 CPU-minutes and 27.3 minutes on a clean clone against 75 and 15.
     - The timing slice and the model's sine only where a row reads them, one DC sweep for the whole linearity session, reltol 1e-3 in the function, step, glitch, power and fullscale testbenches, and redundant operating points removed, each shown on one netlist to move its figures by less than a tenth of their margin.
     - /usr/bin/time around .ci/run in the closing run (README, Run time), and the run_time row of signoff/pending while the budget is missed.
   * - V3
     - minor
     - The datasheet said that the flip-flops keep code 0 in power-down, which only the testbench's entry from code 0 made true.
     - The datasheet says that they keep the code latched before entry. The powerdown testbench enters from code 90.
     - Row powerdown_gates: the gate pairs must steer code 90 from the first falling edge in power-down to the PD fall, then 255.
   * - V4
     - minor
     - ``make spectrum`` and the power-down crossings Q1 to Q5 were run on an older bias.
     - Both rerun on the reworked bias.
     - doc/corners.rst (Power-down) and doc/model.rst (Spectrum), each with its command and CPU time.
   * - V5
     - minor
     - At wake-up at slow the output overshot to 5.6 mA, 40 % over full scale, because VBC started at AVDD.
     - VBC starts one xdio drop below AVDD, so the reference cascode conducts as soon as VBP falls. The powerdown testbench prints wake_overshoot_pct.
     - powerdown testbench: 0.15, 0.14 and 0.11 % at typical, slow and fast.
   * - V6
     - minor
     - An ideal 50 uA sink pulled the momentarily open IREF pin to -0.56 V at slow.
     - The clocked testbenches with the encoder sink IREF through an NMOS mirror, as the startup testbench does, and the powerdown testbench prints the lowest pin voltage (iref_min_v).
     - powerdown testbench: -0.074, -0.064 and -0.083 V at typical, slow and fast.
   * - X1
     - major
     - xcopy had VBP (AVDD) on its gate and ncopy near VSS on its drain in power-down.
     - xcp between xcopy and ncopy, gate on guard, in a well of its own, so the drain of xcopy stays below 2.43 V (1.92 V at ss and 125 C) and xcopy stays saturated at slow.
     - Row oxide_settled_hv; startup row at every corner.
   * - X2
     - major
     - VBC had only a narrow window in power-down, and left to leakage it settled 0.2 to 0.3 V below AVDD.
     - The VBC clamp (xcr, xcm, xcq, xcl) holds VBC one xdio drop below AVDD with a defined current of 58 to 94 nA through xdio.
     - settled testbench: powerdown_avdd_less_vbc_v 0.47 to 0.77 V and powerdown_diode_ua 0.057 to 0.094 uA over the six runs of CI; row oxide_settled_hv.
   * - X3
     - major
     - The NMOS protection devices needed a reference present in every state, and no CI run held DVDD absent for long.
     - guard, from a long PMOS diode into two NMOS diodes on AVDD, 1.0 to 1.5 V in every state. The startup testbench holds DVDD at 0 V for 10 us.
     - Rows dvdd_absent_current (0.15 to 0.44 uA) and dvdd_reverse (0.0045 to 0.0064 mA), and the gate rows over that power-up.
   * - X4
     - major
     - The three linearity levers alone could not reach 75 CPU-minutes.
     - The transient testbenches' tolerances and redundant operating points are levers too, each shown not to move its figures; a budget still missed stays pending with its attempts.
     - README, Run time.
   * - X5
     - major
     - An operating point that falls back to a transient from zero keeps unsettled leakage nodes, and ff at 125 C was not a corner of CI.
     - The settled testbench fails on that fallback, solves every state from two starts that must agree within 10 mV, and runs at -40 and 125 C at every corner with AVDD at 3.6 V.
     - Rows oxide_settled_hv and oxide_settled_lv; the starts agreed within 0.001 mV in the six runs of CI.
   * - X6
     - minor
     - After microseconds of power-down VBC arrives after VBP, so the output overshoots full scale by over 0.15 % and wakes later.
     - None, no row is missed; the documents bound both to ten periods.
     - No testbench holds PD longer.
