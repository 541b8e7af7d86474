v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning bench of vco_core: the eight bank codes, each stepped through nine tune voltages} -420 -320 0 0 0.4 0.4 {}
T {Each code is one run from its own operating point with a 1 ns kick into the tank, of 1 mA at code 0 rising
to 3 mA at code 7 so that the kick starts the tank near its final swing. The tune source steps from 0.3 to 1.5 V and
holds each step for 80 ns (eight times the tune network's slowest time constant, 10 ns) and then 14 carrier cycles
at its code's lowest carrier; the first step holds 250 ns from the kick. The post script finds the steps in the
source's trace and takes a 12-cycle window at each (fringetank.analysis.tuning.control writes the PWL and tran
lines). The step limit is 100 ps, 40 or more points a cycle: at 110 and
120 ps the carrier wobbled by some 20 ppm from cycle to cycle at ff_cold, codes 1 and 3, where a harmonic of the
carrier meets the bond wires' 7.5 GHz mode as the trapezoidal rule shifts it. signoff sets l_tol and q_l.} -420 -280 0 0 0.25 0.25 {}
C {vco_core.sym} 0 0 0 0 {name=x1}
C {board.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -140 0 0 {name=l101 sig_type=std_logic lab=tank}
C {lab_pin.sym} 320 -100 0 0 {name=l102 sig_type=std_logic lab=source}
C {lab_pin.sym} 320 -60 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 20 0 0 {name=l105 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 320 60 0 0 {name=l106 sig_type=std_logic lab=vbody}
C {lab_pin.sym} 320 100 0 0 {name=l107 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 140 0 0 {name=l108 sig_type=std_logic lab=coil}
C {lab_pin.sym} 480 -140 0 1 {name=l109 sig_type=std_logic lab=bank[0]}
C {lab_pin.sym} 480 -100 0 1 {name=l110 sig_type=std_logic lab=bank[1]}
C {lab_pin.sym} 480 -60 0 1 {name=l111 sig_type=std_logic lab=bank[2]}
C {lab_pin.sym} 480 -20 0 1 {name=l112 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 480 20 0 1 {name=l113 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 480 60 0 1 {name=l114 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 480 100 0 1 {name=l115 sig_type=std_logic lab=vdd_board}
C {lab_pin.sym} 480 140 0 1 {name=l119 sig_type=std_logic lab=tank_supply}
C {res.sym} 700 0 0 0 {name=rtank value=\{2*3.141592653589793*f_carrier*100n*(1+l_tol)/q_l\} m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l116 sig_type=std_logic lab=coil}
C {lab_pin.sym} 700 30 0 0 {name=l117 sig_type=std_logic lab=tank_supply}
C {lab_pin.sym} -80 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -40 0 0 {name=l3 sig_type=std_logic lab=tank}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=source}
C {lab_pin.sym} -80 40 0 0 {name=l5 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -80 80 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=vbody}
C {lab_pin.sym} 80 -120 0 1 {name=l8 sig_type=std_logic lab=bank[0]}
C {lab_pin.sym} 80 -80 0 1 {name=l9 sig_type=std_logic lab=bank[1]}
C {lab_pin.sym} 80 -40 0 1 {name=l10 sig_type=std_logic lab=bank[2]}
C {lab_pin.sym} 80 0 0 1 {name=l11 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 80 40 0 1 {name=l12 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 80 80 0 1 {name=l13 sig_type=std_logic lab=trim[2]}
C {code_shown.sym} -420 200 0 0 {name=parameters only_toplevel=false
value=".options trtol=30
.param c_one=7.5p c_two=7.5p i_kick=1m v_ref=0.8 v_tune=0.3 v_body=0 r_source=200
.param code=0 bank0=0 bank1=0 bank2=0 trim0=0 trim1=0 trim2=1
.include $ROOT/benches/carriers.spice"}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set filetype=binary

* CODE 0
alterparam code=0
alterparam bank0=0
alterparam bank1=0
alterparam bank2=0
alterparam v_tune=0.3
alterparam i_kick=1.0m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 320e-9 0.3 321e-9 0.5 471e-9 0.5 472e-9 0.7 622e-9 0.7 623e-9 0.8 773e-9 0.8 774e-9 0.9 924e-9 0.9 925e-9 1.0 1075e-9 1.0 1076e-9 1.1 1226e-9 1.1 1227e-9 1.3 1377e-9 1.3 1378e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1528n 0 100p
write tuning_c0.raw
destroy

* CODE 1
alterparam code=1
alterparam bank0=1
alterparam bank1=0
alterparam bank2=0
alterparam v_tune=0.3
alterparam i_kick=1.3m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 325e-9 0.3 326e-9 0.5 481e-9 0.5 482e-9 0.7 637e-9 0.7 638e-9 0.8 793e-9 0.8 794e-9 0.9 949e-9 0.9 950e-9 1.0 1105e-9 1.0 1106e-9 1.1 1261e-9 1.1 1262e-9 1.3 1417e-9 1.3 1418e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1573n 0 100p
write tuning_c1.raw
destroy

* CODE 2
alterparam code=2
alterparam bank0=0
alterparam bank1=1
alterparam bank2=0
alterparam v_tune=0.3
alterparam i_kick=1.6m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 330e-9 0.3 331e-9 0.5 491e-9 0.5 492e-9 0.7 652e-9 0.7 653e-9 0.8 813e-9 0.8 814e-9 0.9 974e-9 0.9 975e-9 1.0 1135e-9 1.0 1136e-9 1.1 1296e-9 1.1 1297e-9 1.3 1457e-9 1.3 1458e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1618n 0 100p
write tuning_c2.raw
destroy

* CODE 3
alterparam code=3
alterparam bank0=1
alterparam bank1=1
alterparam bank2=0
alterparam v_tune=0.3
alterparam i_kick=1.9m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 335e-9 0.3 336e-9 0.5 501e-9 0.5 502e-9 0.7 667e-9 0.7 668e-9 0.8 833e-9 0.8 834e-9 0.9 999e-9 0.9 1000e-9 1.0 1165e-9 1.0 1166e-9 1.1 1331e-9 1.1 1332e-9 1.3 1497e-9 1.3 1498e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1663n 0 100p
write tuning_c3.raw
destroy

* CODE 4
alterparam code=4
alterparam bank0=0
alterparam bank1=0
alterparam bank2=1
alterparam v_tune=0.3
alterparam i_kick=2.1m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 335e-9 0.3 336e-9 0.5 501e-9 0.5 502e-9 0.7 667e-9 0.7 668e-9 0.8 833e-9 0.8 834e-9 0.9 999e-9 0.9 1000e-9 1.0 1165e-9 1.0 1166e-9 1.1 1331e-9 1.1 1332e-9 1.3 1497e-9 1.3 1498e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1663n 0 100p
write tuning_c4.raw
destroy

* CODE 5
alterparam code=5
alterparam bank0=1
alterparam bank1=0
alterparam bank2=1
alterparam v_tune=0.3
alterparam i_kick=2.4m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 340e-9 0.3 341e-9 0.5 511e-9 0.5 512e-9 0.7 682e-9 0.7 683e-9 0.8 853e-9 0.8 854e-9 0.9 1024e-9 0.9 1025e-9 1.0 1195e-9 1.0 1196e-9 1.1 1366e-9 1.1 1367e-9 1.3 1537e-9 1.3 1538e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1708n 0 100p
write tuning_c5.raw
destroy

* CODE 6
alterparam code=6
alterparam bank0=0
alterparam bank1=1
alterparam bank2=1
alterparam v_tune=0.3
alterparam i_kick=2.7m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 345e-9 0.3 346e-9 0.5 521e-9 0.5 522e-9 0.7 697e-9 0.7 698e-9 0.8 873e-9 0.8 874e-9 0.9 1049e-9 0.9 1050e-9 1.0 1225e-9 1.0 1226e-9 1.1 1401e-9 1.1 1402e-9 1.3 1577e-9 1.3 1578e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1753n 0 100p
write tuning_c6.raw
destroy

* CODE 7
alterparam code=7
alterparam bank0=1
alterparam bank1=1
alterparam bank2=1
alterparam v_tune=0.3
alterparam i_kick=3.0m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.3 350e-9 0.3 351e-9 0.5 531e-9 0.5 532e-9 0.7 712e-9 0.7 713e-9 0.8 893e-9 0.8 894e-9 0.9 1074e-9 0.9 1075e-9 1.0 1255e-9 1.0 1256e-9 1.1 1436e-9 1.1 1437e-9 1.3 1617e-9 1.3 1618e-9 1.5 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 1798n 0 100p
write tuning_c7.raw
destroy
.endc"}
