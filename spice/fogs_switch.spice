* fogs_switch: differential sg13_lv_pmos current switches, each pair in its own n-well on its common source
.subckt fogs_switch IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3
+ IOUTP IOUTN

* 0.5u of width per lsb keeps every common source near 0.73 V at typical
* minimum length holds saturation up to the 0.31 V full-scale output
xp1 IOUTP GP1 IU1 IU1 sg13_lv_pmos w=8u l=0.13u ng=4
xn1 IOUTN GN1 IU1 IU1 sg13_lv_pmos w=8u l=0.13u ng=4
xp2 IOUTP GP2 IU2 IU2 sg13_lv_pmos w=8u l=0.13u ng=4
xn2 IOUTN GN2 IU2 IU2 sg13_lv_pmos w=8u l=0.13u ng=4
xp3 IOUTP GP3 IU3 IU3 sg13_lv_pmos w=8u l=0.13u ng=4
xn3 IOUTN GN3 IU3 IU3 sg13_lv_pmos w=8u l=0.13u ng=4
xp4 IOUTP GP4 IU4 IU4 sg13_lv_pmos w=8u l=0.13u ng=4
xn4 IOUTN GN4 IU4 IU4 sg13_lv_pmos w=8u l=0.13u ng=4
xp5 IOUTP GP5 IU5 IU5 sg13_lv_pmos w=8u l=0.13u ng=4
xn5 IOUTN GN5 IU5 IU5 sg13_lv_pmos w=8u l=0.13u ng=4
xp6 IOUTP GP6 IU6 IU6 sg13_lv_pmos w=8u l=0.13u ng=4
xn6 IOUTN GN6 IU6 IU6 sg13_lv_pmos w=8u l=0.13u ng=4
xp7 IOUTP GP7 IU7 IU7 sg13_lv_pmos w=8u l=0.13u ng=4
xn7 IOUTN GN7 IU7 IU7 sg13_lv_pmos w=8u l=0.13u ng=4
xp8 IOUTP GP8 IU8 IU8 sg13_lv_pmos w=8u l=0.13u ng=4
xn8 IOUTN GN8 IU8 IU8 sg13_lv_pmos w=8u l=0.13u ng=4
xp9 IOUTP GP9 IU9 IU9 sg13_lv_pmos w=8u l=0.13u ng=4
xn9 IOUTN GN9 IU9 IU9 sg13_lv_pmos w=8u l=0.13u ng=4
xp10 IOUTP GP10 IU10 IU10 sg13_lv_pmos w=8u l=0.13u ng=4
xn10 IOUTN GN10 IU10 IU10 sg13_lv_pmos w=8u l=0.13u ng=4
xp11 IOUTP GP11 IU11 IU11 sg13_lv_pmos w=8u l=0.13u ng=4
xn11 IOUTN GN11 IU11 IU11 sg13_lv_pmos w=8u l=0.13u ng=4
xp12 IOUTP GP12 IU12 IU12 sg13_lv_pmos w=8u l=0.13u ng=4
xn12 IOUTN GN12 IU12 IU12 sg13_lv_pmos w=8u l=0.13u ng=4
xp13 IOUTP GP13 IU13 IU13 sg13_lv_pmos w=8u l=0.13u ng=4
xn13 IOUTN GN13 IU13 IU13 sg13_lv_pmos w=8u l=0.13u ng=4
xp14 IOUTP GP14 IU14 IU14 sg13_lv_pmos w=8u l=0.13u ng=4
xn14 IOUTN GN14 IU14 IU14 sg13_lv_pmos w=8u l=0.13u ng=4
xp15 IOUTP GP15 IU15 IU15 sg13_lv_pmos w=8u l=0.13u ng=4
xn15 IOUTN GN15 IU15 IU15 sg13_lv_pmos w=8u l=0.13u ng=4
xpb3 IOUTP GPB3 IB3 IB3 sg13_lv_pmos w=4u l=0.13u ng=2
xnb3 IOUTN GNB3 IB3 IB3 sg13_lv_pmos w=4u l=0.13u ng=2
xpb2 IOUTP GPB2 IB2 IB2 sg13_lv_pmos w=2u l=0.13u ng=1
xnb2 IOUTN GNB2 IB2 IB2 sg13_lv_pmos w=2u l=0.13u ng=1
xpb1 IOUTP GPB1 IB1 IB1 sg13_lv_pmos w=1u l=0.13u ng=1
xnb1 IOUTN GNB1 IB1 IB1 sg13_lv_pmos w=1u l=0.13u ng=1
xpb0 IOUTP GPB0 IB0 IB0 sg13_lv_pmos w=0.5u l=0.13u ng=1
xnb0 IOUTN GNB0 IB0 IB0 sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends fogs_switch
