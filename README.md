# FOGS

FOGS is the transmit DAC macrocell of a broadband-modem SoC on IHP SG13G2. It is an 8-bit, 200 MS/s segmented current-steering DAC: the four most significant bits drive 15 unary sources of 16 LSB, each split into four quarter-cells placed symmetrically about both array axes and switched in the optimized permuting sequence, and the four least significant bits drive binary sources of 8, 4, 2 and 1 LSB. PMOS sources on the 3.3 V analog supply push 4 mA full scale differentially into two 75 ohm loads. Nothing is trimmed.

```
 T[15:1] B[3:0]  CLK
        |         |
 +------v---------v------+   DVDD 1.2 V
 | fogs_driver           |   20 master-slave flip-flops on the falling CLK edge,
 | latched low-crossing  |   one clock buffer chain
 +-----------+-----------+
             | GP[k] GN[k]
 +-----------v-----------+
 | fogs_switch           |   19 sg13_lv_pmos pairs, each n-well on its common source
 +---^---------------+---+
     | IU[15:1] IB[3:0]  +--> IOUTP, IOUTN (75 ohm || 2 pF each)
 +---+---------+  +----------------+
 | fogs_array  |<-| fogs_bias      |<-- IREF 50 uA
 | 18 x 18     |  | VBP, VBC       |   AVDD 3.3 V
 +-------------+  +----------------+
```

The thermometer encoder does not exist yet, so fogs_core brings T[15:1] and B[3:0] out as pins and the testbenches drive them from the code: unary source k is on when the upper nibble is k or more, because the array's placement carries the switching sequence.

## Blocks

Every block is one hand-written SPICE subcircuit under spice/.

| Block | Topology | Devices |
|---|---|---|
| fogs_bias | wide-swing (Sooch) cascode PMOS current mirror, cascode gate from a diode sized for the source's Vsd with body effect, uncascoded copy branch and a start-up pull-down on VBC | sg13_hv_pmos, sg13_hv_nmos, cap_cmim |
| fogs_array | cascoded PMOS unit-source array: 60 quarter-cells, 16 binary units, one active dummy and a ring of 68 dummies | sg13_hv_pmos |
| fogs_switch | differential PMOS current switches in saturation, minimum length | sg13_lv_pmos |
| fogs_driver | master-slave flip-flops on the falling clock edge with low-crossing output drivers, one dummy element, one clock buffer chain | sg13_lv_nmos, sg13_lv_pmos |
| fogs_core | the four blocks wired, with estimated wire loads between them | |

The unit source is sized by fogs/sizing.py from the current-source area equation of Starzyk and Mohn, Cost-Oriented Design of a 14-bit Current Steering DAC Macrocell, section 2, with the single-device mismatch coefficients that it reads from the kit's model files. Its printed result, 3.88 um by 1.27 um (4.9 um2 for 0.7 % current deviation at 0.6 V overdrive), is what fogs_array uses. The quarter-cell positions of each unary source are in fogs/sequence_table.csv, which fogs/sequence.py generates. The switching sequence is described in doc/sequence.rst, the bias in doc/bias.rst and the drivers in doc/driver.rst.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | sources, bias |
| DVDD | supply | 1.08 to 1.32 V | flip-flops, drivers |
| VSS | ground | 0 V | one ground for both supplies |
| IREF | input | 50 uA | reference current drawn out of the pin by an outside sink; the pin sits 0.75 to 1.4 V above VSS |
| CLK | input | DVDD levels, 200 MHz | sample clock, the flip-flops latch on its falling edge |
| T[15:1], B[3:0] | input | DVDD levels | thermometer and binary code, stable at the falling edge |
| IOUTP, IOUTN | output | 0 to 0.31 V | current outputs, IOUTP carries the code |

## Results

RESULTS_TABLE

## Use

The main job runs the whole circuit at the typical corner and prints its figures:

    make

The tests build what is generated, check it against the committed copies, run the Python tests and then `signoff run` on every configuration in signoff/, and print signoff/pending:

    make test

`signoff` is a tool that this project needs and does not contain. It judges every figure against the locked rows of the specification, over corners and mismatch. Its verdict is its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which lists the rows not met yet and every part of the specification not built yet. One bench can be run at one corner with `make bench BENCH=step CORNER=slow`.

Python 3.11 with numpy and pytest, ngspice with the kit's OSDI models and GNU make are needed. .ci/run installs the Python packages.

## Run time

CPU_TABLE
