* resistors_test_pair, extracted by Magic
.subckt resistors_test_pair IA OA IB OB WA WB VSS
X0 net_4_1_8 OB WB rsil l=8u w=0.5u
X1 VSS VSS VSS rsil l=8u w=0.5u
X2 net_1_2_n0_35 IA VSS rsil l=8u w=0.5u
X3 net_1_2_n0_35 net_2_0_8 VSS rsil l=8u w=0.5u
X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u w=0.5u
X5 OA net_3_1_n0_35 WA rsil l=8u w=0.5u
X6 IB net_5_2_n0_35 VSS rsil l=8u w=0.5u
X7 net_6_0_8 net_5_2_n0_35 VSS rsil l=8u w=0.5u
X8 net_6_0_8 net_4_1_8 WB rsil l=8u w=0.5u
X9 VSS VSS VSS rsil l=8u w=0.5u
Cw0 IA VSS 1.4988e-16
Cw1 OA WA 3.071e-17
Cw2 OB WA 1.1231e-16
Cw3 VSS net_2_0_8 6.099e-17
Cw4 net_0_0 net_7_0 5.861e-16
Rfloat0 net_0_0 0 1e15
Rfloat1 net_7_0 0 1e15
.ends resistors_test_pair
