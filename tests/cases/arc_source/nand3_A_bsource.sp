* ARC SOURCE BENCH: B SOURCE INPUT
* The same edges as nand3_A_pwl.sp, each shifted by a DC source in ns (design review N17).
* models aa374c8ffd7941b4a35703a30c2492b23693b402f5e21d327282403c311e344a ngspice ngspice-45
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
Vb b 0 {vdd}
Vc c 0 {vdd}

* DRIVER AND LOAD
Vfirst first 0 0
Vsecond second 0 1
Bin a 0 v = pwl(time - v(first) * 1e-9, -1, 0, 0, 0, 2.125096824e-13, 0.006, 4.248192616e-13, 0.012, 8.296281952e-13, 0.024, 1.2181287116e-12, 0.036, 1.5932223083e-12, 0.048, 1.9569100181e-12, 0.06, 2.3962367674e-12, 0.075, 2.8217563904e-12, 0.09, 3.2349696618e-12, 0.105, 3.6373773561e-12, 0.12, 4.0311806093e-12, 0.135, 4.417680093e-12, 0.15, 4.7977762716e-12, 0.165, 5.1722695585e-12, 0.18, 5.5411599535e-12, 0.195, 5.9051478182e-12, 0.21, 6.2655338239e-12, 0.225, 6.6228182288e-12, 0.24, 6.9772011361e-12, 0.255, 7.3282823393e-12, 0.27, 7.6773625097e-12, 0.285, 8.0247418022e-12, 0.3, 8.3706203202e-12, 0.315, 8.7146979086e-12, 0.33, 9.0578750323e-12, 0.345, 9.4003517945e-12, 0.36, 9.5712399948e-12, 0.3675, 9.7421281952e-12, 0.375, 9.9127162406e-12, 0.3825, 1.00834043377e-11, 0.39, 1.02539923832e-11, 0.3975, 1.0424480377e-11, 0.405, 1.05950684224e-11, 0.4125, 1.07656564679e-11, 0.42, 1.09362445133e-11, 0.4275, 1.11068325587e-11, 0.435, 1.12777207591e-11, 0.4425, 1.14486089595e-11, 0.45, 1.16194971598e-11, 0.4575, 1.17907855667e-11, 0.465, 1.19620739737e-11, 0.4725, 1.21335624839e-11, 0.48, 1.23054512006e-11, 0.4875, 1.2477439969e-11, 0.495, 1.26497288923e-11, 0.5025, 1.28224180222e-11, 0.51, 1.29951071521e-11, 0.5175, 1.31685966951e-11, 0.525, 1.33421862897e-11, 0.5325, 1.35159759876e-11, 0.54, 1.36906661503e-11, 0.5475, 1.38653563129e-11, 0.555, 1.40407468371e-11, 0.5625, 1.42167376711e-11, 0.57, 1.43926284534e-11, 0.5775, 1.4569819907e-11, 0.585, 1.4747211464e-11, 0.5925, 1.49250032275e-11, 0.6, 1.51039956106e-11, 0.6075, 1.52830880454e-11, 0.615, 1.54631809966e-11, 0.6225, 1.5644074361e-11, 0.63, 1.58249677253e-11, 0.6375, 1.60078621224e-11, 0.645, 1.61907565195e-11, 0.6525, 1.6374651433e-11, 0.66, 1.65597469662e-11, 0.6675, 1.6744942551e-11, 0.675, 1.69324393235e-11, 0.6825, 1.7119936096e-11, 0.69, 1.73088335915e-11, 0.6975, 1.749913181e-11, 0.705, 1.768953008e-11, 0.7125, 1.7882729796e-11, 0.72, 1.8075929512e-11, 0.7275, 1.82712303124e-11, 0.735, 1.84677317325e-11, 0.7425, 1.86651336174e-11, 0.75, 1.88650367932e-11, 0.7575, 1.90650400207e-11, 0.765, 1.92687451588e-11, 0.7725, 1.94725503486e-11, 0.78, 1.96791569842e-11, 0.7875, 1.98872643945e-11, 0.795, 2.00971727343e-11, 0.8025, 2.03097824684e-11, 0.81, 2.05235928221e-11, 0.8175, 2.07411050865e-11, 0.825, 2.09592176607e-11, 0.8325, 2.11822327653e-11, 0.84, 2.16339659179e-11, 0.855, 2.20978053189e-11, 0.87, 2.25748515363e-11, 0.885, 2.30667053963e-11, 0.9, 2.35750677769e-11, 0.915, 2.41018396592e-11, 0.93, 2.46491221275e-11, 0.945, 2.52228182288e-11, 0.96, 2.58236283243e-11, 0.975, 2.64542538084e-11, 0.99, 2.71237993803e-11, 1.005, 2.78350664859e-11, 1.02, 2.85994610121e-11, 1.035, 2.94236864188e-11, 1.05, 3.03234508133e-11, 1.065, 3.13180641621e-11, 1.08, 3.24312387038e-11, 1.095, 3.37017944746e-11, 1.11, 3.51866608572e-11, 1.125, 3.69831880971e-11, 1.14, 3.87592047508e-11, 1.152, 4.1021972631e-11, 1.164, 4.41609927705e-11, 1.176, 4.63500225923e-11, 1.182, 4.93584753421e-11, 1.188, 5.4230990188e-11, 1.194, 6.8674544926e-11, 1.2, 1, 1.2) + pwl(time - v(second) * 1e-9, -1, 1.2, 0, 1.2, 2.3263633e-13, 1.194, 4.64071956e-13, 1.188, 9.09533006e-13, 1.176, 1.338084146e-12, 1.164, 1.752727136e-12, 1.152, 2.155463148e-12, 1.14, 2.644949997e-12, 1.125, 3.120128462e-12, 1.11, 3.582999715e-12, 1.095, 4.034864517e-12, 1.08, 4.477323808e-12, 1.065, 4.911378173e-12, 1.05, 5.33792814e-12, 1.035, 5.757874238e-12, 1.02, 6.171816817e-12, 1.005, 6.580456289e-12, 0.99, 6.984393004e-12, 0.975, 7.383526905e-12, 0.96, 7.778358285e-12, 0.945, 8.169787671e-12, 0.93, 8.558115239e-12, 0.915, 8.943641166e-12, 0.9, 9.326465509e-12, 0.885, 9.706788386e-12, 0.87, 1.0084709857e-11, 0.855, 1.0460830271e-11, 0.84, 1.0648540273e-11, 0.8325, 1.0835349748e-11, 0.825, 1.1021959105e-11, 0.8175, 1.1208268286e-11, 0.81, 1.1394077174e-11, 0.8025, 1.1579886062e-11, 0.795, 1.176499454e-11, 0.7875, 1.1950103017e-11, 0.78, 1.2134911319e-11, 0.7725, 1.2319319386e-11, 0.765, 1.2503727453e-11, 0.7575, 1.2687735285e-11, 0.75, 1.2871743118e-11, 0.7425, 1.3055550833e-11, 0.735, 1.3239058373e-11, 0.7275, 1.3422665971e-11, 0.72, 1.3605973393e-11, 0.7125, 1.3789280815e-11, 0.705, 1.3972488178e-11, 0.6975, 1.4155695542e-11, 0.69, 1.4338802847e-11, 0.6825, 1.4521910151e-11, 0.675, 1.4705017456e-11, 0.6675, 1.4888124761e-11, 0.66, 1.5071232066e-11, 0.6525, 1.5254439429e-11, 0.645, 1.5437746851e-11, 0.6375, 1.5621054273e-11, 0.63, 1.5804361696e-11, 0.6225, 1.5988069352e-11, 0.615, 1.617167695e-11, 0.6075, 1.6355484665e-11, 0.6, 1.6539592557e-11, 0.5925, 1.6723600389e-11, 0.585, 1.6908208574e-11, 0.5775, 1.7092716699e-11, 0.57, 1.727762506e-11, 0.5625, 1.7462833596e-11, 0.555, 1.7648042132e-11, 0.5475, 1.7834051137e-11, 0.54, 1.8020060143e-11, 0.5325, 1.8206569441e-11, 0.525, 1.8393478974e-11, 0.5175, 1.8580388507e-11, 0.51, 1.8768398685e-11, 0.5025, 1.8956508922e-11, 0.495, 1.9145119451e-11, 0.4875, 1.9334430392e-11, 0.48, 1.9523841391e-11, 0.4725, 1.9714553152e-11, 0.465, 1.9905264913e-11, 0.4575, 2.0096977261e-11, 0.45, 2.0289390019e-11, 0.4425, 2.0482102953e-11, 0.435, 2.0676316766e-11, 0.4275, 2.0870630638e-11, 0.42, 2.1066545448e-11, 0.4125, 2.1262860493e-11, 0.405, 2.1460276183e-11, 0.3975, 2.1658992635e-11, 0.39, 2.1857909205e-11, 0.3825, 2.2059427299e-11, 0.375, 2.2260845334e-11, 0.3675, 2.2464664776e-11, 0.36, 2.2875305421e-11, 0.345, 2.32921497e-11, 0.33, 2.3715998085e-11, 0.315, 2.4148251394e-11, 0.3, 2.4589810157e-11, 0.285, 2.5041875077e-11, 0.27, 2.5505846975e-11, 0.255, 2.5983526905e-11, 0.24, 2.6477116159e-11, 0.225, 2.6990216847e-11, 0.21, 2.7526531139e-11, 0.195, 2.8089160852e-11, 0.18, 2.8682708684e-11, 0.165, 2.931337827e-11, 0.15, 2.9995878229e-11, 0.135, 3.0736112022e-11, 0.12, 3.1557593428e-11, 0.105, 3.2484836813e-11, 0.09, 3.3559866803e-11, 0.075, 3.4849122335e-11, 0.06, 3.6126470889e-11, 0.048, 3.775402467e-11, 0.036, 4.0037162638e-11, 0.024, 4.1659413312e-11, 0.018, 4.394034999e-11, 0.012, 4.7792107202e-11, 0.006, 6.071598087e-11, 0, 1, 0) - 1.2
Xdut y a b c vdd 0 sg13g2_nand3_1
Cload y 0 1f

.control
set num_threads=1
* load 0.001 pF
alter cload 1e-15
alter @vfirst[dc] = 0.05
alter @vsecond[dc] = 0.39324537826
tran 1.60333333333e-12 7.86435e-10 0 1.60333333333e-12
meas tran delay_inrise_l0 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran slew_inrise_l0 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran delay_infall_l0 trig v(a) val=0.6 td=3.9324537826e-10 fall=1 targ v(y) val=0.6 td=3.9324537826e-10 rise=1
meas tran slew_infall_l0 trig v(y) val=0.24 td=3.9324537826e-10 rise=1 targ v(y) val=0.96 td=3.9324537826e-10 rise=1
* load 0.039 pF
alter cload 3.9e-14
alter @vfirst[dc] = 0.05
alter @vsecond[dc] = 1.81786204493
tran 7.75e-12 3.638625e-09 0 7.75e-12
meas tran delay_inrise_l6 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran slew_inrise_l6 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran delay_infall_l6 trig v(a) val=0.6 td=1.81786204493e-09 fall=1 targ v(y) val=0.6 td=1.81786204493e-09 rise=1
meas tran slew_infall_l6 trig v(y) val=0.24 td=1.81786204493e-09 rise=1 targ v(y) val=0.96 td=1.81786204493e-09 rise=1
.endc
.end

