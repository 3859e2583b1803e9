* ARC SOURCE BENCH: PWL INPUT
* The arc deck of sg13g2_nand3_1 A (B=1, C=1) at an 18.6 ps driver slew, tt, 1.20 V, 25 C, as rovit
* rendered it with a PWL input source before design review N17, trimmed to the loads of 1 and 39 fF.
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
Vin a 0 pwl(0 0 1n 0)
Xdut y a b c vdd 0 sg13g2_nand3_1
Cload y 0 1f

.control
set num_threads=1
* load 0.001 pF
alter cload 1e-15
alter @vin[pwl] = [ 0 0 5e-11 0 5.02125096824e-11 0.006 5.04248192616e-11 0.012 5.08296281952e-11 0.024 5.12181287116e-11 0.036 5.15932223083e-11 0.048 5.19569100181e-11 0.06 5.23962367674e-11 0.075 5.28217563904e-11 0.09 5.32349696618e-11 0.105 5.36373773561e-11 0.12 5.40311806093e-11 0.135 5.4417680093e-11 0.15 5.47977762716e-11 0.165 5.51722695585e-11 0.18 5.55411599535e-11 0.195 5.59051478182e-11 0.21 5.62655338239e-11 0.225 5.66228182288e-11 0.24 5.69772011361e-11 0.255 5.73282823393e-11 0.27 5.76773625097e-11 0.285 5.80247418022e-11 0.3 5.83706203202e-11 0.315 5.87146979086e-11 0.33 5.90578750323e-11 0.345 5.94003517945e-11 0.36 5.95712399948e-11 0.3675 5.97421281952e-11 0.375 5.99127162406e-11 0.3825 6.00834043377e-11 0.39 6.02539923832e-11 0.3975 6.0424480377e-11 0.405 6.05950684224e-11 0.4125 6.07656564679e-11 0.42 6.09362445133e-11 0.4275 6.11068325587e-11 0.435 6.12777207591e-11 0.4425 6.14486089595e-11 0.45 6.16194971598e-11 0.4575 6.17907855667e-11 0.465 6.19620739737e-11 0.4725 6.21335624839e-11 0.48 6.23054512006e-11 0.4875 6.2477439969e-11 0.495 6.26497288923e-11 0.5025 6.28224180222e-11 0.51 6.29951071521e-11 0.5175 6.31685966951e-11 0.525 6.33421862897e-11 0.5325 6.35159759876e-11 0.54 6.36906661503e-11 0.5475 6.38653563129e-11 0.555 6.40407468371e-11 0.5625 6.42167376711e-11 0.57 6.43926284534e-11 0.5775 6.4569819907e-11 0.585 6.4747211464e-11 0.5925 6.49250032275e-11 0.6 6.51039956106e-11 0.6075 6.52830880454e-11 0.615 6.54631809966e-11 0.6225 6.5644074361e-11 0.63 6.58249677253e-11 0.6375 6.60078621224e-11 0.645 6.61907565195e-11 0.6525 6.6374651433e-11 0.66 6.65597469662e-11 0.6675 6.6744942551e-11 0.675 6.69324393235e-11 0.6825 6.7119936096e-11 0.69 6.73088335915e-11 0.6975 6.749913181e-11 0.705 6.768953008e-11 0.7125 6.7882729796e-11 0.72 6.8075929512e-11 0.7275 6.82712303124e-11 0.735 6.84677317325e-11 0.7425 6.86651336174e-11 0.75 6.88650367932e-11 0.7575 6.90650400207e-11 0.765 6.92687451588e-11 0.7725 6.94725503486e-11 0.78 6.96791569842e-11 0.7875 6.98872643945e-11 0.795 7.00971727343e-11 0.8025 7.03097824684e-11 0.81 7.05235928221e-11 0.8175 7.07411050865e-11 0.825 7.09592176607e-11 0.8325 7.11822327653e-11 0.84 7.16339659179e-11 0.855 7.20978053189e-11 0.87 7.25748515363e-11 0.885 7.30667053963e-11 0.9 7.35750677769e-11 0.915 7.41018396592e-11 0.93 7.46491221275e-11 0.945 7.52228182288e-11 0.96 7.58236283243e-11 0.975 7.64542538084e-11 0.99 7.71237993803e-11 1.005 7.78350664859e-11 1.02 7.85994610121e-11 1.035 7.94236864188e-11 1.05 8.03234508133e-11 1.065 8.13180641621e-11 1.08 8.24312387038e-11 1.095 8.37017944746e-11 1.11 8.51866608572e-11 1.125 8.69831880971e-11 1.14 8.87592047508e-11 1.152 9.1021972631e-11 1.164 9.41609927705e-11 1.176 9.63500225923e-11 1.182 9.93584753421e-11 1.188 1.04230990188e-10 1.194 1.18674544926e-10 1.2 3.9324537826e-10 1.2 3.9347801459e-10 1.194 3.93709450216e-10 1.188 3.94154911266e-10 1.176 3.94583462406e-10 1.164 3.94998105396e-10 1.152 3.95400841408e-10 1.14 3.95890328257e-10 1.125 3.96365506722e-10 1.11 3.96828377975e-10 1.095 3.97280242777e-10 1.08 3.97722702068e-10 1.065 3.98156756433e-10 1.05 3.985833064e-10 1.035 3.99003252498e-10 1.02 3.99417195077e-10 1.005 3.99825834549e-10 0.99 4.00229771264e-10 0.975 4.00628905165e-10 0.96 4.01023736545e-10 0.945 4.01415165931e-10 0.93 4.01803493499e-10 0.915 4.02189019426e-10 0.9 4.02571843769e-10 0.885 4.02952166646e-10 0.87 4.03330088117e-10 0.855 4.03706208531e-10 0.84 4.03893918533e-10 0.8325 4.04080728008e-10 0.825 4.04267337365e-10 0.8175 4.04453646546e-10 0.81 4.04639455434e-10 0.8025 4.04825264322e-10 0.795 4.050103728e-10 0.7875 4.05195481277e-10 0.78 4.05380289579e-10 0.7725 4.05564697646e-10 0.765 4.05749105713e-10 0.7575 4.05933113545e-10 0.75 4.06117121378e-10 0.7425 4.06300929093e-10 0.735 4.06484436633e-10 0.7275 4.06668044231e-10 0.72 4.06851351653e-10 0.7125 4.07034659075e-10 0.705 4.07217866438e-10 0.6975 4.07401073802e-10 0.69 4.07584181107e-10 0.6825 4.07767288411e-10 0.675 4.07950395716e-10 0.6675 4.08133503021e-10 0.66 4.08316610326e-10 0.6525 4.08499817689e-10 0.645 4.08683125111e-10 0.6375 4.08866432533e-10 0.63 4.09049739956e-10 0.6225 4.09233447612e-10 0.615 4.0941705521e-10 0.6075 4.09600862925e-10 0.6 4.09784970817e-10 0.5925 4.09968978649e-10 0.585 4.10153586834e-10 0.5775 4.10338094959e-10 0.57 4.1052300332e-10 0.5625 4.10708211856e-10 0.555 4.10893420392e-10 0.5475 4.11079429397e-10 0.54 4.11265438403e-10 0.5325 4.11451947701e-10 0.525 4.11638857234e-10 0.5175 4.11825766767e-10 0.51 4.12013776945e-10 0.5025 4.12201887182e-10 0.495 4.12390497711e-10 0.4875 4.12579808652e-10 0.48 4.12769219651e-10 0.4725 4.12959931412e-10 0.465 4.13150643173e-10 0.4575 4.13342355521e-10 0.45 4.13534768279e-10 0.4425 4.13727481213e-10 0.435 4.13921695026e-10 0.4275 4.14116008898e-10 0.42 4.14311923708e-10 0.4125 4.14508238753e-10 0.405 4.14705654443e-10 0.3975 4.14904370895e-10 0.39 4.15103287465e-10 0.3825 4.15304805559e-10 0.375 4.15506223594e-10 0.3675 4.15710043036e-10 0.36 4.16120683681e-10 0.345 4.1653752796e-10 0.33 4.16961376345e-10 0.315 4.17393629654e-10 0.3 4.17835188417e-10 0.285 4.18287253337e-10 0.27 4.18751225235e-10 0.255 4.19228905165e-10 0.24 4.19722494419e-10 0.225 4.20235595107e-10 0.21 4.20771909399e-10 0.195 4.21334539112e-10 0.18 4.21928086944e-10 0.165 4.2255875653e-10 0.15 4.23241256489e-10 0.135 4.23981490282e-10 0.12 4.24802971688e-10 0.105 4.25730215073e-10 0.09 4.26805245063e-10 0.075 4.28094500595e-10 0.06 4.29371849149e-10 0.048 4.3099940293e-10 0.036 4.33282540898e-10 0.024 4.34904791572e-10 0.018 4.3718572825e-10 0.012 4.41037485462e-10 0.006 4.5396135913e-10 0 ]
tran 1.60333333333e-12 7.86435e-10 0 1.60333333333e-12
meas tran delay_inrise_l0 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran slew_inrise_l0 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran delay_infall_l0 trig v(a) val=0.6 td=3.9324537826e-10 fall=1 targ v(y) val=0.6 td=3.9324537826e-10 rise=1
meas tran slew_infall_l0 trig v(y) val=0.24 td=3.9324537826e-10 rise=1 targ v(y) val=0.96 td=3.9324537826e-10 rise=1
* load 0.039 pF
alter cload 3.9e-14
alter @vin[pwl] = [ 0 0 5e-11 0 5.02125096824e-11 0.006 5.04248192616e-11 0.012 5.08296281952e-11 0.024 5.12181287116e-11 0.036 5.15932223083e-11 0.048 5.19569100181e-11 0.06 5.23962367674e-11 0.075 5.28217563904e-11 0.09 5.32349696618e-11 0.105 5.36373773561e-11 0.12 5.40311806093e-11 0.135 5.4417680093e-11 0.15 5.47977762716e-11 0.165 5.51722695585e-11 0.18 5.55411599535e-11 0.195 5.59051478182e-11 0.21 5.62655338239e-11 0.225 5.66228182288e-11 0.24 5.69772011361e-11 0.255 5.73282823393e-11 0.27 5.76773625097e-11 0.285 5.80247418022e-11 0.3 5.83706203202e-11 0.315 5.87146979086e-11 0.33 5.90578750323e-11 0.345 5.94003517945e-11 0.36 5.95712399948e-11 0.3675 5.97421281952e-11 0.375 5.99127162406e-11 0.3825 6.00834043377e-11 0.39 6.02539923832e-11 0.3975 6.0424480377e-11 0.405 6.05950684224e-11 0.4125 6.07656564679e-11 0.42 6.09362445133e-11 0.4275 6.11068325587e-11 0.435 6.12777207591e-11 0.4425 6.14486089595e-11 0.45 6.16194971598e-11 0.4575 6.17907855667e-11 0.465 6.19620739737e-11 0.4725 6.21335624839e-11 0.48 6.23054512006e-11 0.4875 6.2477439969e-11 0.495 6.26497288923e-11 0.5025 6.28224180222e-11 0.51 6.29951071521e-11 0.5175 6.31685966951e-11 0.525 6.33421862897e-11 0.5325 6.35159759876e-11 0.54 6.36906661503e-11 0.5475 6.38653563129e-11 0.555 6.40407468371e-11 0.5625 6.42167376711e-11 0.57 6.43926284534e-11 0.5775 6.4569819907e-11 0.585 6.4747211464e-11 0.5925 6.49250032275e-11 0.6 6.51039956106e-11 0.6075 6.52830880454e-11 0.615 6.54631809966e-11 0.6225 6.5644074361e-11 0.63 6.58249677253e-11 0.6375 6.60078621224e-11 0.645 6.61907565195e-11 0.6525 6.6374651433e-11 0.66 6.65597469662e-11 0.6675 6.6744942551e-11 0.675 6.69324393235e-11 0.6825 6.7119936096e-11 0.69 6.73088335915e-11 0.6975 6.749913181e-11 0.705 6.768953008e-11 0.7125 6.7882729796e-11 0.72 6.8075929512e-11 0.7275 6.82712303124e-11 0.735 6.84677317325e-11 0.7425 6.86651336174e-11 0.75 6.88650367932e-11 0.7575 6.90650400207e-11 0.765 6.92687451588e-11 0.7725 6.94725503486e-11 0.78 6.96791569842e-11 0.7875 6.98872643945e-11 0.795 7.00971727343e-11 0.8025 7.03097824684e-11 0.81 7.05235928221e-11 0.8175 7.07411050865e-11 0.825 7.09592176607e-11 0.8325 7.11822327653e-11 0.84 7.16339659179e-11 0.855 7.20978053189e-11 0.87 7.25748515363e-11 0.885 7.30667053963e-11 0.9 7.35750677769e-11 0.915 7.41018396592e-11 0.93 7.46491221275e-11 0.945 7.52228182288e-11 0.96 7.58236283243e-11 0.975 7.64542538084e-11 0.99 7.71237993803e-11 1.005 7.78350664859e-11 1.02 7.85994610121e-11 1.035 7.94236864188e-11 1.05 8.03234508133e-11 1.065 8.13180641621e-11 1.08 8.24312387038e-11 1.095 8.37017944746e-11 1.11 8.51866608572e-11 1.125 8.69831880971e-11 1.14 8.87592047508e-11 1.152 9.1021972631e-11 1.164 9.41609927705e-11 1.176 9.63500225923e-11 1.182 9.93584753421e-11 1.188 1.04230990188e-10 1.194 1.18674544926e-10 1.2 1.81786204493e-09 1.2 1.81809468126e-09 1.194 1.81832611688e-09 1.188 1.81877157793e-09 1.176 1.81920012907e-09 1.164 1.81961477206e-09 1.152 1.82001750807e-09 1.14 1.82050699492e-09 1.125 1.82098217339e-09 1.11 1.82144504464e-09 1.095 1.82189690944e-09 1.08 1.82233936873e-09 1.065 1.8227734231e-09 1.05 1.82319997307e-09 1.035 1.82361991916e-09 1.02 1.82403386174e-09 1.005 1.82444250122e-09 0.99 1.82484643793e-09 0.975 1.82524557183e-09 0.96 1.82564040321e-09 0.945 1.8260318326e-09 0.93 1.82642016017e-09 0.915 1.82680568609e-09 0.9 1.82718851044e-09 0.885 1.82756883331e-09 0.87 1.82794675478e-09 0.855 1.8283228752e-09 0.84 1.8285105852e-09 0.8325 1.82869739467e-09 0.825 1.82888400403e-09 0.8175 1.82907031321e-09 0.81 1.8292561221e-09 0.8025 1.82944193099e-09 0.795 1.82962703947e-09 0.7875 1.82981214794e-09 0.78 1.82999695625e-09 0.7725 1.83018136431e-09 0.765 1.83036577238e-09 0.7575 1.83054978021e-09 0.75 1.83073378804e-09 0.7425 1.83091759576e-09 0.735 1.8311011033e-09 0.7275 1.8312847109e-09 0.72 1.83146801832e-09 0.7125 1.83165132574e-09 0.705 1.8318345331e-09 0.6975 1.83201774047e-09 0.69 1.83220084777e-09 0.6825 1.83238395508e-09 0.675 1.83256706238e-09 0.6675 1.83275016969e-09 0.66 1.83293327699e-09 0.6525 1.83311648436e-09 0.645 1.83329979178e-09 0.6375 1.8334830992e-09 0.63 1.83366640662e-09 0.6225 1.83385011428e-09 0.615 1.83403372188e-09 0.6075 1.83421752959e-09 0.6 1.83440163748e-09 0.5925 1.83458564532e-09 0.585 1.8347702535e-09 0.5775 1.83495476163e-09 0.57 1.83513966999e-09 0.5625 1.83532487852e-09 0.555 1.83551008706e-09 0.5475 1.83569609606e-09 0.54 1.83588210507e-09 0.5325 1.83606861437e-09 0.525 1.8362555239e-09 0.5175 1.83644243343e-09 0.51 1.83663044361e-09 0.5025 1.83681855385e-09 0.495 1.83700716438e-09 0.4875 1.83719647532e-09 0.48 1.83738588632e-09 0.4725 1.83757659808e-09 0.465 1.83776730984e-09 0.4575 1.83795902219e-09 0.45 1.83815143495e-09 0.4425 1.83834414788e-09 0.435 1.83853836169e-09 0.4275 1.83873267556e-09 0.42 1.83892859038e-09 0.4125 1.83912490542e-09 0.405 1.83932232111e-09 0.3975 1.83952103756e-09 0.39 1.83971995413e-09 0.3825 1.83992147223e-09 0.375 1.84012289026e-09 0.3675 1.8403267097e-09 0.36 1.84073735035e-09 0.345 1.84115419463e-09 0.33 1.84157804301e-09 0.315 1.84201029632e-09 0.3 1.84245185508e-09 0.285 1.84290392e-09 0.27 1.8433678919e-09 0.255 1.84384557183e-09 0.24 1.84433916109e-09 0.225 1.84485226177e-09 0.21 1.84538857607e-09 0.195 1.84595120578e-09 0.18 1.84654475361e-09 0.165 1.8471754232e-09 0.15 1.84785792316e-09 0.135 1.84859815695e-09 0.12 1.84941963835e-09 0.105 1.85034688174e-09 0.09 1.85142191173e-09 0.075 1.85271116726e-09 0.06 1.85398851582e-09 0.048 1.8556160696e-09 0.036 1.85789920756e-09 0.024 1.85952145824e-09 0.018 1.86180239492e-09 0.012 1.86565415213e-09 0.006 1.8785780258e-09 0 ]
tran 7.75e-12 3.638625e-09 0 7.75e-12
meas tran delay_inrise_l6 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran slew_inrise_l6 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran delay_infall_l6 trig v(a) val=0.6 td=1.81786204493e-09 fall=1 targ v(y) val=0.6 td=1.81786204493e-09 rise=1
meas tran slew_infall_l6 trig v(y) val=0.24 td=1.81786204493e-09 rise=1 targ v(y) val=0.96 td=1.81786204493e-09 rise=1
.endc
.end

