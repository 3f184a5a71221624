* written by benches/spectrum.py for the spectrum testbench, do not edit
* record samples=256 cycles=13

.param period=5n warmup=2 codes=258
.param tstop=1302.6n

vclk clk_source 0 pulse(0 {dvdd} 0 0.1n 0.1n 2.4n 5n)
rclk clk_source CLK 50
vrst_n rst_n_source 0 pwl(0 {dvdd*0} 3.5n {dvdd*0} 3.6n {dvdd*1})
rrst_n rst_n_source RST_N 50
vpd pd_source 0 pwl(0 {dvdd*0})
rpd pd_source PD 50
vformat format_source 0 pwl(0 {dvdd*0})
rformat format_source FORMAT 50
vd0 d0_source 0 pwl(0 {dvdd*0} 23.5n {dvdd*0} 23.6n {dvdd*1} 33.5n {dvdd*1} 33.6n {dvdd*0} 43.5n {dvdd*0} 43.6n {dvdd*1} 48.5n {dvdd*1} 48.6n {dvdd*0} 68.5n {dvdd*0} 68.6n {dvdd*1} 73.5n {dvdd*1} 73.6n {dvdd*0} 78.5n {dvdd*0} 78.6n {dvdd*1} 83.5n {dvdd*1} 83.6n {dvdd*0} 103.5n {dvdd*0} 103.6n {dvdd*1} 108.5n {dvdd*1} 108.6n {dvdd*0} 123.5n {dvdd*0} 123.6n {dvdd*1} 133.5n {dvdd*1} 133.6n {dvdd*0} 138.5n {dvdd*0} 138.6n {dvdd*1} 143.5n {dvdd*1} 143.6n {dvdd*0} 148.5n {dvdd*0} 148.6n {dvdd*1} 153.5n {dvdd*1} 153.6n {dvdd*0} 163.5n {dvdd*0} 163.6n {dvdd*1} 173.5n {dvdd*1} 173.6n {dvdd*0} 178.5n {dvdd*0} 178.6n {dvdd*1} 183.5n {dvdd*1} 183.6n {dvdd*0} 188.5n {dvdd*0} 188.6n {dvdd*1} 193.5n {dvdd*1} 193.6n {dvdd*0} 198.5n {dvdd*0} 198.6n {dvdd*1} 203.5n {dvdd*1} 203.6n {dvdd*0} 208.5n {dvdd*0} 208.6n {dvdd*1} 213.5n {dvdd*1} 213.6n {dvdd*0} 248.5n {dvdd*0} 248.6n {dvdd*1} 258.5n {dvdd*1} 258.6n {dvdd*0} 263.5n {dvdd*0} 263.6n {dvdd*1} 288.5n {dvdd*1} 288.6n {dvdd*0} 293.5n {dvdd*0} 293.6n {dvdd*1} 313.5n {dvdd*1} 313.6n {dvdd*0} 318.5n {dvdd*0} 318.6n {dvdd*1} 328.5n {dvdd*1} 328.6n {dvdd*0} 333.5n {dvdd*0} 333.6n {dvdd*1} 348.5n {dvdd*1} 348.6n {dvdd*0} 353.5n {dvdd*0} 353.6n {dvdd*1} 363.5n {dvdd*1} 363.6n {dvdd*0} 368.5n {dvdd*0} 368.6n {dvdd*1} 388.5n {dvdd*1} 388.6n {dvdd*0} 393.5n {dvdd*0} 393.6n {dvdd*1} 418.5n {dvdd*1} 418.6n {dvdd*0} 423.5n {dvdd*0} 423.6n {dvdd*1} 433.5n {dvdd*1} 433.6n {dvdd*0} 468.5n {dvdd*0} 468.6n {dvdd*1} 473.5n {dvdd*1} 473.6n {dvdd*0} 478.5n {dvdd*0} 478.6n {dvdd*1} 483.5n {dvdd*1} 483.6n {dvdd*0} 488.5n {dvdd*0} 488.6n {dvdd*1} 493.5n {dvdd*1} 493.6n {dvdd*0} 498.5n {dvdd*0} 498.6n {dvdd*1} 503.5n {dvdd*1} 503.6n {dvdd*0} 508.5n {dvdd*0} 508.6n {dvdd*1} 518.5n {dvdd*1} 518.6n {dvdd*0} 528.5n {dvdd*0} 528.6n {dvdd*1} 533.5n {dvdd*1} 533.6n {dvdd*0} 538.5n {dvdd*0} 538.6n {dvdd*1} 543.5n {dvdd*1} 543.6n {dvdd*0} 548.5n {dvdd*0} 548.6n {dvdd*1} 558.5n {dvdd*1} 558.6n {dvdd*0} 573.5n {dvdd*0} 573.6n {dvdd*1} 578.5n {dvdd*1} 578.6n {dvdd*0} 598.5n {dvdd*0} 598.6n {dvdd*1} 603.5n {dvdd*1} 603.6n {dvdd*0} 608.5n {dvdd*0} 608.6n {dvdd*1} 613.5n {dvdd*1} 613.6n {dvdd*0} 633.5n {dvdd*0} 633.6n {dvdd*1} 638.5n {dvdd*1} 638.6n {dvdd*0} 648.5n {dvdd*0} 648.6n {dvdd*1} 663.5n {dvdd*1} 663.6n {dvdd*0} 673.5n {dvdd*0} 673.6n {dvdd*1} 683.5n {dvdd*1} 683.6n {dvdd*0} 688.5n {dvdd*0} 688.6n {dvdd*1} 708.5n {dvdd*1} 708.6n {dvdd*0} 713.5n {dvdd*0} 713.6n {dvdd*1} 718.5n {dvdd*1} 718.6n {dvdd*0} 723.5n {dvdd*0} 723.6n {dvdd*1} 743.5n {dvdd*1} 743.6n {dvdd*0} 748.5n {dvdd*0} 748.6n {dvdd*1} 763.5n {dvdd*1} 763.6n {dvdd*0} 773.5n {dvdd*0} 773.6n {dvdd*1} 778.5n {dvdd*1} 778.6n {dvdd*0} 783.5n {dvdd*0} 783.6n {dvdd*1} 788.5n {dvdd*1} 788.6n {dvdd*0} 793.5n {dvdd*0} 793.6n {dvdd*1} 803.5n {dvdd*1} 803.6n {dvdd*0} 813.5n {dvdd*0} 813.6n {dvdd*1} 818.5n {dvdd*1} 818.6n {dvdd*0} 823.5n {dvdd*0} 823.6n {dvdd*1} 828.5n {dvdd*1} 828.6n {dvdd*0} 833.5n {dvdd*0} 833.6n {dvdd*1} 838.5n {dvdd*1} 838.6n {dvdd*0} 843.5n {dvdd*0} 843.6n {dvdd*1} 848.5n {dvdd*1} 848.6n {dvdd*0} 853.5n {dvdd*0} 853.6n {dvdd*1} 888.5n {dvdd*1} 888.6n {dvdd*0} 898.5n {dvdd*0} 898.6n {dvdd*1} 903.5n {dvdd*1} 903.6n {dvdd*0} 928.5n {dvdd*0} 928.6n {dvdd*1} 933.5n {dvdd*1} 933.6n {dvdd*0} 953.5n {dvdd*0} 953.6n {dvdd*1} 958.5n {dvdd*1} 958.6n {dvdd*0} 968.5n {dvdd*0} 968.6n {dvdd*1} 973.5n {dvdd*1} 973.6n {dvdd*0} 988.5n {dvdd*0} 988.6n {dvdd*1} 993.5n {dvdd*1} 993.6n {dvdd*0} 1003.5n {dvdd*0} 1003.6n {dvdd*1} 1008.5n {dvdd*1} 1008.6n {dvdd*0} 1028.5n {dvdd*0} 1028.6n {dvdd*1} 1033.5n {dvdd*1} 1033.6n {dvdd*0} 1058.5n {dvdd*0} 1058.6n {dvdd*1} 1063.5n {dvdd*1} 1063.6n {dvdd*0} 1073.5n {dvdd*0} 1073.6n {dvdd*1} 1108.5n {dvdd*1} 1108.6n {dvdd*0} 1113.5n {dvdd*0} 1113.6n {dvdd*1} 1118.5n {dvdd*1} 1118.6n {dvdd*0} 1123.5n {dvdd*0} 1123.6n {dvdd*1} 1128.5n {dvdd*1} 1128.6n {dvdd*0} 1133.5n {dvdd*0} 1133.6n {dvdd*1} 1138.5n {dvdd*1} 1138.6n {dvdd*0} 1143.5n {dvdd*0} 1143.6n {dvdd*1} 1148.5n {dvdd*1} 1148.6n {dvdd*0} 1158.5n {dvdd*0} 1158.6n {dvdd*1} 1168.5n {dvdd*1} 1168.6n {dvdd*0} 1173.5n {dvdd*0} 1173.6n {dvdd*1} 1178.5n {dvdd*1} 1178.6n {dvdd*0} 1183.5n {dvdd*0} 1183.6n {dvdd*1} 1188.5n {dvdd*1} 1188.6n {dvdd*0} 1198.5n {dvdd*0} 1198.6n {dvdd*1} 1213.5n {dvdd*1} 1213.6n {dvdd*0} 1218.5n {dvdd*0} 1218.6n {dvdd*1} 1238.5n {dvdd*1} 1238.6n {dvdd*0} 1243.5n {dvdd*0} 1243.6n {dvdd*1} 1248.5n {dvdd*1} 1248.6n {dvdd*0} 1253.5n {dvdd*0} 1253.6n {dvdd*1} 1273.5n {dvdd*1} 1273.6n {dvdd*0} 1278.5n {dvdd*0} 1278.6n {dvdd*1} 1288.5n {dvdd*1} 1288.6n {dvdd*0})
rd0 d0_source D0 50
vd1 d1_source 0 pwl(0 {dvdd*0} 23.5n {dvdd*0} 23.6n {dvdd*1} 33.5n {dvdd*1} 33.6n {dvdd*0} 38.5n {dvdd*0} 38.6n {dvdd*1} 48.5n {dvdd*1} 48.6n {dvdd*0} 58.5n {dvdd*0} 58.6n {dvdd*1} 68.5n {dvdd*1} 68.6n {dvdd*0} 73.5n {dvdd*0} 73.6n {dvdd*1} 83.5n {dvdd*1} 83.6n {dvdd*0} 98.5n {dvdd*0} 98.6n {dvdd*1} 113.5n {dvdd*1} 113.6n {dvdd*0} 123.5n {dvdd*0} 123.6n {dvdd*1} 128.5n {dvdd*1} 128.6n {dvdd*0} 133.5n {dvdd*0} 133.6n {dvdd*1} 138.5n {dvdd*1} 138.6n {dvdd*0} 143.5n {dvdd*0} 143.6n {dvdd*1} 153.5n {dvdd*1} 153.6n {dvdd*0} 173.5n {dvdd*0} 173.6n {dvdd*1} 178.5n {dvdd*1} 178.6n {dvdd*0} 183.5n {dvdd*0} 183.6n {dvdd*1} 188.5n {dvdd*1} 188.6n {dvdd*0} 193.5n {dvdd*0} 193.6n {dvdd*1} 203.5n {dvdd*1} 203.6n {dvdd*0} 223.5n {dvdd*0} 223.6n {dvdd*1} 233.5n {dvdd*1} 233.6n {dvdd*0} 238.5n {dvdd*0} 238.6n {dvdd*1} 243.5n {dvdd*1} 243.6n {dvdd*0} 253.5n {dvdd*0} 253.6n {dvdd*1} 258.5n {dvdd*1} 258.6n {dvdd*0} 273.5n {dvdd*0} 273.6n {dvdd*1} 278.5n {dvdd*1} 278.6n {dvdd*0} 328.5n {dvdd*0} 328.6n {dvdd*1} 333.5n {dvdd*1} 333.6n {dvdd*0} 338.5n {dvdd*0} 338.6n {dvdd*1} 343.5n {dvdd*1} 343.6n {dvdd*0} 348.5n {dvdd*0} 348.6n {dvdd*1} 353.5n {dvdd*1} 353.6n {dvdd*0} 403.5n {dvdd*0} 403.6n {dvdd*1} 408.5n {dvdd*1} 408.6n {dvdd*0} 423.5n {dvdd*0} 423.6n {dvdd*1} 428.5n {dvdd*1} 428.6n {dvdd*0} 438.5n {dvdd*0} 438.6n {dvdd*1} 443.5n {dvdd*1} 443.6n {dvdd*0} 448.5n {dvdd*0} 448.6n {dvdd*1} 458.5n {dvdd*1} 458.6n {dvdd*0} 478.5n {dvdd*0} 478.6n {dvdd*1} 488.5n {dvdd*1} 488.6n {dvdd*0} 493.5n {dvdd*0} 493.6n {dvdd*1} 498.5n {dvdd*1} 498.6n {dvdd*0} 503.5n {dvdd*0} 503.6n {dvdd*1} 508.5n {dvdd*1} 508.6n {dvdd*0} 528.5n {dvdd*0} 528.6n {dvdd*1} 538.5n {dvdd*1} 538.6n {dvdd*0} 543.5n {dvdd*0} 543.6n {dvdd*1} 548.5n {dvdd*1} 548.6n {dvdd*0} 553.5n {dvdd*0} 553.6n {dvdd*1} 558.5n {dvdd*1} 558.6n {dvdd*0} 568.5n {dvdd*0} 568.6n {dvdd*1} 583.5n {dvdd*1} 583.6n {dvdd*0} 598.5n {dvdd*0} 598.6n {dvdd*1} 608.5n {dvdd*1} 608.6n {dvdd*0} 613.5n {dvdd*0} 613.6n {dvdd*1} 623.5n {dvdd*1} 623.6n {dvdd*0} 633.5n {dvdd*0} 633.6n {dvdd*1} 643.5n {dvdd*1} 643.6n {dvdd*0} 648.5n {dvdd*0} 648.6n {dvdd*1} 663.5n {dvdd*1} 663.6n {dvdd*0} 673.5n {dvdd*0} 673.6n {dvdd*1} 678.5n {dvdd*1} 678.6n {dvdd*0} 688.5n {dvdd*0} 688.6n {dvdd*1} 698.5n {dvdd*1} 698.6n {dvdd*0} 708.5n {dvdd*0} 708.6n {dvdd*1} 713.5n {dvdd*1} 713.6n {dvdd*0} 723.5n {dvdd*0} 723.6n {dvdd*1} 738.5n {dvdd*1} 738.6n {dvdd*0} 753.5n {dvdd*0} 753.6n {dvdd*1} 763.5n {dvdd*1} 763.6n {dvdd*0} 768.5n {dvdd*0} 768.6n {dvdd*1} 773.5n {dvdd*1} 773.6n {dvdd*0} 778.5n {dvdd*0} 778.6n {dvdd*1} 783.5n {dvdd*1} 783.6n {dvdd*0} 793.5n {dvdd*0} 793.6n {dvdd*1} 813.5n {dvdd*1} 813.6n {dvdd*0} 818.5n {dvdd*0} 818.6n {dvdd*1} 823.5n {dvdd*1} 823.6n {dvdd*0} 828.5n {dvdd*0} 828.6n {dvdd*1} 833.5n {dvdd*1} 833.6n {dvdd*0} 843.5n {dvdd*0} 843.6n {dvdd*1} 863.5n {dvdd*1} 863.6n {dvdd*0} 873.5n {dvdd*0} 873.6n {dvdd*1} 878.5n {dvdd*1} 878.6n {dvdd*0} 883.5n {dvdd*0} 883.6n {dvdd*1} 893.5n {dvdd*1} 893.6n {dvdd*0} 898.5n {dvdd*0} 898.6n {dvdd*1} 913.5n {dvdd*1} 913.6n {dvdd*0} 918.5n {dvdd*0} 918.6n {dvdd*1} 968.5n {dvdd*1} 968.6n {dvdd*0} 973.5n {dvdd*0} 973.6n {dvdd*1} 978.5n {dvdd*1} 978.6n {dvdd*0} 983.5n {dvdd*0} 983.6n {dvdd*1} 988.5n {dvdd*1} 988.6n {dvdd*0} 993.5n {dvdd*0} 993.6n {dvdd*1} 1043.5n {dvdd*1} 1043.6n {dvdd*0} 1048.5n {dvdd*0} 1048.6n {dvdd*1} 1063.5n {dvdd*1} 1063.6n {dvdd*0} 1068.5n {dvdd*0} 1068.6n {dvdd*1} 1078.5n {dvdd*1} 1078.6n {dvdd*0} 1083.5n {dvdd*0} 1083.6n {dvdd*1} 1088.5n {dvdd*1} 1088.6n {dvdd*0} 1098.5n {dvdd*0} 1098.6n {dvdd*1} 1118.5n {dvdd*1} 1118.6n {dvdd*0} 1128.5n {dvdd*0} 1128.6n {dvdd*1} 1133.5n {dvdd*1} 1133.6n {dvdd*0} 1138.5n {dvdd*0} 1138.6n {dvdd*1} 1143.5n {dvdd*1} 1143.6n {dvdd*0} 1148.5n {dvdd*0} 1148.6n {dvdd*1} 1168.5n {dvdd*1} 1168.6n {dvdd*0} 1178.5n {dvdd*0} 1178.6n {dvdd*1} 1183.5n {dvdd*1} 1183.6n {dvdd*0} 1188.5n {dvdd*0} 1188.6n {dvdd*1} 1193.5n {dvdd*1} 1193.6n {dvdd*0} 1198.5n {dvdd*0} 1198.6n {dvdd*1} 1208.5n {dvdd*1} 1208.6n {dvdd*0} 1223.5n {dvdd*0} 1223.6n {dvdd*1} 1238.5n {dvdd*1} 1238.6n {dvdd*0} 1248.5n {dvdd*0} 1248.6n {dvdd*1} 1253.5n {dvdd*1} 1253.6n {dvdd*0} 1263.5n {dvdd*0} 1263.6n {dvdd*1} 1273.5n {dvdd*1} 1273.6n {dvdd*0} 1283.5n {dvdd*0} 1283.6n {dvdd*1} 1288.5n {dvdd*1} 1288.6n {dvdd*0})
rd1 d1_source D1 50
vd2 d2_source 0 pwl(0 {dvdd*0} 8.5n {dvdd*0} 8.6n {dvdd*1} 13.5n {dvdd*1} 13.6n {dvdd*0} 23.5n {dvdd*0} 23.6n {dvdd*1} 28.5n {dvdd*1} 28.6n {dvdd*0} 43.5n {dvdd*0} 43.6n {dvdd*1} 48.5n {dvdd*1} 48.6n {dvdd*0} 53.5n {dvdd*0} 53.6n {dvdd*1} 63.5n {dvdd*1} 63.6n {dvdd*0} 78.5n {dvdd*0} 78.6n {dvdd*1} 93.5n {dvdd*1} 93.6n {dvdd*0} 103.5n {dvdd*0} 103.6n {dvdd*1} 123.5n {dvdd*1} 123.6n {dvdd*0} 128.5n {dvdd*0} 128.6n {dvdd*1} 148.5n {dvdd*1} 148.6n {dvdd*0} 153.5n {dvdd*0} 153.6n {dvdd*1} 188.5n {dvdd*1} 188.6n {dvdd*0} 198.5n {dvdd*0} 198.6n {dvdd*1} 203.5n {dvdd*1} 203.6n {dvdd*0} 223.5n {dvdd*0} 223.6n {dvdd*1} 253.5n {dvdd*1} 253.6n {dvdd*0} 278.5n {dvdd*0} 278.6n {dvdd*1} 283.5n {dvdd*1} 283.6n {dvdd*0} 293.5n {dvdd*0} 293.6n {dvdd*1} 303.5n {dvdd*1} 303.6n {dvdd*0} 308.5n {dvdd*0} 308.6n {dvdd*1} 323.5n {dvdd*1} 323.6n {dvdd*0} 328.5n {dvdd*0} 328.6n {dvdd*1} 333.5n {dvdd*1} 333.6n {dvdd*0} 338.5n {dvdd*0} 338.6n {dvdd*1} 343.5n {dvdd*1} 343.6n {dvdd*0} 348.5n {dvdd*0} 348.6n {dvdd*1} 353.5n {dvdd*1} 353.6n {dvdd*0} 358.5n {dvdd*0} 358.6n {dvdd*1} 373.5n {dvdd*1} 373.6n {dvdd*0} 378.5n {dvdd*0} 378.6n {dvdd*1} 388.5n {dvdd*1} 388.6n {dvdd*0} 398.5n {dvdd*0} 398.6n {dvdd*1} 403.5n {dvdd*1} 403.6n {dvdd*0} 428.5n {dvdd*0} 428.6n {dvdd*1} 458.5n {dvdd*1} 458.6n {dvdd*0} 478.5n {dvdd*0} 478.6n {dvdd*1} 483.5n {dvdd*1} 483.6n {dvdd*0} 493.5n {dvdd*0} 493.6n {dvdd*1} 528.5n {dvdd*1} 528.6n {dvdd*0} 533.5n {dvdd*0} 533.6n {dvdd*1} 553.5n {dvdd*1} 553.6n {dvdd*0} 558.5n {dvdd*0} 558.6n {dvdd*1} 578.5n {dvdd*1} 578.6n {dvdd*0} 588.5n {dvdd*0} 588.6n {dvdd*1} 603.5n {dvdd*1} 603.6n {dvdd*0} 618.5n {dvdd*0} 618.6n {dvdd*1} 628.5n {dvdd*1} 628.6n {dvdd*0} 633.5n {dvdd*0} 633.6n {dvdd*1} 638.5n {dvdd*1} 638.6n {dvdd*0} 653.5n {dvdd*0} 653.6n {dvdd*1} 663.5n {dvdd*1} 663.6n {dvdd*0} 668.5n {dvdd*0} 668.6n {dvdd*1} 683.5n {dvdd*1} 683.6n {dvdd*0} 688.5n {dvdd*0} 688.6n {dvdd*1} 693.5n {dvdd*1} 693.6n {dvdd*0} 703.5n {dvdd*0} 703.6n {dvdd*1} 718.5n {dvdd*1} 718.6n {dvdd*0} 733.5n {dvdd*0} 733.6n {dvdd*1} 743.5n {dvdd*1} 743.6n {dvdd*0} 763.5n {dvdd*0} 763.6n {dvdd*1} 768.5n {dvdd*1} 768.6n {dvdd*0} 788.5n {dvdd*0} 788.6n {dvdd*1} 793.5n {dvdd*1} 793.6n {dvdd*0} 828.5n {dvdd*0} 828.6n {dvdd*1} 838.5n {dvdd*1} 838.6n {dvdd*0} 843.5n {dvdd*0} 843.6n {dvdd*1} 863.5n {dvdd*1} 863.6n {dvdd*0} 893.5n {dvdd*0} 893.6n {dvdd*1} 918.5n {dvdd*1} 918.6n {dvdd*0} 923.5n {dvdd*0} 923.6n {dvdd*1} 933.5n {dvdd*1} 933.6n {dvdd*0} 943.5n {dvdd*0} 943.6n {dvdd*1} 948.5n {dvdd*1} 948.6n {dvdd*0} 963.5n {dvdd*0} 963.6n {dvdd*1} 968.5n {dvdd*1} 968.6n {dvdd*0} 973.5n {dvdd*0} 973.6n {dvdd*1} 978.5n {dvdd*1} 978.6n {dvdd*0} 983.5n {dvdd*0} 983.6n {dvdd*1} 988.5n {dvdd*1} 988.6n {dvdd*0} 993.5n {dvdd*0} 993.6n {dvdd*1} 998.5n {dvdd*1} 998.6n {dvdd*0} 1013.5n {dvdd*0} 1013.6n {dvdd*1} 1018.5n {dvdd*1} 1018.6n {dvdd*0} 1028.5n {dvdd*0} 1028.6n {dvdd*1} 1038.5n {dvdd*1} 1038.6n {dvdd*0} 1043.5n {dvdd*0} 1043.6n {dvdd*1} 1068.5n {dvdd*1} 1068.6n {dvdd*0} 1098.5n {dvdd*0} 1098.6n {dvdd*1} 1118.5n {dvdd*1} 1118.6n {dvdd*0} 1123.5n {dvdd*0} 1123.6n {dvdd*1} 1133.5n {dvdd*1} 1133.6n {dvdd*0} 1168.5n {dvdd*0} 1168.6n {dvdd*1} 1173.5n {dvdd*1} 1173.6n {dvdd*0} 1193.5n {dvdd*0} 1193.6n {dvdd*1} 1198.5n {dvdd*1} 1198.6n {dvdd*0} 1218.5n {dvdd*0} 1218.6n {dvdd*1} 1228.5n {dvdd*1} 1228.6n {dvdd*0} 1243.5n {dvdd*0} 1243.6n {dvdd*1} 1258.5n {dvdd*1} 1258.6n {dvdd*0} 1268.5n {dvdd*0} 1268.6n {dvdd*1} 1273.5n {dvdd*1} 1273.6n {dvdd*0} 1278.5n {dvdd*0} 1278.6n {dvdd*1} 1293.5n {dvdd*1} 1293.6n {dvdd*0})
rd2 d2_source D2 50
vd3 d3_source 0 pwl(0 {dvdd*0} 13.5n {dvdd*0} 13.6n {dvdd*1} 18.5n {dvdd*1} 18.6n {dvdd*0} 28.5n {dvdd*0} 28.6n {dvdd*1} 53.5n {dvdd*1} 53.6n {dvdd*0} 68.5n {dvdd*0} 68.6n {dvdd*1} 73.5n {dvdd*1} 73.6n {dvdd*0} 78.5n {dvdd*0} 78.6n {dvdd*1} 83.5n {dvdd*1} 83.6n {dvdd*0} 98.5n {dvdd*0} 98.6n {dvdd*1} 113.5n {dvdd*1} 113.6n {dvdd*0} 118.5n {dvdd*0} 118.6n {dvdd*1} 123.5n {dvdd*1} 123.6n {dvdd*0} 133.5n {dvdd*0} 133.6n {dvdd*1} 148.5n {dvdd*1} 148.6n {dvdd*0} 153.5n {dvdd*0} 153.6n {dvdd*1} 163.5n {dvdd*1} 163.6n {dvdd*0} 168.5n {dvdd*0} 168.6n {dvdd*1} 173.5n {dvdd*1} 173.6n {dvdd*0} 183.5n {dvdd*0} 183.6n {dvdd*1} 188.5n {dvdd*1} 188.6n {dvdd*0} 198.5n {dvdd*0} 198.6n {dvdd*1} 213.5n {dvdd*1} 213.6n {dvdd*0} 218.5n {dvdd*0} 218.6n {dvdd*1} 233.5n {dvdd*1} 233.6n {dvdd*0} 238.5n {dvdd*0} 238.6n {dvdd*1} 253.5n {dvdd*1} 253.6n {dvdd*0} 263.5n {dvdd*0} 263.6n {dvdd*1} 268.5n {dvdd*1} 268.6n {dvdd*0} 273.5n {dvdd*0} 273.6n {dvdd*1} 288.5n {dvdd*1} 288.6n {dvdd*0} 313.5n {dvdd*0} 313.6n {dvdd*1} 318.5n {dvdd*1} 318.6n {dvdd*0} 323.5n {dvdd*0} 323.6n {dvdd*1} 328.5n {dvdd*1} 328.6n {dvdd*0} 333.5n {dvdd*0} 333.6n {dvdd*1} 348.5n {dvdd*1} 348.6n {dvdd*0} 353.5n {dvdd*0} 353.6n {dvdd*1} 358.5n {dvdd*1} 358.6n {dvdd*0} 363.5n {dvdd*0} 363.6n {dvdd*1} 368.5n {dvdd*1} 368.6n {dvdd*0} 393.5n {dvdd*0} 393.6n {dvdd*1} 408.5n {dvdd*1} 408.6n {dvdd*0} 413.5n {dvdd*0} 413.6n {dvdd*1} 418.5n {dvdd*1} 418.6n {dvdd*0} 428.5n {dvdd*0} 428.6n {dvdd*1} 443.5n {dvdd*1} 443.6n {dvdd*0} 448.5n {dvdd*0} 448.6n {dvdd*1} 463.5n {dvdd*1} 463.6n {dvdd*0} 468.5n {dvdd*0} 468.6n {dvdd*1} 483.5n {dvdd*1} 483.6n {dvdd*0} 493.5n {dvdd*0} 493.6n {dvdd*1} 498.5n {dvdd*1} 498.6n {dvdd*0} 508.5n {dvdd*0} 508.6n {dvdd*1} 513.5n {dvdd*1} 513.6n {dvdd*0} 518.5n {dvdd*0} 518.6n {dvdd*1} 528.5n {dvdd*1} 528.6n {dvdd*0} 533.5n {dvdd*0} 533.6n {dvdd*1} 548.5n {dvdd*1} 548.6n {dvdd*0} 558.5n {dvdd*0} 558.6n {dvdd*1} 563.5n {dvdd*1} 563.6n {dvdd*0} 568.5n {dvdd*0} 568.6n {dvdd*1} 583.5n {dvdd*1} 583.6n {dvdd*0} 598.5n {dvdd*0} 598.6n {dvdd*1} 603.5n {dvdd*1} 603.6n {dvdd*0} 608.5n {dvdd*0} 608.6n {dvdd*1} 613.5n {dvdd*1} 613.6n {dvdd*0} 628.5n {dvdd*0} 628.6n {dvdd*1} 653.5n {dvdd*1} 653.6n {dvdd*0} 658.5n {dvdd*0} 658.6n {dvdd*1} 668.5n {dvdd*1} 668.6n {dvdd*0} 693.5n {dvdd*0} 693.6n {dvdd*1} 708.5n {dvdd*1} 708.6n {dvdd*0} 713.5n {dvdd*0} 713.6n {dvdd*1} 718.5n {dvdd*1} 718.6n {dvdd*0} 723.5n {dvdd*0} 723.6n {dvdd*1} 738.5n {dvdd*1} 738.6n {dvdd*0} 753.5n {dvdd*0} 753.6n {dvdd*1} 758.5n {dvdd*1} 758.6n {dvdd*0} 763.5n {dvdd*0} 763.6n {dvdd*1} 773.5n {dvdd*1} 773.6n {dvdd*0} 788.5n {dvdd*0} 788.6n {dvdd*1} 793.5n {dvdd*1} 793.6n {dvdd*0} 803.5n {dvdd*0} 803.6n {dvdd*1} 808.5n {dvdd*1} 808.6n {dvdd*0} 813.5n {dvdd*0} 813.6n {dvdd*1} 823.5n {dvdd*1} 823.6n {dvdd*0} 828.5n {dvdd*0} 828.6n {dvdd*1} 838.5n {dvdd*1} 838.6n {dvdd*0} 853.5n {dvdd*0} 853.6n {dvdd*1} 858.5n {dvdd*1} 858.6n {dvdd*0} 873.5n {dvdd*0} 873.6n {dvdd*1} 878.5n {dvdd*1} 878.6n {dvdd*0} 893.5n {dvdd*0} 893.6n {dvdd*1} 903.5n {dvdd*1} 903.6n {dvdd*0} 908.5n {dvdd*0} 908.6n {dvdd*1} 913.5n {dvdd*1} 913.6n {dvdd*0} 928.5n {dvdd*0} 928.6n {dvdd*1} 953.5n {dvdd*1} 953.6n {dvdd*0} 958.5n {dvdd*0} 958.6n {dvdd*1} 963.5n {dvdd*1} 963.6n {dvdd*0} 968.5n {dvdd*0} 968.6n {dvdd*1} 973.5n {dvdd*1} 973.6n {dvdd*0} 988.5n {dvdd*0} 988.6n {dvdd*1} 993.5n {dvdd*1} 993.6n {dvdd*0} 998.5n {dvdd*0} 998.6n {dvdd*1} 1003.5n {dvdd*1} 1003.6n {dvdd*0} 1008.5n {dvdd*0} 1008.6n {dvdd*1} 1033.5n {dvdd*1} 1033.6n {dvdd*0} 1048.5n {dvdd*0} 1048.6n {dvdd*1} 1053.5n {dvdd*1} 1053.6n {dvdd*0} 1058.5n {dvdd*0} 1058.6n {dvdd*1} 1068.5n {dvdd*1} 1068.6n {dvdd*0} 1083.5n {dvdd*0} 1083.6n {dvdd*1} 1088.5n {dvdd*1} 1088.6n {dvdd*0} 1103.5n {dvdd*0} 1103.6n {dvdd*1} 1108.5n {dvdd*1} 1108.6n {dvdd*0} 1123.5n {dvdd*0} 1123.6n {dvdd*1} 1133.5n {dvdd*1} 1133.6n {dvdd*0} 1138.5n {dvdd*0} 1138.6n {dvdd*1} 1148.5n {dvdd*1} 1148.6n {dvdd*0} 1153.5n {dvdd*0} 1153.6n {dvdd*1} 1158.5n {dvdd*1} 1158.6n {dvdd*0} 1168.5n {dvdd*0} 1168.6n {dvdd*1} 1173.5n {dvdd*1} 1173.6n {dvdd*0} 1188.5n {dvdd*0} 1188.6n {dvdd*1} 1198.5n {dvdd*1} 1198.6n {dvdd*0} 1203.5n {dvdd*0} 1203.6n {dvdd*1} 1208.5n {dvdd*1} 1208.6n {dvdd*0} 1223.5n {dvdd*0} 1223.6n {dvdd*1} 1238.5n {dvdd*1} 1238.6n {dvdd*0} 1243.5n {dvdd*0} 1243.6n {dvdd*1} 1248.5n {dvdd*1} 1248.6n {dvdd*0} 1253.5n {dvdd*0} 1253.6n {dvdd*1} 1268.5n {dvdd*1} 1268.6n {dvdd*0} 1293.5n {dvdd*0} 1293.6n {dvdd*1})
rd3 d3_source D3 50
vd4 d4_source 0 pwl(0 {dvdd*0} 8.5n {dvdd*0} 8.6n {dvdd*1} 18.5n {dvdd*1} 18.6n {dvdd*0} 38.5n {dvdd*0} 38.6n {dvdd*1} 53.5n {dvdd*1} 53.6n {dvdd*0} 68.5n {dvdd*0} 68.6n {dvdd*1} 78.5n {dvdd*1} 78.6n {dvdd*0} 83.5n {dvdd*0} 83.6n {dvdd*1} 88.5n {dvdd*1} 88.6n {dvdd*0} 103.5n {dvdd*0} 103.6n {dvdd*1} 113.5n {dvdd*1} 113.6n {dvdd*0} 123.5n {dvdd*0} 123.6n {dvdd*1} 133.5n {dvdd*1} 133.6n {dvdd*0} 138.5n {dvdd*0} 138.6n {dvdd*1} 168.5n {dvdd*1} 168.6n {dvdd*0} 213.5n {dvdd*0} 213.6n {dvdd*1} 248.5n {dvdd*1} 248.6n {dvdd*0} 253.5n {dvdd*0} 253.6n {dvdd*1} 263.5n {dvdd*1} 263.6n {dvdd*0} 273.5n {dvdd*0} 273.6n {dvdd*1} 283.5n {dvdd*1} 283.6n {dvdd*0} 298.5n {dvdd*0} 298.6n {dvdd*1} 318.5n {dvdd*1} 318.6n {dvdd*0} 333.5n {dvdd*0} 333.6n {dvdd*1} 348.5n {dvdd*1} 348.6n {dvdd*0} 363.5n {dvdd*0} 363.6n {dvdd*1} 383.5n {dvdd*1} 383.6n {dvdd*0} 398.5n {dvdd*0} 398.6n {dvdd*1} 408.5n {dvdd*1} 408.6n {dvdd*0} 418.5n {dvdd*0} 418.6n {dvdd*1} 428.5n {dvdd*1} 428.6n {dvdd*0} 433.5n {dvdd*0} 433.6n {dvdd*1} 468.5n {dvdd*1} 468.6n {dvdd*0} 513.5n {dvdd*0} 513.6n {dvdd*1} 543.5n {dvdd*1} 543.6n {dvdd*0} 548.5n {dvdd*0} 548.6n {dvdd*1} 558.5n {dvdd*1} 558.6n {dvdd*0} 568.5n {dvdd*0} 568.6n {dvdd*1} 578.5n {dvdd*1} 578.6n {dvdd*0} 593.5n {dvdd*0} 593.6n {dvdd*1} 598.5n {dvdd*1} 598.6n {dvdd*0} 603.5n {dvdd*0} 603.6n {dvdd*1} 613.5n {dvdd*1} 613.6n {dvdd*0} 628.5n {dvdd*0} 628.6n {dvdd*1} 643.5n {dvdd*1} 643.6n {dvdd*0} 658.5n {dvdd*0} 658.6n {dvdd*1} 678.5n {dvdd*1} 678.6n {dvdd*0} 693.5n {dvdd*0} 693.6n {dvdd*1} 708.5n {dvdd*1} 708.6n {dvdd*0} 718.5n {dvdd*0} 718.6n {dvdd*1} 723.5n {dvdd*1} 723.6n {dvdd*0} 728.5n {dvdd*0} 728.6n {dvdd*1} 743.5n {dvdd*1} 743.6n {dvdd*0} 753.5n {dvdd*0} 753.6n {dvdd*1} 763.5n {dvdd*1} 763.6n {dvdd*0} 773.5n {dvdd*0} 773.6n {dvdd*1} 778.5n {dvdd*1} 778.6n {dvdd*0} 808.5n {dvdd*0} 808.6n {dvdd*1} 853.5n {dvdd*1} 853.6n {dvdd*0} 888.5n {dvdd*0} 888.6n {dvdd*1} 893.5n {dvdd*1} 893.6n {dvdd*0} 903.5n {dvdd*0} 903.6n {dvdd*1} 913.5n {dvdd*1} 913.6n {dvdd*0} 923.5n {dvdd*0} 923.6n {dvdd*1} 938.5n {dvdd*1} 938.6n {dvdd*0} 958.5n {dvdd*0} 958.6n {dvdd*1} 973.5n {dvdd*1} 973.6n {dvdd*0} 988.5n {dvdd*0} 988.6n {dvdd*1} 1003.5n {dvdd*1} 1003.6n {dvdd*0} 1023.5n {dvdd*0} 1023.6n {dvdd*1} 1038.5n {dvdd*1} 1038.6n {dvdd*0} 1048.5n {dvdd*0} 1048.6n {dvdd*1} 1058.5n {dvdd*1} 1058.6n {dvdd*0} 1068.5n {dvdd*0} 1068.6n {dvdd*1} 1073.5n {dvdd*1} 1073.6n {dvdd*0} 1108.5n {dvdd*0} 1108.6n {dvdd*1} 1153.5n {dvdd*1} 1153.6n {dvdd*0} 1183.5n {dvdd*0} 1183.6n {dvdd*1} 1188.5n {dvdd*1} 1188.6n {dvdd*0} 1198.5n {dvdd*0} 1198.6n {dvdd*1} 1208.5n {dvdd*1} 1208.6n {dvdd*0} 1218.5n {dvdd*0} 1218.6n {dvdd*1} 1233.5n {dvdd*1} 1233.6n {dvdd*0} 1238.5n {dvdd*0} 1238.6n {dvdd*1} 1243.5n {dvdd*1} 1243.6n {dvdd*0} 1253.5n {dvdd*0} 1253.6n {dvdd*1} 1268.5n {dvdd*1} 1268.6n {dvdd*0} 1283.5n {dvdd*0} 1283.6n {dvdd*1})
rd4 d4_source D4 50
vd5 d5_source 0 pwl(0 {dvdd*0} 8.5n {dvdd*0} 8.6n {dvdd*1} 13.5n {dvdd*1} 13.6n {dvdd*0} 23.5n {dvdd*0} 23.6n {dvdd*1} 28.5n {dvdd*1} 28.6n {dvdd*0} 33.5n {dvdd*0} 33.6n {dvdd*1} 58.5n {dvdd*1} 58.6n {dvdd*0} 63.5n {dvdd*0} 63.6n {dvdd*1} 73.5n {dvdd*1} 73.6n {dvdd*0} 78.5n {dvdd*0} 78.6n {dvdd*1} 83.5n {dvdd*1} 83.6n {dvdd*0} 108.5n {dvdd*0} 108.6n {dvdd*1} 118.5n {dvdd*1} 118.6n {dvdd*0} 123.5n {dvdd*0} 123.6n {dvdd*1} 128.5n {dvdd*1} 128.6n {dvdd*0} 133.5n {dvdd*0} 133.6n {dvdd*1} 153.5n {dvdd*1} 153.6n {dvdd*0} 158.5n {dvdd*0} 158.6n {dvdd*1} 163.5n {dvdd*1} 163.6n {dvdd*0} 168.5n {dvdd*0} 168.6n {dvdd*1} 173.5n {dvdd*1} 173.6n {dvdd*0} 178.5n {dvdd*0} 178.6n {dvdd*1} 183.5n {dvdd*1} 183.6n {dvdd*0} 203.5n {dvdd*0} 203.6n {dvdd*1} 208.5n {dvdd*1} 208.6n {dvdd*0} 213.5n {dvdd*0} 213.6n {dvdd*1} 218.5n {dvdd*1} 218.6n {dvdd*0} 223.5n {dvdd*0} 223.6n {dvdd*1} 228.5n {dvdd*1} 228.6n {dvdd*0} 233.5n {dvdd*0} 233.6n {dvdd*1} 253.5n {dvdd*1} 253.6n {dvdd*0} 258.5n {dvdd*0} 258.6n {dvdd*1} 263.5n {dvdd*1} 263.6n {dvdd*0} 268.5n {dvdd*0} 268.6n {dvdd*1} 278.5n {dvdd*1} 278.6n {dvdd*0} 303.5n {dvdd*0} 303.6n {dvdd*1} 308.5n {dvdd*1} 308.6n {dvdd*0} 313.5n {dvdd*0} 313.6n {dvdd*1} 323.5n {dvdd*1} 323.6n {dvdd*0} 328.5n {dvdd*0} 328.6n {dvdd*1} 353.5n {dvdd*1} 353.6n {dvdd*0} 358.5n {dvdd*0} 358.6n {dvdd*1} 368.5n {dvdd*1} 368.6n {dvdd*0} 373.5n {dvdd*0} 373.6n {dvdd*1} 378.5n {dvdd*1} 378.6n {dvdd*0} 403.5n {dvdd*0} 403.6n {dvdd*1} 413.5n {dvdd*1} 413.6n {dvdd*0} 418.5n {dvdd*0} 418.6n {dvdd*1} 423.5n {dvdd*1} 423.6n {dvdd*0} 428.5n {dvdd*0} 428.6n {dvdd*1} 448.5n {dvdd*1} 448.6n {dvdd*0} 453.5n {dvdd*0} 453.6n {dvdd*1} 458.5n {dvdd*1} 458.6n {dvdd*0} 463.5n {dvdd*0} 463.6n {dvdd*1} 468.5n {dvdd*1} 468.6n {dvdd*0} 473.5n {dvdd*0} 473.6n {dvdd*1} 478.5n {dvdd*1} 478.6n {dvdd*0} 498.5n {dvdd*0} 498.6n {dvdd*1} 503.5n {dvdd*1} 503.6n {dvdd*0} 508.5n {dvdd*0} 508.6n {dvdd*1} 513.5n {dvdd*1} 513.6n {dvdd*0} 518.5n {dvdd*0} 518.6n {dvdd*1} 523.5n {dvdd*1} 523.6n {dvdd*0} 528.5n {dvdd*0} 528.6n {dvdd*1} 548.5n {dvdd*1} 548.6n {dvdd*0} 553.5n {dvdd*0} 553.6n {dvdd*1} 558.5n {dvdd*1} 558.6n {dvdd*0} 563.5n {dvdd*0} 563.6n {dvdd*1} 573.5n {dvdd*1} 573.6n {dvdd*0} 598.5n {dvdd*0} 598.6n {dvdd*1} 603.5n {dvdd*1} 603.6n {dvdd*0} 608.5n {dvdd*0} 608.6n {dvdd*1} 618.5n {dvdd*1} 618.6n {dvdd*0} 623.5n {dvdd*0} 623.6n {dvdd*1} 648.5n {dvdd*1} 648.6n {dvdd*0} 653.5n {dvdd*0} 653.6n {dvdd*1} 663.5n {dvdd*1} 663.6n {dvdd*0} 668.5n {dvdd*0} 668.6n {dvdd*1} 673.5n {dvdd*1} 673.6n {dvdd*0} 698.5n {dvdd*0} 698.6n {dvdd*1} 703.5n {dvdd*1} 703.6n {dvdd*0} 713.5n {dvdd*0} 713.6n {dvdd*1} 718.5n {dvdd*1} 718.6n {dvdd*0} 723.5n {dvdd*0} 723.6n {dvdd*1} 748.5n {dvdd*1} 748.6n {dvdd*0} 758.5n {dvdd*0} 758.6n {dvdd*1} 763.5n {dvdd*1} 763.6n {dvdd*0} 768.5n {dvdd*0} 768.6n {dvdd*1} 773.5n {dvdd*1} 773.6n {dvdd*0} 793.5n {dvdd*0} 793.6n {dvdd*1} 798.5n {dvdd*1} 798.6n {dvdd*0} 803.5n {dvdd*0} 803.6n {dvdd*1} 808.5n {dvdd*1} 808.6n {dvdd*0} 813.5n {dvdd*0} 813.6n {dvdd*1} 818.5n {dvdd*1} 818.6n {dvdd*0} 823.5n {dvdd*0} 823.6n {dvdd*1} 843.5n {dvdd*1} 843.6n {dvdd*0} 848.5n {dvdd*0} 848.6n {dvdd*1} 853.5n {dvdd*1} 853.6n {dvdd*0} 858.5n {dvdd*0} 858.6n {dvdd*1} 863.5n {dvdd*1} 863.6n {dvdd*0} 868.5n {dvdd*0} 868.6n {dvdd*1} 873.5n {dvdd*1} 873.6n {dvdd*0} 893.5n {dvdd*0} 893.6n {dvdd*1} 898.5n {dvdd*1} 898.6n {dvdd*0} 903.5n {dvdd*0} 903.6n {dvdd*1} 908.5n {dvdd*1} 908.6n {dvdd*0} 918.5n {dvdd*0} 918.6n {dvdd*1} 943.5n {dvdd*1} 943.6n {dvdd*0} 948.5n {dvdd*0} 948.6n {dvdd*1} 953.5n {dvdd*1} 953.6n {dvdd*0} 963.5n {dvdd*0} 963.6n {dvdd*1} 968.5n {dvdd*1} 968.6n {dvdd*0} 993.5n {dvdd*0} 993.6n {dvdd*1} 998.5n {dvdd*1} 998.6n {dvdd*0} 1008.5n {dvdd*0} 1008.6n {dvdd*1} 1013.5n {dvdd*1} 1013.6n {dvdd*0} 1018.5n {dvdd*0} 1018.6n {dvdd*1} 1043.5n {dvdd*1} 1043.6n {dvdd*0} 1053.5n {dvdd*0} 1053.6n {dvdd*1} 1058.5n {dvdd*1} 1058.6n {dvdd*0} 1063.5n {dvdd*0} 1063.6n {dvdd*1} 1068.5n {dvdd*1} 1068.6n {dvdd*0} 1088.5n {dvdd*0} 1088.6n {dvdd*1} 1093.5n {dvdd*1} 1093.6n {dvdd*0} 1098.5n {dvdd*0} 1098.6n {dvdd*1} 1103.5n {dvdd*1} 1103.6n {dvdd*0} 1108.5n {dvdd*0} 1108.6n {dvdd*1} 1113.5n {dvdd*1} 1113.6n {dvdd*0} 1118.5n {dvdd*0} 1118.6n {dvdd*1} 1138.5n {dvdd*1} 1138.6n {dvdd*0} 1143.5n {dvdd*0} 1143.6n {dvdd*1} 1148.5n {dvdd*1} 1148.6n {dvdd*0} 1153.5n {dvdd*0} 1153.6n {dvdd*1} 1158.5n {dvdd*1} 1158.6n {dvdd*0} 1163.5n {dvdd*0} 1163.6n {dvdd*1} 1168.5n {dvdd*1} 1168.6n {dvdd*0} 1188.5n {dvdd*0} 1188.6n {dvdd*1} 1193.5n {dvdd*1} 1193.6n {dvdd*0} 1198.5n {dvdd*0} 1198.6n {dvdd*1} 1203.5n {dvdd*1} 1203.6n {dvdd*0} 1213.5n {dvdd*0} 1213.6n {dvdd*1} 1238.5n {dvdd*1} 1238.6n {dvdd*0} 1243.5n {dvdd*0} 1243.6n {dvdd*1} 1248.5n {dvdd*1} 1248.6n {dvdd*0} 1258.5n {dvdd*0} 1258.6n {dvdd*1} 1263.5n {dvdd*1} 1263.6n {dvdd*0} 1288.5n {dvdd*0} 1288.6n {dvdd*1} 1293.5n {dvdd*1} 1293.6n {dvdd*0})
rd5 d5_source D5 50
vd6 d6_source 0 pwl(0 {dvdd*0} 13.5n {dvdd*0} 13.6n {dvdd*1} 18.5n {dvdd*1} 18.6n {dvdd*0} 28.5n {dvdd*0} 28.6n {dvdd*1} 63.5n {dvdd*1} 63.6n {dvdd*0} 68.5n {dvdd*0} 68.6n {dvdd*1} 78.5n {dvdd*1} 78.6n {dvdd*0} 113.5n {dvdd*0} 113.6n {dvdd*1} 118.5n {dvdd*1} 118.6n {dvdd*0} 128.5n {dvdd*0} 128.6n {dvdd*1} 158.5n {dvdd*1} 158.6n {dvdd*0} 168.5n {dvdd*0} 168.6n {dvdd*1} 178.5n {dvdd*1} 178.6n {dvdd*0} 208.5n {dvdd*0} 208.6n {dvdd*1} 218.5n {dvdd*1} 218.6n {dvdd*0} 228.5n {dvdd*0} 228.6n {dvdd*1} 258.5n {dvdd*1} 258.6n {dvdd*0} 268.5n {dvdd*0} 268.6n {dvdd*1} 273.5n {dvdd*1} 273.6n {dvdd*0} 308.5n {dvdd*0} 308.6n {dvdd*1} 318.5n {dvdd*1} 318.6n {dvdd*0} 323.5n {dvdd*0} 323.6n {dvdd*1} 358.5n {dvdd*1} 358.6n {dvdd*0} 363.5n {dvdd*0} 363.6n {dvdd*1} 373.5n {dvdd*1} 373.6n {dvdd*0} 408.5n {dvdd*0} 408.6n {dvdd*1} 413.5n {dvdd*1} 413.6n {dvdd*0} 423.5n {dvdd*0} 423.6n {dvdd*1} 453.5n {dvdd*1} 453.6n {dvdd*0} 463.5n {dvdd*0} 463.6n {dvdd*1} 473.5n {dvdd*1} 473.6n {dvdd*0} 503.5n {dvdd*0} 503.6n {dvdd*1} 513.5n {dvdd*1} 513.6n {dvdd*0} 523.5n {dvdd*0} 523.6n {dvdd*1} 553.5n {dvdd*1} 553.6n {dvdd*0} 563.5n {dvdd*0} 563.6n {dvdd*1} 568.5n {dvdd*1} 568.6n {dvdd*0} 603.5n {dvdd*0} 603.6n {dvdd*1} 613.5n {dvdd*1} 613.6n {dvdd*0} 618.5n {dvdd*0} 618.6n {dvdd*1} 653.5n {dvdd*1} 653.6n {dvdd*0} 658.5n {dvdd*0} 658.6n {dvdd*1} 668.5n {dvdd*1} 668.6n {dvdd*0} 703.5n {dvdd*0} 703.6n {dvdd*1} 708.5n {dvdd*1} 708.6n {dvdd*0} 718.5n {dvdd*0} 718.6n {dvdd*1} 753.5n {dvdd*1} 753.6n {dvdd*0} 758.5n {dvdd*0} 758.6n {dvdd*1} 768.5n {dvdd*1} 768.6n {dvdd*0} 798.5n {dvdd*0} 798.6n {dvdd*1} 808.5n {dvdd*1} 808.6n {dvdd*0} 818.5n {dvdd*0} 818.6n {dvdd*1} 848.5n {dvdd*1} 848.6n {dvdd*0} 858.5n {dvdd*0} 858.6n {dvdd*1} 868.5n {dvdd*1} 868.6n {dvdd*0} 898.5n {dvdd*0} 898.6n {dvdd*1} 908.5n {dvdd*1} 908.6n {dvdd*0} 913.5n {dvdd*0} 913.6n {dvdd*1} 948.5n {dvdd*1} 948.6n {dvdd*0} 958.5n {dvdd*0} 958.6n {dvdd*1} 963.5n {dvdd*1} 963.6n {dvdd*0} 998.5n {dvdd*0} 998.6n {dvdd*1} 1003.5n {dvdd*1} 1003.6n {dvdd*0} 1013.5n {dvdd*0} 1013.6n {dvdd*1} 1048.5n {dvdd*1} 1048.6n {dvdd*0} 1053.5n {dvdd*0} 1053.6n {dvdd*1} 1063.5n {dvdd*1} 1063.6n {dvdd*0} 1093.5n {dvdd*0} 1093.6n {dvdd*1} 1103.5n {dvdd*1} 1103.6n {dvdd*0} 1113.5n {dvdd*0} 1113.6n {dvdd*1} 1143.5n {dvdd*1} 1143.6n {dvdd*0} 1153.5n {dvdd*0} 1153.6n {dvdd*1} 1163.5n {dvdd*1} 1163.6n {dvdd*0} 1193.5n {dvdd*0} 1193.6n {dvdd*1} 1203.5n {dvdd*1} 1203.6n {dvdd*0} 1208.5n {dvdd*0} 1208.6n {dvdd*1} 1243.5n {dvdd*1} 1243.6n {dvdd*0} 1253.5n {dvdd*0} 1253.6n {dvdd*1} 1258.5n {dvdd*1} 1258.6n {dvdd*0} 1293.5n {dvdd*0} 1293.6n {dvdd*1})
rd6 d6_source D6 50
vd7 d7_source 0 pwl(0 {dvdd*0} 18.5n {dvdd*0} 18.6n {dvdd*1} 68.5n {dvdd*1} 68.6n {dvdd*0} 118.5n {dvdd*0} 118.6n {dvdd*1} 168.5n {dvdd*1} 168.6n {dvdd*0} 218.5n {dvdd*0} 218.6n {dvdd*1} 268.5n {dvdd*1} 268.6n {dvdd*0} 318.5n {dvdd*0} 318.6n {dvdd*1} 363.5n {dvdd*1} 363.6n {dvdd*0} 413.5n {dvdd*0} 413.6n {dvdd*1} 463.5n {dvdd*1} 463.6n {dvdd*0} 513.5n {dvdd*0} 513.6n {dvdd*1} 563.5n {dvdd*1} 563.6n {dvdd*0} 613.5n {dvdd*0} 613.6n {dvdd*1} 658.5n {dvdd*1} 658.6n {dvdd*0} 708.5n {dvdd*0} 708.6n {dvdd*1} 758.5n {dvdd*1} 758.6n {dvdd*0} 808.5n {dvdd*0} 808.6n {dvdd*1} 858.5n {dvdd*1} 858.6n {dvdd*0} 908.5n {dvdd*0} 908.6n {dvdd*1} 958.5n {dvdd*1} 958.6n {dvdd*0} 1003.5n {dvdd*0} 1003.6n {dvdd*1} 1053.5n {dvdd*1} 1053.6n {dvdd*0} 1103.5n {dvdd*0} 1103.6n {dvdd*1} 1153.5n {dvdd*1} 1153.6n {dvdd*0} 1203.5n {dvdd*0} 1203.6n {dvdd*1} 1253.5n {dvdd*1} 1253.6n {dvdd*0})
rd7 d7_source D7 50

.control
compose codes values 52 88 128 167 203 232 250 255 248 228 198 162 121 82 47 20 4 0 10 31 62 100 140 179 213 238 253 254 243 220 188 149 109 70 37 14 1 2 15 40 73 112 152 190 222 244 254 252 237 211 176 137 97 59 29 9 0 5 21 49 85 124 165 201 230 249 255 249 230 201 165 124 85 49 21 5 0 9 29 59 97 137 176 211 237 252 254 244 222 190 152 112 73 40 15 2 1 14 37 70 109 149 188 220 243 254 253 238 213 179 140 100 62 31 10 0 4 20 47 82 121 162 198 228 248 255 250 232 203 167 127 88 52 23 5 0 7 27 57 93 134 173 208 235 251 255 245 224 193 155 115 76 42 17 2 1 12 35 67 106 146 185 218 241 254 253 240 215 182 143 103 65 33 11 1 3 18 44 79 118 158 196 226 246 255 250 234 206 170 131 90 54 25 6 0 6 25 54 90 131 170 206 234 250 255 246 226 196 158 118 79 44 18 3 1 11 33 65 103 143 182 215 240 253 254 241 218 185 146 106 67 35 12 1 2 17 42 76 115 155 193 224 245 255 251 235 208 173 134 93 57 27 7 0 5 23 52 88
let period = 5e-09
let warmup = 2
.endc
