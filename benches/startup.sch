v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Startup bench of vco_core: a 1 us supply ramp at code 7 and 1.5 V of tune, with no kick} -420 -320 0 0 0.4 0.4 {}
T {An operating point gives each board supply its level (vdd, the tank's supply, vref, and the bank and trim
inputs), and each is then ramped from 0 V to it over 1 us. vtune and vbody are held through r_source from the start.
The run lasts 14 us at a 300 ps step limit (its final swing reads within 0.1 percent of a 200 ps run's), and saves
the tank. The post script reads t90 from the tank's envelope. signoff sets l_tol and q_l.} -420 -280 0 0 0.25 0.25 {}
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
.param c_one=7.5p c_two=7.5p i_kick=0 v_ref=0.8 v_tune=1.5 v_body=0 r_source=200
.param code=7 bank0=1 bank1=1 bank2=1 trim0=0 trim1=0 trim2=1
.include $ROOT/benches/carriers.spice"}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set filetype=binary

* SUPPLY LEVELS
op
let supply = v(vdd_board)
let reference = v(x2.vref_b)

* RAMPS
alter @v.x2.vvdd[pwl] = [ 0 0 1e-6 $&supply ]
alter @v.x2.vvtank[pwl] = [ 0 0 1e-6 $&supply ]
alter @v.x2.vvref[pwl] = [ 0 0 1e-6 $&reference ]
alter @v.x2.vbank0[pwl] = [ 0 0 1e-6 $&supply ]
alter @v.x2.vbank1[pwl] = [ 0 0 1e-6 $&supply ]
alter @v.x2.vbank2[pwl] = [ 0 0 1e-6 $&supply ]
alter @v.x2.vtrim2[pwl] = [ 0 0 1e-6 $&supply ]
save v(tank) v(vdd_board)
tran 300p 14u 0 300p
write startup.raw
.endc"}
