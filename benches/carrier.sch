v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Carrier bench of vco_core: one plain run of code 3 at 0.9 V of tune} -420 -320 0 0 0.4 0.4 {}
T {A second simulation of one tuning point. The run starts from the operating point with a 1 ns kick and holds
its tune source, and ngspice's own measure finds the carrier over 40 falling crossings of the tank's mean in the
last 400 ns of 800 ns. The step limit is the tuning bench's for code 3. signoff sets l_tol and q_l.} -420 -280 0 0 0.25 0.25 {}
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
.param c_one=7.5p c_two=7.5p i_kick=1m v_ref=0.8 v_tune=0.9 v_body=0 r_source=200
.param code=3 bank0=1 bank1=1 bank2=0 trim0=0 trim1=0 trim2=1
.include $ROOT/benches/carriers.spice"}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set numdgt=17
save v(tank)
tran 100p 800n 0 100p
meas tran level avg v(tank) from=400n to=800n
meas tran first when v(tank)=level fall=1 from=400n
meas tran last when v(tank)=level fall=41 from=400n
let carrier_mhz = 40 / (last - first) / 1e6
print carrier_mhz
.endc"}
