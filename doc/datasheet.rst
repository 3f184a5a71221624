FOGS datasheet
==============

FOGS is an 8-bit, 200 MS/s current-steering digital-to-analog converter macrocell for the transmit path of a broadband modem on IHP SG13G2. Its four most significant bits switch 15 unary sources of 16 LSB, each split into four quarter-cells placed symmetrically about both axes of the array and switched in the optimized permuting sequence. Its four least significant bits switch binary sources of 8, 4, 2 and 1 LSB. Cascoded PMOS sources on the 3.3 V analog supply steer 4 mA full scale into two 75 ohm loads. Nothing is trimmed.

Block diagram
-------------

::

       D[7:0]  CLK  RST_N  PD  FORMAT
          |     |     |     |     |
         +v-----v-----v-----v-----v---+   DVDD 1.2 V
         | fogs_encoder  sg13g2_stdcell|   register on the CLK rise,
         | two-level thermometer       |   T[15:1], B[3:0]
         +--------------+--------------+
                        | T, B
         +--------------v--------------+
         | fogs_driver                 |   20 flip-flops on the CLK fall,
         | low-crossing gate drivers   |   GP[k], GN[k]
         +--------------+--------------+
                        | GP, GN
  IREF   +--------------v--------------+
  50 uA  | fogs_switch                 |   19 sg13_lv_pmos pairs
    |    +----^------------------+-----+
    |         | IU[15:1] IB[3:0] +------> IOUTP, IOUTN, 75 ohm || 2 pF each
  +-v---------+--+  +------------+--+
  | fogs_bias    |->| fogs_array    |   AVDD 3.3 V
  | VBP, VBC     |  | 18 x 18 slots |
  +--------------+  +---------------+

=============  ==================================================================================
Block          Function
=============  ==================================================================================
fogs_encoder   input register and two-level thermometer decode, synthesised on sg13g2_stdcell
fogs_driver    master-slave flip-flops on the falling CLK edge, drivers whose gate pairs cross low
fogs_switch    differential PMOS current switches in saturation, n-wells on DVDD
fogs_array     cascoded sg13_hv_pmos unit sources, 60 quarter-cells and the binary cells in a dummy ring
fogs_bias      wide-swing cascode mirror of IREF with start-up, decoupled by cap_cmim
=============  ==================================================================================

Pins
----

============  =========  ================  ===================================================
Pin           Direction  Range             Function
============  =========  ================  ===================================================
AVDD          supply     3.0 to 3.6 V      sources and bias
DVDD          supply     1.08 to 1.32 V    encoder, flip-flops and drivers
VSS           ground     0 V               one ground for both supplies
IREF          input      50 uA             reference current drawn out of the pin
D[7:0]        input      DVDD levels       code, D7 the most significant bit
CLK           input      DVDD levels       sample clock, 200 MHz
RST_N         input      DVDD levels       asynchronous reset of the encoder, code 0 while low
PD            input      DVDD levels       power-down, active high, taken and released while CLK is low
FORMAT        input      DVDD levels       low for straight binary, high for two's complement, static
IOUTP, IOUTN  output     0 to 0.31 V       IOUTP carries the code and IOUTN its complement
============  =========  ================  ===================================================

Operating conditions
--------------------

==========================  =====================================
Condition                   Range
==========================  =====================================
analog supply AVDD          3.0 to 3.6 V
digital supply DVDD         1.08 to 1.32 V
junction temperature        -40 to 125 C
reference current IREF      50 uA
load on each output         75 ohm to VSS in parallel with 2 pF
sample clock                200 MHz, 50 % duty cycle
==========================  =====================================

The three corners of sign-off pair typical process with 3.3 V, 1.2 V and 27 C, slow process with 3.0 V, 1.08 V, 125 C and the worst-case passives, and fast process with 3.6 V, 1.32 V, -40 C and the best-case passives. The crossings of process against temperature and supply are covered in the corner crossings document.

Timing
------

The encoder registers D on the rising edge of CLK. The flip-flops of fogs_driver capture its outputs on the following falling edge, and the output changes once per period after that edge. A code registered at a rising edge therefore reaches the output half a period later plus the switching delay, and has settled within the settling time after the falling edge.

==========================================  ================================  ===============================================
Parameter                                   Value                             Source
==========================================  ================================  ===============================================
clock period                                5 ns                              encoder flow constraint
D, RST_N, PD and FORMAT valid before the    1.4 ns (arrival 3.6 ns after the  encoder flow, setup slack 0.63 ns at slow
rising edge                                 previous rise)
encoder to driver                           2.3 ns after the rising edge      encoder flow, falling-edge output constraint
                                            at most
latency, registering rise to output         2.5 ns plus the switching delay   encoder and driver
switching delay after the CLK fall          250 ps slow, 167 ps typical,      model parameters from the timing slice of the
                                            118 ps fast (unary, T1, to the    linearity testbench, without mismatch
                                            50 % point of its output)
output edge, 10 to 90 %                     79 ps slow, 42 ps typical,        as above
                                            43 ps fast (unary, T1)
settling to 0.5 LSB after the CLK fall      see the results table (settling)  step testbench with the encoder acting
==========================================  ================================  ===============================================

The encoder and the flow are described in the fogs_encoder document, the co-simulation of the encoder with the transistors in the encoder co-simulation document, and the driver's own timing in the fogs_driver document.

Power-down and input format
---------------------------

With FORMAT low the code on D[7:0] is straight binary, 0 for the lowest output and 255 for full scale. With FORMAT high it is two's complement, -128 to 127, and D[7] is inverted at the encoder's register, so -128 gives the lowest output, 0 mid-scale and 127 full scale. FORMAT is meant to be tied or set once, not changed while codes are converted.

PD high powers the macrocell down between bursts. It must be taken and released while CLK is low. In power-down the encoder's register clock is stopped by the kit's clock-gating cell, D is held at the register, and the register is cleared to code 0, so toggling data draws no current. fogs_driver stops its own clock buffer chain with a latch and gate that take PD while CLK is low, so its flip-flops keep the code latched before entry. fogs_bias cuts the reference branch from the IREF pin, pulls VBP to AVDD, so every source of the array is off, holds VBC one diode drop (0.47 to 0.77 V) below AVDD with about 0.1 uA, and opens its start-up chain. The IREF pin is then tied to VSS through an hv NMOS, so the outside 50 uA sink draws its current from VSS. With an NMOS mirror as the sink the pin stays between -0.083 V and VSS through power-down and wake-up (powerdown testbench, iref_min_v, at the three corners). While DVDD is absent a detector on AVDD holds the bias in power-down by itself, whatever the level of PD, and the macrocell then draws 0.15 to 0.44 uA from AVDD (startup testbench, 10 us with DVDD at 0 V).

After PD falls, the first code latched is 0 and the next one is the input's, and the output reaches full scale within 0.5 LSB within the wake-up time of the results table, which is set by the bias recharging VBP and the array's gates. After the ten periods of power-down of the powerdown testbench the output overshoots full scale by at most 0.15 % at wake-up (wake_overshoot_pct at the three corners). After a power-down long enough for VBC to reach its clamp level (a few microseconds) the output overshoots full scale by more than 0.15 % and settles within 0.5 LSB later than the wake-up time of the results table. The power-down current of the results table is the mean AVDD and DVDD current of the transistor-level blocks over the last 6 of 10 power-down periods, with CLK running at 200 MHz and D toggling, because the first periods carry the charge of the gate lines. At the slow corner that window still holds the recharge of VBC to its power-down level, which takes about 2 us, so the row misses its limit there (13.2 uA) and stands on the pending list. The settled power-down current of fogs_bias, fogs_array and fogs_switch is 0.3 to 0.5 uA from AVDD at every corner. The encoder is RTL in the co-simulation, so its own power-down current comes from report_power on its routed netlist (row encoder_powerdown), and the sum of both is given under the table.

Every hv gate stays within 3.3 V and every lv gate within 1.65 V of both its diffusions at AVDD 3.6 V, running, in power-down and with DVDD absent, settled and through every power-up order (rows startup_hv_gate, startup_lv_device, powerdown_hv_gate_run, powerdown_hv_gate_asleep, oxide_settled_hv and oxide_settled_lv).

Results
-------

The table lists every row of sign-off at every corner with its limit. Where a row draws mismatch, the figure is the worst of its 8 seeds. "Extracted array" means that fogs_array was simulated from its drawn layout, extracted with capacitance only, and the other blocks from their schematics with estimated wire loads. "Model" means the real-number model model/fogs_dac.sv in Icarus with parameters from the linearity testbench of the same corner and seed. The figures, the timing above and the plots below come from one run of ``.ci/run`` in a fresh clone of commit be94240 (``make test``), whose last step, ``make datasheet``, wrote this table and the plots from that run's folder build/signoff.

.. include:: datasheet_results.inc

Stretch rows are printed and gate nothing. fogs_array has a configuration of its own (signoff/fogs_array.toml) with DRC, LVS and the row array_inl_gradient. The encoder rows are judged once, at no corner, and stand in the Typical column, because the encoder testbench runs in Icarus and the flow times its own slow and fast corners.

Static linearity
----------------

.. image:: plots/inl_dnl.png

INL and DNL of the seed that binds the inl row, from the 256-code DC sweep of the extracted array with the threshold gradient (4 mV edge to edge along each axis and a 3 mV bowl) and the kit's mismatch. The long mismatch run of 64 seeds at typical and slow is in the corner crossings document.

Full-scale step
---------------

.. image:: plots/step.png

Differential output current of the step testbench at the typical corner, with the encoder acting, from code 0 to 255 and back. The time axis starts at the falling CLK edge at the pin that latches each step. The band is 0.5 LSB about the final value and the dashed line is the 4 ns limit.

Spectrum
--------

.. image:: plots/spectrum.png

Output spectrum of the model at the slow corner for the seed with the lowest SFDR, a full-scale sine of 205 cycles in 4096 samples at 200 MS/s (10.01 MHz). The output is averaged over 16 bins a period from the model's exact event times, so a bin holds the charge that its sixteenth of the period delivered. The SFDR counts spurs up to 100 MHz. The method is described in the model document.

.. image:: plots/model_spectrum.png

Spectrum of the whole circuit at the typical corner with the encoder acting, a sine of 13 cycles in 256 samples (10.16 MHz), beside the model on the same record with the parameters of the same corner. Both are set by the quantisation of the short record and lie within 0.4 dB of each other. The plot is drawn by ``make spectrum``, which runs outside CI, and the run is described in the model document.

Output noise
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate from ``.noise`` on the static circuit at full scale (code 255). fogs_bias, fogs_array (extracted) and fogs_switch hold their operating point with the switch gates at the driver's output resistance, and the noise is taken across the two loads.

====================================================  =================
Figure at typical, code 255                           Value
====================================================  =================
differential output noise at 1 MHz                    10.8 nV/sqrt(Hz)
differential output noise at 10 MHz                   3.52 nV/sqrt(Hz)
differential output noise at 100 MHz                  1.91 nV/sqrt(Hz)
output current noise at 10 MHz                        47.0 pA/sqrt(Hz)
total output noise, 10 kHz to 1 GHz                   61.1 uV rms
====================================================  =================

The figures come from one run of ``signoff sim signoff/fogs.toml noise --corner typical`` (benches/noise.sp) at commit 89c538a, on the extracted array. The density falls with frequency because the flicker noise of the current sources dominates below a few MHz. The two 75 ohm loads alone contribute 1.6 nV/sqrt(Hz). The noise testbench is not run in CI, because no row names it.

Drawn array
-----------

.. image:: plots/fogs_array.png

fogs_array as drawn by layout/fogs_array.py: 18 x 18 slots of 6 um, the active 16 x 16 grid in four mirrored quadrants, and the dummy ring. The array document gives its wiring and budgets.

Area against yield
------------------

.. image:: plots/inl_yield.png

The curve comes from the model's DC equation, the one that fogs_dac_core evaluates once every latched element has settled. Its element currents and conductances are those of the linearity testbench at typical without mismatch, so the gradient's systematic error is included. Every unit source of an element is then drawn with the relative deviation that the area equation gives for its gate area, from the kit's single-device coefficients for sg13_hv_pmos (4.5 mV um for the threshold and 0.4 % um for the current factor) at the unit's 0.6 V overdrive. The INL yield is the share of draws whose INL is 0.7 LSB or less, the DNL yield the share whose DNL is 0.5 LSB or less, and the joint yield the share that meets both limits of the specification. DNL binds first at small areas, because the major carry of the binary segment at every multiple of 16 codes compares the unary source with the sum of the four binary ones, so the joint yield falls below the INL yield alone, by about 9 points at 0.2 um2.

.. include:: datasheet_yield.inc

The chosen unit of 3.88 um by 1.27 um is sized for 0.7 % current deviation, so every draw meets both limits with a margin of more than 2. The 64-seed run of the transistors on the extracted array at typical (corner crossings document, Long mismatch run, made before the switch wells moved to DVDD, which leaves the element currents of the static sweep unchanged) gave INL 0.118 LSB on average, standard deviation 0.028 LSB, worst 0.175 LSB, which the model's draws at the chosen unit match within their spread.

The reference design of Starzyk and Mohn, Cost-Oriented Design of a 14-bit Current Steering DAC Macrocell, section 4, sizes its sources for the good-die yield, the product of the INL yield and the die yield of its area, and finds the best good-die yield near 0.2 % current deviation, where its INL yield is below the 99.8 % that 0.12 % would give. That paper's die yield needs a defect density, which this datasheet does not have for SG13G2, so only the INL yield is plotted. For FOGS the array is a small part of the die. At 8 bits a 99.9 % joint yield needs about a ninth of the chosen area (the last line of the table above), and the unit is kept at the size that the 0.7 % target gives for three reasons:

* The same unit serves the 10-bit variant. The random INL in LSB grows with the square root of the number of codes, so four times as many codes double it for the same deviation, and the 10-bit array needs about four times the 8-bit area for the same yield, about 2.2 um2 by that scaling, which the chosen unit still covers with margin.
* The untrimmed error budget holds more than mismatch. The gradient leaves 0.04 to 0.06 LSB of INL and the corners move it further, so the random part is kept near a third of the 0.7 LSB limit in the worst of the CI seeds.
* The source's length of 1.27 um at 0.6 V overdrive also sets its output resistance and flicker noise, and a ninth of the area would shorten it or raise its overdrive, and with it the cascode headroom at AVDD 3.0 V.
