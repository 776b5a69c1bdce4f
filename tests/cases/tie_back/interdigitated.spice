* copied from build/magic by make magic (signoff extract), input of tests/test_tie_back.py
* resistors_rsil_interdigitated_full_well, extracted by Magic
.subckt resistors_rsil_interdigitated_full_well IA OA IB OB WA WB VSS
X0 net_3_84_4 net_4_52_n0_35 WB rsil l=4u w=0.5u
X1 OA net_7_n0_35 WA rsil l=4u w=0.5u
X2 net_1_36_4 net_0_68_n0_35 WA rsil l=4u w=0.5u
X3 net_10_16_4 net_4_52_n0_35 WB rsil l=4u w=0.5u
X4 VSS VSS VSS rsil l=4u w=0.5u
X5 net_3_84_4 OB WB rsil l=4u w=0.5u
X6 net_10_16_4 IB WB rsil l=4u w=0.5u
X7 VSS VSS VSS rsil l=4u w=0.5u
X8 net_1_36_4 net_7_n0_35 WA rsil l=4u w=0.5u
X9 IA net_0_68_n0_35 WA rsil l=4u w=0.5u
Cw0 IA VSS 1.4961e-16
Cw1 IA WA 3.111e-17
Cw2 IA net_0_68_0 2.922e-17
Cw3 IA net_0_68_n0_35 3.53e-18
Cw4 IA net_1_36_4 1.048e-16
Cw5 IB VSS 1.4961e-16
Cw6 IB WB 3.111e-17
Cw7 IB net_10_16_4 3.53e-18
Cw8 IB net_10_84_0 2.922e-17
Cw9 IB net_4_52_n0_35 1.048e-16
Cw10 OA VSS 6.043e-17
Cw11 OA WA 3.02e-17
Cw12 OA WB 1.1231e-16
Cw13 OA net_10_16_4 7.39e-18
Cw14 OA net_1_36_4 1.048e-16
Cw15 OA net_4_52_n0_35 5.14e-18
Cw16 OA net_7_68_0 2.922e-17
Cw17 OA net_7_n0_35 3.37e-18
Cw18 OB VSS 6.043e-17
Cw19 OB WA 1.1231e-16
Cw20 OB WB 3.02e-17
Cw21 OB net_0_68_n0_35 7.39e-18
Cw22 OB net_1_36_4 5.14e-18
Cw23 OB net_3_84_0 2.922e-17
Cw24 OB net_3_84_4 3.37e-18
Cw25 OB net_4_52_n0_35 1.048e-16
Cw26 VSS WA 6.269e-16
Cw27 VSS WB 6.269e-16
Cw28 VSS net_0_0 4.6674e-16
Cw29 VSS net_0_68_0 3.112e-17
Cw30 VSS net_0_68_n0_35 1.1713e-16
Cw31 VSS net_10_16_0 1.3467e-16
Cw32 VSS net_10_16_4 1.1713e-16
Cw33 VSS net_10_84_0 3.112e-17
Cw34 VSS net_11_52_0 4.6674e-16
Cw35 VSS net_1_36_0 1.3467e-16
Cw36 VSS net_1_36_4 4.2189e-16
Cw37 VSS net_3_84_0 1.2903e-16
Cw38 VSS net_3_84_4 6.007e-17
Cw39 VSS net_4_52_0 1.2888e-16
Cw40 VSS net_4_52_n0_35 4.2189e-16
Cw41 VSS net_7_0 1.2888e-16
Cw42 VSS net_7_68_0 1.2903e-16
Cw43 VSS net_7_n0_35 6.007e-17
Cw44 WA WB 4.283e-17
Cw45 WA net_0_0 1.688e-17
Cw46 WA net_0_68_0 2.2715e-16
Cw47 WA net_0_68_n0_35 3.0654e-16
Cw48 WA net_10_16_0 1.43e-18
Cw49 WA net_1_36_0 2.2763e-16
Cw50 WA net_1_36_4 6.268e-17
Cw51 WA net_3_84_0 2.38e-18
Cw52 WA net_3_84_4 1.95e-18
Cw53 WA net_4_52_0 2.38e-18
Cw54 WA net_4_52_n0_35 1.7027e-16
Cw55 WA net_7_0 2.2763e-16
Cw56 WA net_7_68_0 2.2715e-16
Cw57 WA net_7_n0_35 3.0654e-16
Cw58 WB net_10_16_0 2.2763e-16
Cw59 WB net_10_16_4 3.0654e-16
Cw60 WB net_10_84_0 2.2715e-16
Cw61 WB net_11_52_0 1.688e-17
Cw62 WB net_1_36_0 1.43e-18
Cw63 WB net_1_36_4 1.7027e-16
Cw64 WB net_3_84_0 2.2715e-16
Cw65 WB net_3_84_4 3.0654e-16
Cw66 WB net_4_52_0 2.2763e-16
Cw67 WB net_4_52_n0_35 6.268e-17
Cw68 WB net_7_0 2.38e-18
Cw69 WB net_7_68_0 2.38e-18
Cw70 WB net_7_n0_35 1.95e-18
Cw71 net_0_0 net_0_68_0 2.9305e-16
Cw72 net_0_68_0 net_0_68_n0_35 1.971e-17
Cw73 net_0_68_0 net_1_36_0 2.9305e-16
Cw74 net_0_68_n0_35 net_1_36_0 1.971e-17
Cw75 net_0_68_n0_35 net_1_36_4 3.53e-18
Cw76 net_10_16_0 net_10_16_4 1.971e-17
Cw77 net_10_16_0 net_10_84_0 2.9305e-16
Cw78 net_10_16_0 net_4_52_n0_35 2.922e-17
Cw79 net_10_16_0 net_7_68_0 2.392e-17
Cw80 net_10_16_4 net_10_84_0 1.971e-17
Cw81 net_10_16_4 net_4_52_n0_35 3.53e-18
Cw82 net_10_84_0 net_11_52_0 2.9305e-16
Cw83 net_1_36_0 net_1_36_4 2.922e-17
Cw84 net_1_36_0 net_3_84_0 2.392e-17
Cw85 net_1_36_4 net_3_84_0 1.309e-17
Cw86 net_1_36_4 net_3_84_4 5.019e-17
Cw87 net_1_36_4 net_4_52_0 1.309e-17
Cw88 net_1_36_4 net_4_52_n0_35 2.805e-17
Cw89 net_1_36_4 net_7_0 2.922e-17
Cw90 net_1_36_4 net_7_n0_35 3.37e-18
Cw91 net_3_84_0 net_3_84_4 1.971e-17
Cw92 net_3_84_0 net_4_52_0 2.9305e-16
Cw93 net_3_84_4 net_4_52_0 1.971e-17
Cw94 net_3_84_4 net_4_52_n0_35 3.37e-18
Cw95 net_4_52_0 net_4_52_n0_35 2.922e-17
Cw96 net_4_52_0 net_7_0 2.392e-17
Cw97 net_4_52_n0_35 net_7_0 1.309e-17
Cw98 net_4_52_n0_35 net_7_68_0 1.309e-17
Cw99 net_4_52_n0_35 net_7_n0_35 5.019e-17
Cw100 net_7_0 net_7_68_0 2.9305e-16
Cw101 net_7_0 net_7_n0_35 1.971e-17
Cw102 net_7_68_0 net_7_n0_35 1.971e-17
Rfloat0 net_0_0 0 1e15
Rfloat1 net_0_68_0 0 1e15
Rfloat2 net_10_16_0 0 1e15
Rfloat3 net_10_84_0 0 1e15
Rfloat4 net_11_52_0 0 1e15
Rfloat5 net_1_36_0 0 1e15
Rfloat6 net_3_84_0 0 1e15
Rfloat7 net_4_52_0 0 1e15
Rfloat8 net_7_0 0 1e15
Rfloat9 net_7_68_0 0 1e15
.ends resistors_rsil_interdigitated_full_well
