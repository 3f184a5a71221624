* fogs_switch: differential sg13_lv_pmos current switches, their n-wells on DVDD
.subckt fogs_switch DVDD IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3
+ IOUTP IOUTN

* the wells on DVDD raise the threshold by body effect, which keeps the on switch saturated at ff and 125 C
* 0.75u of width per lsb lowers every common source to about 0.74 V at typical, for more body effect
* minimum length, because a longer switch has a lower threshold in this kit
* while AVDD is up and DVDD is not, the common sources forward-bias the wells into DVDD
xp1 IOUTP GP1 IU1 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn1 IOUTN GN1 IU1 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp2 IOUTP GP2 IU2 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn2 IOUTN GN2 IU2 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp3 IOUTP GP3 IU3 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn3 IOUTN GN3 IU3 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp4 IOUTP GP4 IU4 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn4 IOUTN GN4 IU4 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp5 IOUTP GP5 IU5 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn5 IOUTN GN5 IU5 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp6 IOUTP GP6 IU6 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn6 IOUTN GN6 IU6 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp7 IOUTP GP7 IU7 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn7 IOUTN GN7 IU7 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp8 IOUTP GP8 IU8 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn8 IOUTN GN8 IU8 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp9 IOUTP GP9 IU9 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn9 IOUTN GN9 IU9 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp10 IOUTP GP10 IU10 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn10 IOUTN GN10 IU10 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp11 IOUTP GP11 IU11 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn11 IOUTN GN11 IU11 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp12 IOUTP GP12 IU12 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn12 IOUTN GN12 IU12 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp13 IOUTP GP13 IU13 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn13 IOUTN GN13 IU13 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp14 IOUTP GP14 IU14 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn14 IOUTN GN14 IU14 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xp15 IOUTP GP15 IU15 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xn15 IOUTN GN15 IU15 DVDD sg13_lv_pmos w=12u l=0.13u ng=4
xpb3 IOUTP GPB3 IB3 DVDD sg13_lv_pmos w=6u l=0.13u ng=2
xnb3 IOUTN GNB3 IB3 DVDD sg13_lv_pmos w=6u l=0.13u ng=2
xpb2 IOUTP GPB2 IB2 DVDD sg13_lv_pmos w=3u l=0.13u ng=1
xnb2 IOUTN GNB2 IB2 DVDD sg13_lv_pmos w=3u l=0.13u ng=1
xpb1 IOUTP GPB1 IB1 DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xnb1 IOUTN GNB1 IB1 DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb0 IOUTP GPB0 IB0 DVDD sg13_lv_pmos w=0.75u l=0.13u ng=1
xnb0 IOUTN GNB0 IB0 DVDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends fogs_switch
