* Hand-written netlist for port parsing
.subckt case_cont_10 Z A VDD VSS
XN0 Z A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt case_cont_1 Y A1
* a comment line between continuation lines
+ A2 B1
+   VDD VSS params: w=1u
XN0 Y A1 VSS VSS sg13_lv_nmos w=w l=130.00n
.ends case_cont_1

.SUBCKT case_upper Q D VDD VSS m=1
.ENDS
