Design review
=============

The plan was reviewed against the specification before design work started, and again by a second reading of the plan. Each entry below is a failing case that the review showed, with its severity, the fix or the reason for none, and the test or run of this project that covers it. "Not built yet" means that the part that would carry the test does not exist, and the case stands on signoff/pending.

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
     - Row element_self_check (linearity.element_check), and tests/test_linearity_bench.py, where element currents of one mismatch draw against the sweep of another must be refused. The model is not built yet.
   * - R3
     - major
     - A DC operating point leaves a symmetric latch at its metastable point, so both switches of a pair half conduct and full scale reads about half.
     - Every testbench with flip-flops is a transient from a converged operating point that clocks them twice before measuring. A failed explicit ``op`` voids the run, and a gate pair not within 10 % of its rails at a measuring instant fails the testbench's gate row (benches/gate_pairs.spice, shared by every clocked testbench).
     - Rows function_gates, fullscale_gates, step_gates, glitch_gates and power_gates, and the planted fault driver_output_swapped, which leaves one switch gate floating and must fail fullscale_gates. The static sweep holds no latches.
   * - R4
     - major
     - A single latch on the falling edge is transparent while CLK is high, so the output moves after the rising edge and settling measured from the fall is negative.
     - Each element of fogs_driver is a master-slave flip-flop triggered on the falling edge.
     - step testbench prints the falling edges that it measures from (step.edge_up_ns, step.edge_down_ns). The fast-corner function run with the encoder acting is not built yet.
   * - R5
     - major
     - The locked configuration is of kind models and judges no layout, so extracted rows would run on an array that no LVS matched.
     - The drawn array gets its own configuration of kind analog.
     - Not built yet. The extracted rows run on the schematic and say so, and the array layout stands on signoff/pending.
   * - R6
     - major
     - A gradient source found by the drain net shifts only part of a split source, and with resistive extraction the net names vanish and the gradient silently disappears.
     - fogs/gradient.py selects sg13_hv_pmos devices by gate on VBP and diffusions on AVDD and a quarter-cell net in either order, checks the summed widths, and the testbench checks that 10 mV on the four quarter-cells of one source moves it by the change that their own gm/Id predicts, within 0.5 % (3.3 % at typical, 2.7 % at slow).
     - tests/test_gradient.py (swapped terminals, split fingers, missing net, wrong width) and row gradient_sensitivity. The extracted array is not built yet.
   * - R7
     - major
     - With VBC held at AVDD by its decoupling and a cascoded copy branch, the bias loop stays dead at power-up.
     - The copy branch is uncascoded and a start-up device pulls VBC down until the copy conducts.
     - Row startup in both supply orders with IREF before and after AVDD, and rows startup_hv_gate and startup_lv_device.
   * - R8
     - major
     - Sampling the model 16 times a period lets 10 ps of skew move the SFDR by 8 dB.
     - The model output is averaged over each sixteenth of a period from exact event times.
     - tests/test_linearity.py, where one element 10 ps late moves the spur by the computed amount. The model itself is not built yet.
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
     - Not built yet (encoder and its exhaustive bench).
   * - R12
     - minor
     - At fast process, hot and low supply the lv threshold nears the 0.31 V full-scale output and the switches leave saturation.
     - Minimum-length switches, and the crossing is run before the corners close.
     - Not built yet (the crossing run belongs to the corner work).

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
     - Not built yet (array layout). On the schematic the positions come from fogs/sequence_table.csv, which is what the layout must follow.
