* capacitor_array test fixture, B's units shortened so that C(A)/C(B) - 1 is +0.40 %
.subckt capacitor_array TA BA TB BB VSS
xa1 TA BA cap_cmim w=14.1u l=14.1u m=1
xa2 TA BA cap_cmim w=14.1u l=14.1u m=1
xb1 TB BB cap_cmim w=14.1u l=14.043613u m=1
xb2 TB BB cap_cmim w=14.1u l=14.043613u m=1
xd1 VSS VSS cap_cmim w=14.1u l=14.1u m=1
xd2 VSS VSS cap_cmim w=14.1u l=14.1u m=1
.ends capacitor_array
