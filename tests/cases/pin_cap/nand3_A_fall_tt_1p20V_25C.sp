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
+ 0.1n 1.2 0.10023263633n 1.194 0.100464071956n 1.188 0.100909533006n 1.176 0.10133808415n 1.164 0.10175272714n 1.152
+ 0.10215546315n 1.14 0.10264495n 1.125 0.10312012846n 1.11 0.10358299971n 1.095 0.10403486452n 1.08 0.10447732381n 1.065
+ 0.10491137817n 1.05 0.10533792814n 1.035 0.10575787424n 1.02 0.10617181682n 1.005 0.10658045629n 0.99 0.106984393n 0.975
+ 0.10738352691n 0.96 0.10777835829n 0.945 0.10816978767n 0.93 0.10855811524n 0.915 0.10894364117n 0.9 0.10932646551n 0.885
+ 0.10970678839n 0.87 0.1100847099n 0.855 0.1104608303n 0.84 0.1106485403n 0.8325 0.1108353497n 0.825 0.1110219591n 0.8175
+ 0.1112082683n 0.81 0.1113940772n 0.8025 0.1115798861n 0.795 0.1117649945n 0.7875 0.111950103n 0.78 0.1121349113n 0.7725
+ 0.1123193194n 0.765 0.1125037275n 0.7575 0.1126877353n 0.75 0.1128717431n 0.7425 0.1130555508n 0.735 0.1132390584n 0.7275
+ 0.113422666n 0.72 0.1136059734n 0.7125 0.1137892808n 0.705 0.1139724882n 0.6975 0.1141556955n 0.69 0.1143388028n 0.6825
+ 0.1145219102n 0.675 0.1147050175n 0.6675 0.1148881248n 0.66 0.1150712321n 0.6525 0.1152544394n 0.645 0.1154377469n 0.6375
+ 0.1156210543n 0.63 0.1158043617n 0.6225 0.1159880694n 0.615 0.116171677n 0.6075 0.1163554847n 0.6 0.1165395926n 0.5925
+ 0.1167236004n 0.585 0.1169082086n 0.5775 0.1170927167n 0.57 0.1172776251n 0.5625 0.1174628336n 0.555 0.1176480421n 0.5475
+ 0.1178340511n 0.54 0.1180200601n 0.5325 0.1182065694n 0.525 0.118393479n 0.5175 0.1185803885n 0.51 0.1187683987n 0.5025
+ 0.1189565089n 0.495 0.1191451195n 0.4875 0.1193344304n 0.48 0.1195238414n 0.4725 0.1197145532n 0.465 0.1199052649n 0.4575
+ 0.1200969773n 0.45 0.12028939n 0.4425 0.120482103n 0.435 0.1206763168n 0.4275 0.1208706306n 0.42 0.1210665454n 0.4125
+ 0.1212628605n 0.405 0.1214602762n 0.3975 0.1216589926n 0.39 0.1218579092n 0.3825 0.1220594273n 0.375 0.1222608453n 0.3675
+ 0.1224646648n 0.36 0.1228753054n 0.345 0.1232921497n 0.33 0.1237159981n 0.315 0.1241482514n 0.3 0.1245898102n 0.285
+ 0.1250418751n 0.27 0.125505847n 0.255 0.1259835269n 0.24 0.1264771162n 0.225 0.1269902168n 0.21 0.1275265311n 0.195
+ 0.1280891609n 0.18 0.1286827087n 0.165 0.1293133783n 0.15 0.1299958782n 0.135 0.130736112n 0.12 0.1315575934n 0.105
+ 0.1324848368n 0.09 0.1335598668n 0.075 0.1348491223n 0.06 0.1361264709n 0.048 0.1377540247n 0.036 0.1400371626n 0.024
+ 0.1416594133n 0.018 0.14394035n 0.012 0.1477921072n 0.006 0.1607159809n 0 )
Xdut y a b c vdd 0 sg13g2_nand3_1
Cload y 0 13.2946f

.control
set num_threads=1
tran 0.02p 0.4n 0 0.02p
meas tran t_share when v(a)=0.48 fall=1
meas tran q_window integ i(vin) from=0.1n to=$&t_share
meas tran q_whole integ i(vin) from=0.1n to=0.1607159809n
let cap_window = q_window / (0.6 * 1.2)
let cap_whole = q_whole / 1.2
print cap_window
print cap_whole
.endc
.end
