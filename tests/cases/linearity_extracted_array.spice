* the T1 quarter-cells as Magic extracts them: renumbered single fingers with the diffusions in either order
* fogs_array, extracted by Magic
.subckt fogs_array AVDD VBP VBC IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
X0 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X1 IU1 VBC q01mp AVDD sg13_hv_pmos w=3.88u l=0.5u
X2 q01mp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X3 q01pp VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u ad=0.66p as=0.66p pd=4.56u ps=4.56u
X4 AVDD VBP q01pp AVDD sg13_hv_pmos w=3.88u l=1.27u ad=0.66p as=0.66p pd=4.56u ps=4.56u
X5 q01pp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X6 IU1 VBC q01pp AVDD sg13_hv_pmos w=3.88u l=0.5u
X7 AVDD VBP q01pp AVDD sg13_hv_pmos w=3.88u l=1.27u
X8 q01pp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X9 q01pp VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u
X10 IU1 VBC q01pp AVDD sg13_hv_pmos w=3.88u l=0.5u
X11 AVDD VBP q01mp AVDD sg13_hv_pmos w=3.88u l=1.27u
X12 q01mp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X13 AVDD VBP q01mp AVDD sg13_hv_pmos w=3.88u l=1.27u
X14 q01mp VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u
X15 IU1 VBC q01mp AVDD sg13_hv_pmos w=3.88u l=0.5u
X16 q01mp VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u
X17 AVDD VBP q01pm AVDD sg13_hv_pmos w=3.88u l=1.27u
X18 q01pm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X19 q01pm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X20 AVDD VBP q01pm AVDD sg13_hv_pmos w=3.88u l=1.27u
X21 IU1 VBC q01pm AVDD sg13_hv_pmos w=3.88u l=0.5u
X22 q01pm VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u
X23 IU1 VBC q01pm AVDD sg13_hv_pmos w=3.88u l=0.5u
X24 IU1 VBC q01pm AVDD sg13_hv_pmos w=3.88u l=0.5u
X25 q01mm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X26 q01mm VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u
X27 AVDD VBP q01mm AVDD sg13_hv_pmos w=3.88u l=1.27u
X28 IU1 VBC q01mm AVDD sg13_hv_pmos w=3.88u l=0.5u
X29 AVDD VBP q01mm AVDD sg13_hv_pmos w=3.88u l=1.27u
X30 q01mm VBC IU1 AVDD sg13_hv_pmos w=3.88u l=0.5u
X31 q01mm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
X32 IU1 VBC q01mm AVDD sg13_hv_pmos w=3.88u l=0.5u
X33 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
Cw0 AVDD q01pp 1.52f
Cw1 IU1 VBC 4.1f
Cw2 q01mm VBP 2.03f
.ends fogs_array
