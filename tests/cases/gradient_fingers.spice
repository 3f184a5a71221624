* extracted form, q07pp split into its four fingers with terminals in any order
.subckt fogs_array AVDD VBP VBC IU7 IU14 IB0
M1 q07pp VBP AVDD AVDD sg13_hv_pmos L=1.25u W=4u
M2 AVDD VBP q07pp AVDD sg13_hv_pmos L=1.25u W=4u
M3 q07pp vbp avdd AVDD sg13_hv_pmos L = 1.25u W = 4u
M4 avdd VBP Q07PP AVDD sg13_hv_pmos L=1.25u W=2u m=2
M5 IU7 VBC q07pp AVDD sg13_hv_pmos L=0.5u W=16u
M6 q07mp VBP AVDD AVDD sg13_hv_pmos L=1.25u W=16u
M7 IU7 VBC q07mp AVDD sg13_hv_pmos L=0.5u W=16u
M8 q14mm VBP AVDD AVDD sg13_hv_pmos L=1.25u W=16u
M9 IU14 VBC q14mm AVDD sg13_hv_pmos L=0.5u W=16u
M10 b0mp VBP AVDD AVDD sg13_hv_pmos L=1.25u W=4u
M11 IB0 VBC b0mp AVDD sg13_hv_pmos L=0.5u W=4u
.ends fogs_array
