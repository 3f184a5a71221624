* fogs_array: cascoded sg13_hv_pmos unit-source array, 16 x 16 active slots in a ring of dummies
.subckt fogs_array AVDD VBP VBC IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3

* unit 3.88u x 1.27u from fogs/sizing.py: 4.9 um2 for 0.7 % sigma(I)/I at 0.6 V overdrive
* quarter-cell: four unit fingers as one source, one cascode; positions in fogs/sequence_table.csv

* unary 1
xcs01pp q01pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc01pp IU1 VBC q01pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs01mp q01mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc01mp IU1 VBC q01mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs01pm q01pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc01pm IU1 VBC q01pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs01mm q01mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc01mm IU1 VBC q01mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 2
xcs02pp q02pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc02pp IU2 VBC q02pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs02mp q02mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc02mp IU2 VBC q02mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs02pm q02pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc02pm IU2 VBC q02pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs02mm q02mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc02mm IU2 VBC q02mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 3
xcs03pp q03pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc03pp IU3 VBC q03pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs03mp q03mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc03mp IU3 VBC q03mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs03pm q03pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc03pm IU3 VBC q03pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs03mm q03mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc03mm IU3 VBC q03mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 4
xcs04pp q04pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc04pp IU4 VBC q04pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs04mp q04mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc04mp IU4 VBC q04mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs04pm q04pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc04pm IU4 VBC q04pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs04mm q04mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc04mm IU4 VBC q04mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 5
xcs05pp q05pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc05pp IU5 VBC q05pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs05mp q05mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc05mp IU5 VBC q05mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs05pm q05pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc05pm IU5 VBC q05pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs05mm q05mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc05mm IU5 VBC q05mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 6
xcs06pp q06pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc06pp IU6 VBC q06pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs06mp q06mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc06mp IU6 VBC q06mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs06pm q06pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc06pm IU6 VBC q06pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs06mm q06mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc06mm IU6 VBC q06mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 7
xcs07pp q07pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc07pp IU7 VBC q07pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs07mp q07mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc07mp IU7 VBC q07mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs07pm q07pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc07pm IU7 VBC q07pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs07mm q07mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc07mm IU7 VBC q07mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 8
xcs08pp q08pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc08pp IU8 VBC q08pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs08mp q08mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc08mp IU8 VBC q08mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs08pm q08pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc08pm IU8 VBC q08pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs08mm q08mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc08mm IU8 VBC q08mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 9
xcs09pp q09pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc09pp IU9 VBC q09pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs09mp q09mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc09mp IU9 VBC q09mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs09pm q09pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc09pm IU9 VBC q09pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs09mm q09mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc09mm IU9 VBC q09mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 10
xcs10pp q10pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc10pp IU10 VBC q10pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs10mp q10mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc10mp IU10 VBC q10mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs10pm q10pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc10pm IU10 VBC q10pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs10mm q10mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc10mm IU10 VBC q10mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 11
xcs11pp q11pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc11pp IU11 VBC q11pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs11mp q11mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc11mp IU11 VBC q11mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs11pm q11pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc11pm IU11 VBC q11pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs11mm q11mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc11mm IU11 VBC q11mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 12
xcs12pp q12pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc12pp IU12 VBC q12pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs12mp q12mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc12mp IU12 VBC q12mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs12pm q12pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc12pm IU12 VBC q12pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs12mm q12mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc12mm IU12 VBC q12mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 13
xcs13pp q13pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc13pp IU13 VBC q13pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs13mp q13mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc13mp IU13 VBC q13mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs13pm q13pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc13pm IU13 VBC q13pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs13mm q13mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc13mm IU13 VBC q13mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 14
xcs14pp q14pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc14pp IU14 VBC q14pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs14mp q14mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc14mp IU14 VBC q14mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs14pm q14pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc14pm IU14 VBC q14pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs14mm q14mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc14mm IU14 VBC q14mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* unary 15
xcs15pp q15pp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc15pp IU15 VBC q15pp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs15mp q15mp VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc15mp IU15 VBC q15mp AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs15pm q15pm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc15pm IU15 VBC q15pm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4
xcs15mm q15mm VBP AVDD AVDD sg13_hv_pmos w=15.52u l=1.27u ng=4
xcc15mm IU15 VBC q15mm AVDD sg13_hv_pmos w=15.52u l=0.5u ng=4

* binary 8 lsb
xcsb3pp1 b3pp1 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3pp1 IB3 VBC b3pp1 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3pp2 b3pp2 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3pp2 IB3 VBC b3pp2 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3mp1 b3mp1 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3mp1 IB3 VBC b3mp1 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3mp2 b3mp2 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3mp2 IB3 VBC b3mp2 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3pm1 b3pm1 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3pm1 IB3 VBC b3pm1 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3pm2 b3pm2 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3pm2 IB3 VBC b3pm2 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3mm1 b3mm1 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3mm1 IB3 VBC b3mm1 AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb3mm2 b3mm2 VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb3mm2 IB3 VBC b3mm2 AVDD sg13_hv_pmos w=3.88u l=0.5u

* binary 4 lsb
xcsb2pp b2pp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb2pp IB2 VBC b2pp AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb2mp b2mp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb2mp IB2 VBC b2mp AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb2pm b2pm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb2pm IB2 VBC b2pm AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb2mm b2mm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb2mm IB2 VBC b2mm AVDD sg13_hv_pmos w=3.88u l=0.5u

* binary 2 lsb
xcsb1pp b1pp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb1pp IB1 VBC b1pp AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsb1mm b1mm VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb1mm IB1 VBC b1mm AVDD sg13_hv_pmos w=3.88u l=0.5u

* binary 1 lsb
xcsb0mp b0mp VBP AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccb0mp IB0 VBC b0mp AVDD sg13_hv_pmos w=3.88u l=0.5u

* active-grid dummy, diagonal to the 1 lsb unit
xcsdpm AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccdpm AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u

* dummy ring, every terminal on AVDD
xcsr0000 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0000 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0001 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0001 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0002 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0002 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0003 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0003 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0004 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0004 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0005 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0005 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0006 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0006 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0007 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0007 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0008 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0008 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0009 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0009 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0010 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0010 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0011 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0011 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0012 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0012 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0013 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0013 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0014 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0014 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0015 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0015 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0016 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0016 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0017 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0017 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0100 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0100 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0117 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0117 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0200 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0200 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0217 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0217 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0300 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0300 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0317 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0317 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0400 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0400 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0417 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0417 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0500 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0500 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0517 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0517 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0600 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0600 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0617 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0617 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0700 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0700 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0717 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0717 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0800 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0800 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0817 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0817 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0900 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0900 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr0917 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr0917 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1000 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1000 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1017 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1017 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1100 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1100 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1117 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1117 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1200 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1200 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1217 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1217 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1300 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1300 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1317 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1317 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1400 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1400 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1417 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1417 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1500 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1500 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1517 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1517 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1600 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1600 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1617 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1617 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1700 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1700 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1701 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1701 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1702 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1702 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1703 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1703 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1704 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1704 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1705 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1705 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1706 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1706 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1707 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1707 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1708 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1708 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1709 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1709 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1710 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1710 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1711 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1711 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1712 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1712 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1713 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1713 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1714 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1714 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1715 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1715 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1716 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1716 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
xcsr1717 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=1.27u
xccr1717 AVDD AVDD AVDD AVDD sg13_hv_pmos w=3.88u l=0.5u
.ends fogs_array
