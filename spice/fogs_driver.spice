* fogs_driver: falling-edge flip-flops and low-crossing gate drivers

.subckt fogs_driver_element DVDD VSS CK CKN D GP GN wpd=2.2u wpu=0.5u

* master latch, open while CK is high
XMGN  D CK  MASTER VSS sg13_lv_nmos w=0.3u l=0.13u $ small, data settles 2 ns early
XMGP  D CKN MASTER DVDD sg13_lv_pmos w=0.3u l=0.13u $ same
XM1N  MASTER_N MASTER VSS VSS sg13_lv_nmos w=1u l=0.13u $ writes a slave node through a pass gate
XM1P  MASTER_N MASTER DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ same
XM2N  MASTER_Q MASTER_N VSS VSS sg13_lv_nmos w=1u l=0.13u $ matches the first inverter
XM2P  MASTER_Q MASTER_N DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ same
XMKN  MASTER_Q CKN MASTER VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XMKP  MASTER_Q CK  MASTER DVDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum

* slave latch, open while CK is low
XSGN  MASTER_N CKN SLAVE_N VSS sg13_lv_nmos w=0.8u l=0.13u $ CKN leads, pulls the falling node
XSGP  MASTER_N CK  SLAVE_N DVDD sg13_lv_pmos w=0.8u l=0.13u $ pulls the rising node after CK falls
XTGN  MASTER_Q CKN SLAVE VSS sg13_lv_nmos w=0.8u l=0.13u $ same as the other side
XTGP  MASTER_Q CK  SLAVE DVDD sg13_lv_pmos w=0.8u l=0.13u $ same
XSKN  SLAVE_N SLAVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak, the pass gates overwrite it
XSKP  SLAVE_N SLAVE DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u $ helps the rising node up
XTKN  SLAVE SLAVE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same
XTKP  SLAVE SLAVE_N DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u $ same

* low-crossing drivers
XGPN  GP SLAVE VSS VSS sg13_lv_nmos w={wpd} l=0.13u $ fast fall, sized per element
XGPP  GP SLAVE DVDD DVDD sg13_lv_pmos w={wpu} l=0.13u $ about wpd / 4, slow rise, low crossing
XGNN  GN SLAVE_N VSS VSS sg13_lv_nmos w={wpd} l=0.13u $ same as GP
XGNP  GN SLAVE_N DVDD DVDD sg13_lv_pmos w={wpu} l=0.13u $ same as GP
.ends

.subckt fogs_driver DVDD VSS CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3

* clock gate
* the latch takes PD only while CLK is low, when both nand outputs are held high whatever ENABLE does
XGCN  CLK_N CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ latch clock, small because it runs in power-down
XGCP  CLK_N CLK DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u $ same
XGTN  PD CLK_N HOLD VSS sg13_lv_nmos w=0.3u l=0.13u $ open while CLK is low, PD is driven from the pin
XGTP  PD CLK HOLD DVDD sg13_lv_pmos w=0.3u l=0.13u $ same
XGIN  ENABLE HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the four enable gates of the nands
XGIP  ENABLE HOLD DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ same
XGKN  HOLD ENABLE VSS VSS sg13_lv_nmos w=0.15u l=1u $ keeper, long so the pass gate wins from the pin
XGKP  HOLD ENABLE DVDD DVDD sg13_lv_pmos w=0.15u l=1u $ same

* clock buffer chain, its first two stages are nands with ENABLE
XCKNN CKN CLK CKN_S VSS sg13_lv_nmos w=3u l=0.13u $ CKN fall is not critical, keeps CLK load low
XCKNE CKN_S ENABLE VSS VSS sg13_lv_nmos w=6u l=0.13u $ static in operation, twice XCKNN so the fall slows little
XCKNP CKN CLK DVDD DVDD sg13_lv_pmos w=32u l=0.13u ng=4 $ CKN rise opens 20 slaves, spine load
XCKNH CKN ENABLE DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u $ holds CKN high in power-down, small to load CKN little
XCBN  CLK_B CLK CLK_BS VSS sg13_lv_nmos w=2u l=0.13u $ predriver for CK
XCBE  CLK_BS ENABLE VSS VSS sg13_lv_nmos w=4u l=0.13u $ static in operation, twice XCBN
XCBP  CLK_B CLK DVDD DVDD sg13_lv_pmos w=6u l=0.13u ng=2 $ fast rise, so CK falls soon after CKN
XCBH  CLK_B ENABLE DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u $ holds CLK_B high in power-down
XCKN  CK CLK_B VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ CK fall opens the slave PMOS gates
XCKP  CK CLK_B DVDD DVDD sg13_lv_pmos w=4u l=0.13u ng=2 $ CK rise is not critical

* clock spine, equal branches to every element
XWCKN CKN VSS cparasitic c=30f $ spine wire estimate
XWCK  CK VSS cparasitic c=30f $ same

* unary elements
XU1  DVDD VSS CK CKN T1  GP1  GN1  fogs_driver_element
XU2  DVDD VSS CK CKN T2  GP2  GN2  fogs_driver_element
XU3  DVDD VSS CK CKN T3  GP3  GN3  fogs_driver_element
XU4  DVDD VSS CK CKN T4  GP4  GN4  fogs_driver_element
XU5  DVDD VSS CK CKN T5  GP5  GN5  fogs_driver_element
XU6  DVDD VSS CK CKN T6  GP6  GN6  fogs_driver_element
XU7  DVDD VSS CK CKN T7  GP7  GN7  fogs_driver_element
XU8  DVDD VSS CK CKN T8  GP8  GN8  fogs_driver_element
XU9  DVDD VSS CK CKN T9  GP9  GN9  fogs_driver_element
XU10 DVDD VSS CK CKN T10 GP10 GN10 fogs_driver_element
XU11 DVDD VSS CK CKN T11 GP11 GN11 fogs_driver_element
XU12 DVDD VSS CK CKN T12 GP12 GN12 fogs_driver_element
XU13 DVDD VSS CK CKN T13 GP13 GN13 fogs_driver_element
XU14 DVDD VSS CK CKN T14 GP14 GN14 fogs_driver_element
XU15 DVDD VSS CK CKN T15 GP15 GN15 fogs_driver_element

* binary elements
* sized with the 10 fF gate-line load of fogs_core, so each crossing stays within 5.3 ps of the unary one
XB3  DVDD VSS CK CKN B3  GPB3 GNB3 fogs_driver_element wpd=1.3u wpu=0.32u
XB2  DVDD VSS CK CKN B2  GPB2 GNB2 fogs_driver_element wpd=1u wpu=0.25u
XB1  DVDD VSS CK CKN B1  GPB1 GNB1 fogs_driver_element wpd=0.85u wpu=0.21u
XB0  DVDD VSS CK CKN B0  GPB0 GNB0 fogs_driver_element wpd=0.75u wpu=0.19u

* dummy element
XDUM DVDD VSS CK CKN VSS GP_DUMMY GN_DUMMY fogs_driver_element
XDLP DVDD GP_DUMMY DVDD DVDD sg13_lv_pmos w=12u l=0.13u ng=4 $ same gate as a unary switch
XDLN DVDD GN_DUMMY DVDD DVDD sg13_lv_pmos w=12u l=0.13u ng=4 $ same
.ends
