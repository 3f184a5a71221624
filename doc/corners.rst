Corner crossings and long mismatch run
======================================

The three corners of CI pair slow transistors with a hot die and low supplies, and fast transistors with a cold die and high supplies. The crossings on this page put the extremes together the other way, and set the kit's resistor and capacitor corners against the transistors. Each was run once, by hand and outside CI. The long mismatch run repeats the linearity testbench over 64 seeds at two corners. The crossings C1 to C3, the switch figures of runs R1 and R2 and the long mismatch run simulate the extracted array (build/layout/fogs_array.gds, capacitance only) with the schematics of the other blocks, at commit 2ddb471. The driver runs C4 and C5 come from the schematic netlists of commit 4b2c983, whose fogs_driver and fogs_switch differ from the present ones in comments only. None comes from the model. Each command also had ``--out`` with a folder of its own, and its CPU time is that of the whole command under ``/usr/bin/time``.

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

=======================================  ===  ========  ============  ===============  ===================
Corner or crossing                       Run  output_v  switch_vth_v  switch_margin_v  switch_saturation_v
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

===  ================================================================================  =======
Run  Command                                                                           CPU (s)
===  ================================================================================  =======
R1   ``signoff sim signoff/fogs.toml fullscale --corner typical,slow,fast -j 1``       89
R2   ``signoff sim signoff/fogs.toml fullscale --corner fast --at temp=125 -j 1``      23
===  ================================================================================  =======

At ff and 125 C the threshold of the on switch falls to 0.292 V, below the full-scale output of 0.301 V, so the switch leaves saturation at the top of the swing whatever the supply. The 50 mV budget is missed by 58 mV there. At the largest full-scale current that the row full_scale allows (4.12 mA, 0.309 V) the output would sit 17 mV above the threshold. At this crossing full_scale, settling and inl_gradient still hold, and the unit output resistance is 66.6 Mohm. The crossing stands on signoff/pending as a missed budget (switch_saturation_crossing), and the circuit has not been changed for it. Mending it needs an on-level of the switch gates above VSS or a switch with a higher threshold, either of which moves the driver and its timing.

Long mismatch run
-----------------

The linearity testbench was run with 64 mismatch seeds at the typical and the slow corner on the extracted array, by ``make montecarlo MONTECARLO_JOBS=7``. signoff added one run without mismatch at each corner, so the command made 130 runs. It took 15556 s of CPU time and 39 minutes on seven cores. The target empties build/montecarlo, runs the command below and then benches/montecarlo.py, which writes the table below, writes every seed's INL and DNL to build/montecarlo/seeds.csv, and fails when a seed has no value or breaks a limit. Seeds 1 to 8 are the draws of the inl and dnl rows in CI, and their worst values equal those of the ``.ci/run`` of commit b938ad1 (FOGS, Results). No seed breaks either limit.

An earlier run of the same command on the schematic array of commit 4b2c983 (ng=4 quarter-cells, estimated wire loads, ``-j 2``, 4715 s of CPU) gave a worst INL of 0.218 and 0.193 LSB and a worst DNL of 0.177 and 0.158 LSB at typical and slow. The extracted array draws mismatch for every finger on its own, so the two runs see different draws of the same statistics.

.. include:: montecarlo.inc
