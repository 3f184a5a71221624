* fogs_core: bias, unit-source array, current switches and latched drivers
.subckt fogs_core AVDD DVDD VSS IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 IOUTP IOUTN

xbias AVDD DVDD VSS IREF PD VBP VBC fogs_bias
xarray AVDD VBP VBC IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3 fogs_array
xswitch DVDD IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3
+ IOUTP IOUTN fogs_switch
xdriver DVDD VSS CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 fogs_driver

* wire loads between blocks
xwvbp VBP VSS cparasitic c=40f
xwvbc VBC VSS cparasitic c=40f
xwgp1 GP1 VSS cparasitic c=10f
xwgp2 GP2 VSS cparasitic c=10f
xwgp3 GP3 VSS cparasitic c=10f
xwgp4 GP4 VSS cparasitic c=10f
xwgp5 GP5 VSS cparasitic c=10f
xwgp6 GP6 VSS cparasitic c=10f
xwgp7 GP7 VSS cparasitic c=10f
xwgp8 GP8 VSS cparasitic c=10f
xwgp9 GP9 VSS cparasitic c=10f
xwgp10 GP10 VSS cparasitic c=10f
xwgp11 GP11 VSS cparasitic c=10f
xwgp12 GP12 VSS cparasitic c=10f
xwgp13 GP13 VSS cparasitic c=10f
xwgp14 GP14 VSS cparasitic c=10f
xwgp15 GP15 VSS cparasitic c=10f
xwgpb0 GPB0 VSS cparasitic c=10f
xwgpb1 GPB1 VSS cparasitic c=10f
xwgpb2 GPB2 VSS cparasitic c=10f
xwgpb3 GPB3 VSS cparasitic c=10f
xwgn1 GN1 VSS cparasitic c=10f
xwgn2 GN2 VSS cparasitic c=10f
xwgn3 GN3 VSS cparasitic c=10f
xwgn4 GN4 VSS cparasitic c=10f
xwgn5 GN5 VSS cparasitic c=10f
xwgn6 GN6 VSS cparasitic c=10f
xwgn7 GN7 VSS cparasitic c=10f
xwgn8 GN8 VSS cparasitic c=10f
xwgn9 GN9 VSS cparasitic c=10f
xwgn10 GN10 VSS cparasitic c=10f
xwgn11 GN11 VSS cparasitic c=10f
xwgn12 GN12 VSS cparasitic c=10f
xwgn13 GN13 VSS cparasitic c=10f
xwgn14 GN14 VSS cparasitic c=10f
xwgn15 GN15 VSS cparasitic c=10f
xwgnb0 GNB0 VSS cparasitic c=10f
xwgnb1 GNB1 VSS cparasitic c=10f
xwgnb2 GNB2 VSS cparasitic c=10f
xwgnb3 GNB3 VSS cparasitic c=10f
xwoutp IOUTP VSS cparasitic c=150f
xwoutn IOUTN VSS cparasitic c=150f
.ends fogs_core
