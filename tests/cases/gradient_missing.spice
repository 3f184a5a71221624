* the current source of q07mp is missing, only its cascode is left
.subckt fogs_array AVDD VBP VBC IU7 IU14 IB0
xcs07pp q07pp VBP AVDD AVDD sg13_hv_pmos w=16u l=1.25u ng=4
xcc07pp IU7 VBC q07pp AVDD sg13_hv_pmos w=16u l=0.5u ng=4
xcc07mp IU7 VBC q07mp AVDD sg13_hv_pmos w=16u l=0.5u ng=4
xcs14mm q14mm VBP AVDD AVDD sg13_hv_pmos w=16u l=1.25u ng=4
xcc14mm IU14 VBC q14mm AVDD sg13_hv_pmos w=16u l=0.5u ng=4
xcsb0mp b0mp VBP AVDD AVDD sg13_hv_pmos w=4u l=1.25u ng=1
xccb0mp IB0 VBC b0mp AVDD sg13_hv_pmos w=4u l=0.5u ng=1
.ends fogs_array
