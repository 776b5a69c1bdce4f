* capacitor_array test fixture, the schematic with 30 fF from BA and 20 fF from BB to VSS
.subckt capacitor_array TA BA TB BB VSS
xa1 TA BA cap_cmim w=14.1u l=14.1u m=1
xa2 TA BA cap_cmim w=14.1u l=14.1u m=1
xb1 TB BB cap_cmim w=14.1u l=14.1u m=1
xb2 TB BB cap_cmim w=14.1u l=14.1u m=1
xd1 VSS VSS cap_cmim w=14.1u l=14.1u m=1
xd2 VSS VSS cap_cmim w=14.1u l=14.1u m=1
cba BA VSS 30f
cbb BB VSS 20f
.ends capacitor_array
