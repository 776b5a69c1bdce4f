* resistors_test_pair, hand-written in the Hdl21 format of cells/

.SUBCKT resistors_test_pair
+ IA OA IB OB WA WB VSS
* No parameters

xa1
+ IA A1 VSS
+ rsil
+ w='0.5u' l='8u' m='1'

xa2
+ A1 A2 VSS
+ rsil
+ w='0.5u' l='8u' m='1'

xa3
+ A2 A3 WA
+ rsil
+ w='0.5u' l='8u' m='1'

xa4
+ A3 OA WA
+ rsil
+ w='0.5u' l='8u' m='1'

xb1
+ IB B1 VSS
+ rsil
+ w='0.5u' l='8u' m='1'

xb2
+ B1 B2 VSS
+ rsil
+ w='0.5u' l='8u' m='1'

xb3
+ B2 B3 WB
+ rsil
+ w='0.5u' l='8u' m='1'

xb4
+ B3 OB WB
+ rsil
+ w='0.5u' l='8u' m='1'

.ENDS
