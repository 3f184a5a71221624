* extracted form, upper case, drain and source of the current sources swapped
.SUBCKT fogs_array AVDD VBP VBC IU7 IU14 IB0
M$1 AVDD VBP Q07PP AVDD sg13_hv_pmos L=1.25U W=16U
M$2 IU7 VBC Q07PP AVDD sg13_hv_pmos L=0.5U W=16U
M$3 Q07MP VBP AVDD AVDD sg13_hv_pmos L=1.25U W=16U
M$4 IU7 VBC Q07MP AVDD sg13_hv_pmos L=0.5U W=16U
M$5 AVDD VBP Q14MM AVDD sg13_hv_pmos L=1.25U W=16U
M$6 IU14 VBC Q14MM AVDD sg13_hv_pmos L=0.5U W=16U
M$7 AVDD VBP B0MP AVDD sg13_hv_pmos L=1.25U W=4U
M$8 IB0 VBC B0MP AVDD sg13_hv_pmos L=0.5U W=4U
.ENDS fogs_array
