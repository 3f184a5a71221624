Corner crossings and long mismatch run
======================================

The three corners of CI pair slow transistors with a hot die and low supplies, and fast transistors with a cold die and high supplies. The crossings on this page put the extremes together the other way, and set the kit's resistor and capacitor corners against the transistors. Each was run once, by hand and outside CI. The long mismatch run repeats the linearity testbench over 64 seeds at two corners. The crossings C1 to C3, the switch figures of runs R1 and R2 and the long mismatch run simulate the extracted array (build/layout/fogs_array.gds, capacitance only) with the schematics of the other blocks, at commit 2ddb471. The driver runs C4 and C5 come from the schematic netlists of commit 4b2c983. All of these were made with the former switches, whose n-wells sat on their common sources (Switch saturation). Runs S2 to S7 of that section were made on the present switches, and S1 on the first attempt at them. None comes from the model. Each command also had ``--out`` with a folder of its own, and its CPU time is that of the whole command under ``/usr/bin/time``.

Crossings
---------

===============================  =======  ===========  ========  ========  ==========================
Crossing                         Process  Temperature  AVDD (V)  DVDD (V)  Resistors, capacitors, HBT
===============================  =======  ===========  ========  ========  ==========================
slow and cold                    ss       -40 C        3.0       1.08      wcs, wcs, wcs
fast and hot, low supply         ff       125 C        3.0       1.08      bcs, bcs, bcs
slow transistors, fast passives  ss       125 C        3.0       1.08      bcs, bcs, wcs
fast transistors, slow passives  ff       -40 C        3.6       1.32      wcs, wcs, bcs
===============================  =======  ===========  ========  ========  ==========================

The first two are the slow and the fast corner of signoff/fogs.toml with the temperature and supplies moved by ``--at``. The last two keep the supplies and temperature of the slow and the fast corner and swap their resistor and capacitor corners. They are the corners slow_best_passives and fast_worst_passives of corners/crossings.toml, a configuration that includes signoff/fogs.toml and adds only these two corners. It sits outside signoff/, so CI never runs it.

===  =====================================================================================================  =======
Run  Command                                                                                                CPU (s)
===  =====================================================================================================  =======
C1   ``signoff sim signoff/fogs.toml fullscale step startup linearity --corner slow --at temp=-40``
     ``--samples 0 -j 3``                                                                                   345
C2   ``signoff sim signoff/fogs.toml fullscale step startup linearity --corner fast --at temp=125``
     ``--at vdd=3.0 --at dvdd=1.08 --samples 0 -j 2``                                                       218
C3   ``signoff sim corners/crossings.toml fullscale step startup linearity``
     ``--corner slow_best_passives,fast_worst_passives --samples 0 -j 3``                                   558
C4   ``signoff sim signoff/fogs.toml driver --corner fast --at temp=125 --at dvdd=1.08``                    41
C5   ``signoff sim signoff/fogs.toml driver --corner fast --at temp=125``                                   42
===  =====================================================================================================  =======

``--samples 0`` leaves out the rows with mismatch, so the linearity testbench runs once, on the gradient alone. Runs C4 and C5 add the timing of fogs_driver at the fast and hot crossings, and the fogs_driver document gives it under Corner crossings.

Every row that these testbenches measure is met at every crossing.

====================  =================================  ===============  =============  =============  =============  =============
Row                   Figure                             Limit            Slow and cold  Fast and hot,  Slow           Fast
                                                                                         low supply     transistors,   transistors,
                                                                                                        fast passives  slow passives
====================  =================================  ===============  =============  =============  =============  =============
full_scale            fullscale.current_ma               3.88 to 4.12 mA  4.007          4.009          4.006          4.009
fullscale_gates       fullscale.gate_faults              0                0              0              0              0
settling              step.settling_ns                   4 ns             1.23           1.18           1.22           1.14
step_gates            step.gate_faults                   0                0              0              0              0
startup               startup.time_us                    5 us             0.284          0.257          0.312          0.219
startup_hv_gate       startup.hv_vgs_max_v               3.3 V            2.29           2.38           2.56           2.14
startup_lv_device     startup.lv_max_v                   1.65 V           1.04           1.11           1.05           1.26
inl_gradient          linearity.inl_lsb, gradient alone  0.2 LSB          0.055          0.042          0.040          0.058
inl_gradient_rowcol   linearity.inl_rowcol_lsb           printed          0.210          0.161          0.153          0.222
element_self_check    linearity.element_check            1e-4             1.9e-8         3.2e-9         2.2e-8         1.6e-8
gradient_sensitivity  linearity.sensitivity_error_pct    -0.5 to 0.5 %    -0.039         -0.024         -0.022         -0.043
source_margin         linearity.source_margin_v          0.2 V or more    0.503          0.664          0.657          0.540
cascode_margin        linearity.cascode_margin_v         0.2 V or more    1.089          0.940          0.782          1.797
====================  =================================  ===============  =============  =============  =============  =============

The unit output resistance (linearity.unit_output_mohm, budget 30 Mohm or more) is 10060, 66.6, 84.2 and 1991 Mohm in the same order. The linearity testbench holds no resistor and measures at DC, so with slow transistors its figures are those of the slow corner, whatever the passives. The rows function, glitch and power, the switch row of the next section, the rows with mismatch (inl, dnl) and the rows of the model were not run at the crossings.

Switch saturation
-----------------

The on switch stays in saturation while the output is below its gate voltage (0 V) plus its threshold. The budget keeps the output 50 mV below the lv threshold at every corner (FOGS architecture, Budgets). The fullscale testbench prints, at code 255, the largest IOUTP voltage over the last nanosecond before the third falling edge (output_v), the threshold of switch xp1 of element 1 from the model at the end of the run (switch_vth_v), their difference (switch_margin_v), and its source-drain voltage less the model's Vdsat (switch_saturation_v). The row switch_margin holds switch_margin_v to 0.05 V or more at the three corners of CI.

Every switch pair of fogs_switch has its n-well on DVDD, and the switches carry 0.75 um of width per LSB (12 um in four fingers for a unary element), at the minimum length. With the well above the source, body effect raises the threshold of the on switch, and the wider switch puts its source lower, about 0.74 V at typical (fogs_driver, run N), which adds to the body effect. A longer switch would not help, because the threshold of sg13_lv_pmos falls with length in this kit. The budget is met at every corner and crossing below, with 58 mV at ff and 125 C with the low supplies, where it was missed before.

=======================================  ===  ========  ============  ===============  ===================
Corner or crossing                       Run  output_v  switch_vth_v  switch_margin_v  switch_saturation_v
=======================================  ===  ========  ============  ===============  ===================
typical                                  S5   0.3005    0.484         0.183            0.181
slow                                     S5   0.3005    0.468         0.167            0.161
fast                                     S5   0.3007    0.483         0.182            0.181
slow and cold                            S6   0.3006    0.561         0.260            0.274
fast and hot, low supply                 S2   0.3007    0.358         0.058            0.034
fast and hot (ff, 125 C, 3.6 V, 1.32 V)  S3   0.3008    0.386         0.085            0.059
slow transistors, fast passives          S7   0.3005    0.468         0.167            0.161
fast transistors, slow passives          S7   0.3007    0.483         0.182            0.182
=======================================  ===  ========  ============  ===============  ===================

Attempts
~~~~~~~~

Before the change each pair's n-well was tied to its common source and the switches had 0.5 um of width per LSB. Runs R1 and R2 and the crossings C1 to C3 measured that circuit, and the row held at the three corners of CI but not at ff and 125 C.

=======================================  ===  ========  ============  ===============  ===================
Corner or crossing, former switches      Run  output_v  switch_vth_v  switch_margin_v  switch_saturation_v
=======================================  ===  ========  ============  ===============  ===================
typical                                  R1   0.3005    0.421         0.121            0.143
slow                                     R1   0.3005    0.421         0.121            0.141
fast                                     R1   0.3007    0.402         0.101            0.122
slow and cold                            C1   0.3006    0.524         0.223            0.256
fast and hot, low supply                 C2   0.3007    0.292         -0.008           -0.006
fast and hot (ff, 125 C, 3.6 V, 1.32 V)  R2   0.3008    0.292         -0.008           -0.007
slow transistors, fast passives          C3   0.3005    0.421         0.121            0.141
fast transistors, slow passives          C3   0.3007    0.402         0.101            0.122
=======================================  ===  ========  ============  ===============  ===================

At ff and 125 C the threshold fell to 0.292 V, below the full-scale output of 0.301 V, so the switch left saturation at the top of the swing whatever the supply, and the budget was missed by 58 mV. Two attempts were made on the switches, each run first with the fullscale testbench at the fast and hot crossing with low supplies. Only an attempt that met the row there went on to the other testbenches.

=======  ==========================================================  ===  ===============  ===============================
Attempt  Change                                                      Run  switch_margin_v  Outcome
=======  ==========================================================  ===  ===============  ===============================
1        n-wells on DVDD instead of the common sources, widths kept  S1   0.049            missed by 0.9 mV, not run
                                                                                           further
2        n-wells on DVDD, and 0.75 um of width per LSB instead of    S2   0.058            met, every row below met, kept
         0.5 um, with the driver's dummy load widened alike
=======  ==========================================================  ===  ===============  ===============================

In attempt 1 body effect raised the threshold to 0.350 V (run S1), 57 mV above the former switch. The source of the on switch sits at its own source-gate voltage, not far below DVDD at the low end of its range, so the reverse bias of the well and with it the body effect stay small. Attempt 2 lowers that source by widening every switch by half, and the threshold rises to 0.358 V. A raised on-level of the switch gates and an sg13_hv_pmos switch were not tried, because attempt 2 met every row.

With attempt 2 every row that these testbenches measure holds at the three corners of CI and at the fast and hot crossing with low supplies.

====================  =================================  ===============  =======  =======  =======  =============
Row                   Figure                             Limit            Typical  Slow     Fast     Fast and hot,
                                                                                                     low supply
====================  =================================  ===============  =======  =======  =======  =============
full_scale            fullscale.current_ma               3.88 to 4.12 mA  4.007    4.006    4.009    4.009
fullscale_gates       fullscale.gate_faults              0                0        0        0        0
switch_margin         fullscale.switch_margin_v          0.05 V or more   0.183    0.167    0.182    0.058
settling              step.settling_ns                   4 ns             1.19     1.26     1.15     1.19
step_gates            step.gate_faults                   0                0        0        0        0
step_encoder          step.encoder_faults                0                0        0        0        0
glitch (stretch)      glitch.area_pvs                    5 pV*s           0.244    0.252    0.234    0.255
glitch_gates          glitch.gate_faults                 0                0        0        0        0
startup               startup.time_us                    5 us             0.245    0.364    0.162    0.272
startup_hv_gate       startup.hv_vgs_max_v               3.3 V            2.33     2.55     2.15     2.38
startup_lv_device     startup.lv_max_v                   1.65 V           1.20     1.08     1.32     1.08
inl_gradient          linearity.inl_lsb, gradient alone  0.2 LSB          0.050    0.040    0.058    0.042
element_self_check    linearity.element_check            1e-4             4.8e-9   9.6e-9   3.2e-8   8.0e-9
gradient_sensitivity  linearity.sensitivity_error_pct    -0.5 to 0.5 %    -0.032   -0.022   -0.043   -0.024
source_margin         linearity.source_margin_v          0.2 V or more    0.585    0.658    0.540    0.663
cascode_margin        linearity.cascode_margin_v         0.2 V or more    1.315    0.800    1.769    0.934
====================  =================================  ===============  =======  =======  =======  =============

The startup testbench now also takes the gate, source and drain of every switch against its well on DVDD. A gate at 0 V therefore sees the whole of DVDD across its oxide, as every lv PMOS of fogs_driver does. At the top of the DVDD range that is 1.32 V, which reaches the budget for lv gate to n-well (FOGS architecture, Budgets) and stays below the 1.65 V of the process specification and of row startup_lv_device. While AVDD is up and DVDD is not, the common sources forward-bias the wells into DVDD. The testbench prints the largest current into DVDD over its four power-up orders (startup.dvdd_reverse_ma): 0.0027, 0.025 and 0.0038 mA at typical, slow and fast, and 0.0027 mA at the crossing. The start-up times in the table above are within 0.01 us of those of the CI run that the FOGS README reports.

The unit output resistance (linearity.unit_output_mohm, budget 30 Mohm or more) is 2388, 56.5 and 1247 Mohm at typical, slow and fast, and 45.1 Mohm at the fast and hot crossing with low supplies, where it was 66.6 Mohm before the change. The drains of all 38 switches now face DVDD through their well junctions, whose leakage changes with the output voltage and is the likely cause. It was not measured on its own. The same junctions couple DVDD to IOUTP and IOUTN alike, so noise on DVDD reaches the outputs in common mode. Every testbench holds DVDD ideal, so this coupling was not simulated. The wider switches also load the unary gate lines more, and the binary elements of fogs_driver now cross up to 8.7 ps before the unary ones (fogs_driver, Present switches).

The figures of this section come from the runs below, made on the files committed with this page, with the extracted array (capacitance only) and the schematics of the other blocks. Runs S2 to S7 were made before the comments of spice/fogs_switch.spice took their present wording, on the same devices and nets, and S2 repeated on the final files gave the same figures. S1 had the present nets and the former widths. ``--samples 0`` leaves out the rows with mismatch, so the linearity testbench ran once at each corner, on the gradient alone. The rows function and power and the rows with mismatch (inl, dnl, model_inl, sfdr) were not run for this change, and the crossings C1 to C3 were repeated with the fullscale testbench alone (S6, S7). The noise testbench at typical and the array testbench of signoff/fogs_array.toml at typical ran once each on the final files to show that their decks still work with the new DVDD port (S8, S9). The array testbench gave 0.050 LSB for array_inl_gradient.

===  =====================================================================================================  =======
Run  Command                                                                                                CPU (s)
===  =====================================================================================================  =======
R1   ``signoff sim signoff/fogs.toml fullscale --corner typical,slow,fast -j 1``                            89
R2   ``signoff sim signoff/fogs.toml fullscale --corner fast --at temp=125 -j 1``                           23
S1   ``signoff sim signoff/fogs.toml fullscale --corner fast --at temp=125 --at vdd=3.0``
     ``--at dvdd=1.08 -j 1``                                                                                27
S2   ``signoff sim signoff/fogs.toml fullscale --corner fast --at temp=125 --at vdd=3.0``
     ``--at dvdd=1.08 -j 1``                                                                                38
S3   ``signoff sim signoff/fogs.toml fullscale --corner fast --at temp=125 -j 1``                           33
S4   ``signoff sim signoff/fogs.toml step glitch startup linearity --corner fast --at temp=125``
     ``--at vdd=3.0 --at dvdd=1.08 --samples 0 -j 2``                                                       334
S5   ``signoff sim signoff/fogs.toml fullscale step glitch startup linearity --corner typical,slow,fast``
     ``--samples 0 -j 2``                                                                                   1508
S6   ``signoff sim signoff/fogs.toml fullscale --corner slow --at temp=-40 -j 1``                           32
S7   ``signoff sim corners/crossings.toml fullscale --corner slow_best_passives,fast_worst_passives -j 1``   52
S8   ``signoff sim signoff/fogs.toml noise --corner typical -j 1``                                          10
S9   ``signoff sim signoff/fogs_array.toml array --corner typical -j 1``                                    46
===  =====================================================================================================  =======

Power-down
----------

The powerdown testbench (fogs_bias, Power-down) was run by hand on the reworked bias at the two crossings of the first table that bear most on it, and with DVDD held at 0 V while AVDD is up, where the DVDD detector alone must hold the bias in power-down. ``--at dvdd_absent=1`` holds DVDD, PD and CLK at 0 V for the whole run, and the testbench then prints the AVDD and DVDD currents over the same window (absent_avdd_ua, absent_dvdd_ua) and the gate figures of fogs.oxide, whose split into run and power-down then follows the PD source alone. Nothing is clocked and nothing wakes in that case, so the rows wake_up, powerdown_current and powerdown_gates get no value from these runs, and signoff reports them as not measured. All runs simulate the extracted array (capacitance only) with the schematics of the other blocks and the encoder in Icarus. The time of each run is from its run folder, with up to seven other runs on the machine.

===  ====================================================================================  ========
Run  Command                                                                               Time (s)
===  ====================================================================================  ========
Q1   ``signoff sim signoff/fogs.toml powerdown --corner slow --at temp=-40``               386
Q2   ``signoff sim signoff/fogs.toml powerdown --corner fast --at temp=125 --at vdd=3.0``
     ``--at dvdd=1.08``                                                                    206
Q3   ``signoff sim signoff/fogs.toml powerdown --corner fast --at dvdd_absent=1``          109
Q4   ``signoff sim signoff/fogs.toml powerdown --corner typical --at vdd=3.6``
     ``--at dvdd_absent=1``                                                                116
Q5   ``signoff sim signoff/fogs.toml powerdown --corner slow --at vdd=3.6``
     ``--at dvdd_absent=1``                                                                131
===  ====================================================================================  ========

==============================  =========  =============  ==============  ==============  ==============  ==============
Figure                          Limit      Slow and cold  Fast and hot,   DVDD absent,    DVDD absent,    DVDD absent,
                                                          low supply      fast, 3.6 V     typical, 3.6 V  slow, 3.6 V
                                           (Q1)           (Q2)            (Q3)            (Q4)            (Q5)
==============================  =========  =============  ==============  ==============  ==============  ==============
powerdown.wake_up_us            1 us       0.410          0.429
powerdown.wake_overshoot_pct               0.20           0.13
powerdown.powerdown_current_ua  10 uA      3375           11.3
powerdown.powerdown_avdd_ua                3373           8.47            0.44            0.33            0.30
powerdown.powerdown_dvdd_ua                2.02           2.80            0.0000019       0.0000020       -0.00054
powerdown.hv_gate_run_v         3.3 V      3.00           2.63            3.06            3.08            3.15
powerdown.hv_gate_powerdown_v   3.3 V      3.13           2.63            3.06            3.08            3.15
powerdown.iref_min_v                       -0.055         -0.075          0.000           0.000           0.000
powerdown.gate_faults           0          0              0
==============================  =========  =============  ==============  ==============  ==============  ==============

In the three runs with DVDD absent the currents are absent_avdd_ua and absent_dvdd_ua. The AVDD current stays below 0.5 uA, so the bias and the array are off, and no current flows into the dead DVDD.

Both clocked crossings miss the power-down current. At fast, 125 C and the low supplies (Q2) the window of 20 to 50 ns after the PD rise holds the recharge of VBC through xdio, as at the slow corner of CI. At slow and -40 C (Q1) the level shifter flips only 35 to 45 ns after the PD rise, because PD drives the stacked pull-down of wake with barely a threshold at DVDD 1.08 V, so VBP reaches AVDD at the end of the window and the array draws its full current through it. Power-down is reached, the gate figures hold and wake-up meets its row, but the entry is far slower than the four periods that the testbench allows. A stronger pull-down with a weaker latch mended Q1 (14.7 uA) and broke the startup and settled testbenches elsewhere (Design failures), so the case stands on signoff/pending as powerdown_slow_cold.

Long mismatch run
-----------------

The linearity testbench was run with 64 mismatch seeds at the typical and the slow corner on the extracted array, by ``make montecarlo MONTECARLO_JOBS=7``. signoff added one run without mismatch at each corner, so the command made 130 runs. It took 15556 s of CPU time and 39 minutes on seven cores. The target empties build/montecarlo, runs the command below and then benches/montecarlo.py, which writes the table below, writes every seed's INL and DNL to build/montecarlo/seeds.csv, and fails when a seed has no value or breaks a limit. Seeds 1 to 8 are the draws of the inl and dnl rows in CI, and their worst values equal those of the ``.ci/run`` of commit b938ad1 (FOGS, Results). No seed breaks either limit.

An earlier run of the same command on the schematic array of commit 4b2c983 (ng=4 quarter-cells, estimated wire loads, ``-j 2``, 4715 s of CPU) gave a worst INL of 0.218 and 0.193 LSB and a worst DNL of 0.177 and 0.158 LSB at typical and slow. The extracted array draws mismatch for every finger on its own, so the two runs see different draws of the same statistics.

.. include:: montecarlo.inc
