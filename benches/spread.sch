v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Spread bench of vco_core: code 7 at 1.5 V, code 0 at 0.3 V and code 3 at 0.8 and 1.0 V, for each mismatch sample} -420 -320 0 0 0.4 0.4 {}
T {signoff runs the deck once for each mismatch sample, which holds across alterparam and reset. Each run starts from
the operating point with the tuning bench's kick, holds, step limit and windows for its code: the first tune voltage
holds 250 ns and 10 cycles of the code's lowest carrier, and code 3's step to 1.0 V holds 100 ns and 10 cycles.
signoff sets q_l; the deck sets the nominal inductor, which the mismatch rows take.} -420 -280 0 0 0.25 0.25 {}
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
* the mismatch rows name no inductor tolerance, so this bench runs the nominal inductor
.param l_tol=0
.include $ROOT/benches/carriers.spice"}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set filetype=binary

* CODE 7, TUNE 1.5 V
alterparam code=7
alterparam bank0=1
alterparam bank1=1
alterparam bank2=1
alterparam v_tune=1.5
alterparam i_kick=3.0m
reset
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 320n 0 100p
write spread_c7.raw
destroy

* CODE 0, TUNE 0.3 V
alterparam code=0
alterparam bank0=0
alterparam bank1=0
alterparam bank2=0
alterparam v_tune=0.3
alterparam i_kick=1.0m
reset
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 300n 0 100p
write spread_c0.raw
destroy

* CODE 3, TUNE 0.8 AND 1.0 V
alterparam code=3
alterparam bank0=1
alterparam bank1=1
alterparam bank2=0
alterparam v_tune=0.8
alterparam i_kick=1.9m
reset
alter @v.x2.vvtune[pwl] = [ 0e-9 0.8 310e-9 0.8 311e-9 1.0 ]
save v(tank) v(x2.vtune_s) i(v.x2.vvdd) i(v.x2.vvref)
tran 100p 495n 0 100p
write spread_c3.raw
destroy

.endc"}
