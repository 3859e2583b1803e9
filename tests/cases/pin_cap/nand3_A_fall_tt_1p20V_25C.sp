* hand-written bench: sg13g2_nand3_1 A falling pin capacitance at tt 1.20 V 25 C
* The charge drawn from the pin's source is integrated by meas integ at a 0.02 ps step, from the
* start of the falling edge to the point where the pin has fallen by 60% of the supply, and
* divided by that swing. The edge is the first row (18.6 ps) of driver_fall in
* liberty/rovit_tt_1p20V_25C.lib, one PWL point per share, starting at 0.1 ns. B and C are tied
* high and the output carries the fanout-of-four load of pin_capacitance.csv at that corner.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

Vdd vdd 0 1.2
Vb b 0 1.2
Vc c 0 1.2
Vin a 0 pwl(
+ 0 1.2
+ 0.1n 1.2 0.100235236589n 1.194 0.10046406946n 1.188 0.100909428055n 1.176 0.10133897747n 1.164 0.10175481893n 1.152
+ 0.10215815312n 1.14 0.1026477374n 1.125 0.10312271319n 1.11 0.10358548189n 1.095 0.10403734426n 1.08 0.10447960106n 1.065
+ 0.10491335291n 1.05 0.10533970047n 1.035 0.10575944419n 1.02 0.10617318443n 1.005 0.10658172164n 0.99 0.10698535601n 0.975
+ 0.10738468788n 0.96 0.10778021755n 0.945 0.10817154477n 0.93 0.10855967013n 0.915 0.10894489381n 0.9 0.10932761604n 0.885
+ 0.10970803692n 0.87 0.1100863566n 0.855 0.1104622749n 0.84 0.1106496837n 0.8325 0.1108365922n 0.825 0.1110235007n 0.8175
+ 0.1112095087n 0.81 0.1113955168n 0.8025 0.1115811245n 0.795 0.1117663321n 0.7875 0.1119515396n 0.78 0.1121360467n 0.7725
+ 0.1123206539n 0.765 0.1125049609n 0.7575 0.1126890678n 0.75 0.1128730747n 0.7425 0.1130566813n 0.735 0.113240388n 0.7275
+ 0.1134238945n 0.72 0.113607201n 0.7125 0.1137906074n 0.705 0.1139737138n 0.6975 0.1141569201n 0.69 0.1143400265n 0.6825
+ 0.1145231328n 0.675 0.1147062391n 0.6675 0.1148893454n 0.66 0.1150724517n 0.6525 0.1152556581n 0.645 0.1154389646n 0.6375
+ 0.1156221709n 0.63 0.1158056775n 0.6225 0.115989184n 0.615 0.1161727907n 0.6075 0.1163566974n 0.6 0.1165406042n 0.5925
+ 0.1167249112n 0.585 0.1169093183n 0.5775 0.1170938254n 0.57 0.1172788329n 0.5625 0.1174638403n 0.555 0.117649348n 0.5475
+ 0.1178351559n 0.54 0.1180210638n 0.5325 0.1182077723n 0.525 0.1183943806n 0.5175 0.1185817894n 0.51 0.1187694984n 0.5025
+ 0.1189574075n 0.495 0.1191463172n 0.4875 0.119335327n 0.48 0.1195251372n 0.4725 0.1197155477n 0.465 0.1199062585n 0.4575
+ 0.1200981699n 0.45 0.1202900813n 0.4425 0.1204834936n 0.435 0.1206772061n 0.4275 0.1208717191n 0.42 0.1210675328n 0.4125
+ 0.1212633465n 0.405 0.1214614615n 0.3975 0.1216595765n 0.39 0.1218594926n 0.3825 0.1220602092n 0.375 0.1222619263n 0.3675
+ 0.1224656446n 0.36 0.1228765832n 0.345 0.1232936253n 0.33 0.1237177716n 0.315 0.1241498225n 0.3 0.1245910787n 0.285
+ 0.125042841n 0.27 0.1255067103n 0.255 0.1259846879n 0.24 0.1264790749n 0.225 0.126992373n 0.21 0.127527984n 0.195
+ 0.1280896101n 0.18 0.1286816539n 0.165 0.1293166226n 0.15 0.1299974179n 0.135 0.1307407495n 0.12 0.1315607256n 0.105
+ 0.1324878639n 0.09 0.1335642889n 0.075 0.1348542379n 0.06 0.1361261765n 0.048 0.1377584242n 0.036 0.1400424505n 0.024
+ 0.1416601898n 0.018 0.1439427151n 0.012 0.1477932509n 0.006 0.1607182558n 0 )
Xdut y a b c vdd 0 sg13g2_nand3_1
Cload y 0 13.2945f

.control
set num_threads=1
tran 0.02p 0.4n 0 0.02p
meas tran t_share when v(a)=0.48 fall=1
meas tran q_window integ i(vin) from=0.1n to=$&t_share
meas tran q_whole integ i(vin) from=0.1n to=0.1607182558n
let cap_window = q_window / (0.6 * 1.2)
let cap_whole = q_whole / 1.2
print cap_window
print cap_whole
.endc
.end
