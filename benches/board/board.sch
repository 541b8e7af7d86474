v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Board of the core benches: bond wires, the off-chip tank, supplies and drives} -400 -300 0 0 0.4 0.4 {}
T {Each die pin reaches the board through 1.5 nH and 0.2 Ohm with 0.3 pF of pad to ground.
The inductor is 100 nH times 1 + l_tol, from the tank to coil. Its series resistor for a Q of q_l
at f_carrier sits in each bench, from coil to tank_supply, because ngspice does not take a .param
that reads the temperature into a subcircuit. tank_supply is a source of its own at VDD, because the
tank's current carries no DC and would only blur the supply current that vvdd and vvref measure.
vtune and vbody are driven through r_source, the largest source resistance of the datasheet.} -400 -260 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tank}
C {iopin.sym} -400 40 0 0 {name=p2 lab=source}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vtune}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vbody}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 280 0 0 {name=p8 lab=bank[0]}
C {iopin.sym} -400 320 0 0 {name=p9 lab=bank[1]}
C {iopin.sym} -400 360 0 0 {name=p10 lab=bank[2]}
C {iopin.sym} -400 400 0 0 {name=p11 lab=trim[0]}
C {iopin.sym} -400 440 0 0 {name=p12 lab=trim[1]}
C {iopin.sym} -400 480 0 0 {name=p13 lab=trim[2]}
C {iopin.sym} -400 520 0 0 {name=p14 lab=coil}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd_board}
C {iopin.sym} -400 600 0 0 {name=p16 lab=tank_supply}
C {ind.sym} 0 80 0 0 {name=lw_tank value=1.5n}
C {lab_pin.sym} 0 50 0 0 {name=l1 sig_type=std_logic lab=tank}
C {lab_pin.sym} 0 110 0 0 {name=l2 sig_type=std_logic lab=tank_w}
C {res.sym} 0 200 0 0 {name=rw_tank value=0.2 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=tank_w}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=tank_b}
C {capa.sym} 60 80 0 0 {name=cpad_tank value=0.3p m=1}
C {lab_pin.sym} 60 50 0 0 {name=l5 sig_type=std_logic lab=tank}
C {gnd.sym} 60 110 0 0 {name=l6 lab=GND}
C {ind.sym} 160 80 0 0 {name=lw_source value=1.5n}
C {lab_pin.sym} 160 50 0 0 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 160 110 0 0 {name=l8 sig_type=std_logic lab=source_w}
C {res.sym} 160 200 0 0 {name=rw_source value=0.2 m=1}
C {lab_pin.sym} 160 170 0 0 {name=l9 sig_type=std_logic lab=source_w}
C {lab_pin.sym} 160 230 0 0 {name=l10 sig_type=std_logic lab=source_b}
C {capa.sym} 220 80 0 0 {name=cpad_source value=0.3p m=1}
C {lab_pin.sym} 220 50 0 0 {name=l11 sig_type=std_logic lab=source}
C {gnd.sym} 220 110 0 0 {name=l12 lab=GND}
C {ind.sym} 320 80 0 0 {name=lw_vdd value=1.5n}
C {lab_pin.sym} 320 50 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 110 0 0 {name=l14 sig_type=std_logic lab=vdd_w}
C {res.sym} 320 200 0 0 {name=rw_vdd value=0.2 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=vdd_w}
C {lab_pin.sym} 320 230 0 0 {name=l16 sig_type=std_logic lab=vdd_board}
C {capa.sym} 380 80 0 0 {name=cpad_vdd value=0.3p m=1}
C {lab_pin.sym} 380 50 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {gnd.sym} 380 110 0 0 {name=l18 lab=GND}
C {ind.sym} 480 80 0 0 {name=lw_vss value=1.5n}
C {lab_pin.sym} 480 50 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 110 0 0 {name=l20 sig_type=std_logic lab=vss_w}
C {res.sym} 480 200 0 0 {name=rw_vss value=0.2 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l21 sig_type=std_logic lab=vss_w}
C {gnd.sym} 480 230 0 0 {name=l22 lab=GND}
C {capa.sym} 540 80 0 0 {name=cpad_vss value=0.3p m=1}
C {lab_pin.sym} 540 50 0 0 {name=l23 sig_type=std_logic lab=vss}
C {gnd.sym} 540 110 0 0 {name=l24 lab=GND}
C {ind.sym} 640 80 0 0 {name=lw_vtune value=1.5n}
C {lab_pin.sym} 640 50 0 0 {name=l25 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 640 110 0 0 {name=l26 sig_type=std_logic lab=vtune_w}
C {res.sym} 640 200 0 0 {name=rw_vtune value=0.2 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l27 sig_type=std_logic lab=vtune_w}
C {lab_pin.sym} 640 230 0 0 {name=l28 sig_type=std_logic lab=vtune_b}
C {capa.sym} 700 80 0 0 {name=cpad_vtune value=0.3p m=1}
C {lab_pin.sym} 700 50 0 0 {name=l29 sig_type=std_logic lab=vtune}
C {gnd.sym} 700 110 0 0 {name=l30 lab=GND}
C {ind.sym} 800 80 0 0 {name=lw_vbody value=1.5n}
C {lab_pin.sym} 800 50 0 0 {name=l31 sig_type=std_logic lab=vbody}
C {lab_pin.sym} 800 110 0 0 {name=l32 sig_type=std_logic lab=vbody_w}
C {res.sym} 800 200 0 0 {name=rw_vbody value=0.2 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=vbody_w}
C {lab_pin.sym} 800 230 0 0 {name=l34 sig_type=std_logic lab=vbody_b}
C {capa.sym} 860 80 0 0 {name=cpad_vbody value=0.3p m=1}
C {lab_pin.sym} 860 50 0 0 {name=l35 sig_type=std_logic lab=vbody}
C {gnd.sym} 860 110 0 0 {name=l36 lab=GND}
C {ind.sym} 960 80 0 0 {name=lw_vref value=1.5n}
C {lab_pin.sym} 960 50 0 0 {name=l37 sig_type=std_logic lab=vref}
C {lab_pin.sym} 960 110 0 0 {name=l38 sig_type=std_logic lab=vref_w}
C {res.sym} 960 200 0 0 {name=rw_vref value=0.2 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l39 sig_type=std_logic lab=vref_w}
C {lab_pin.sym} 960 230 0 0 {name=l40 sig_type=std_logic lab=vref_b}
C {capa.sym} 1020 80 0 0 {name=cpad_vref value=0.3p m=1}
C {lab_pin.sym} 1020 50 0 0 {name=l41 sig_type=std_logic lab=vref}
C {gnd.sym} 1020 110 0 0 {name=l42 lab=GND}
C {ind.sym} 0 400 0 0 {name=ltank value=\{100n*(1+l_tol)\}}
C {lab_pin.sym} 0 370 0 0 {name=l43 sig_type=std_logic lab=tank_b}
C {lab_pin.sym} 0 430 0 0 {name=l44 sig_type=std_logic lab=coil}
C {capa.sym} 240 400 0 0 {name=c1 value=\{c_one\} m=1}
C {lab_pin.sym} 240 370 0 0 {name=l47 sig_type=std_logic lab=tank_b}
C {lab_pin.sym} 240 430 0 0 {name=l48 sig_type=std_logic lab=source_b}
C {capa.sym} 360 400 0 0 {name=c2 value=\{c_two\} m=1}
C {lab_pin.sym} 360 370 0 0 {name=l49 sig_type=std_logic lab=source_b}
C {gnd.sym} 360 430 0 0 {name=l50 lab=GND}
C {isource.sym} 480 400 0 0 {name=ikick value="pulse(0 \{i_kick\} 0 0.1n 0.1n 1n 1)"}
C {gnd.sym} 480 370 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 480 430 0 0 {name=l52 sig_type=std_logic lab=tank_b}
C {vsource.sym} 0 600 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} 0 570 0 0 {name=l53 sig_type=std_logic lab=vdd_board}
C {gnd.sym} 0 630 0 0 {name=l54 lab=GND}
C {vsource.sym} 120 600 0 0 {name=vvref value=\{v_ref\}}
C {lab_pin.sym} 120 570 0 0 {name=l55 sig_type=std_logic lab=vref_b}
C {gnd.sym} 120 630 0 0 {name=l56 lab=GND}
C {vsource.sym} 240 600 0 0 {name=vvtune value=\{v_tune\}}
C {lab_pin.sym} 240 570 0 0 {name=l57 sig_type=std_logic lab=vtune_s}
C {gnd.sym} 240 630 0 0 {name=l58 lab=GND}
C {res.sym} 360 600 0 0 {name=rvtune value=\{r_source\} m=1}
C {lab_pin.sym} 360 570 0 0 {name=l59 sig_type=std_logic lab=vtune_s}
C {lab_pin.sym} 360 630 0 0 {name=l60 sig_type=std_logic lab=vtune_b}
C {vsource.sym} 480 600 0 0 {name=vvbody value=\{v_body\}}
C {lab_pin.sym} 480 570 0 0 {name=l61 sig_type=std_logic lab=vbody_s}
C {gnd.sym} 480 630 0 0 {name=l62 lab=GND}
C {res.sym} 600 600 0 0 {name=rvbody value=\{r_source\} m=1}
C {lab_pin.sym} 600 570 0 0 {name=l63 sig_type=std_logic lab=vbody_s}
C {lab_pin.sym} 600 630 0 0 {name=l64 sig_type=std_logic lab=vbody_b}
C {vsource.sym} 0 800 0 0 {name=vbank0 value=\{bank0*vdd\}}
C {lab_pin.sym} 0 770 0 0 {name=l65 sig_type=std_logic lab=bank[0]}
C {gnd.sym} 0 830 0 0 {name=l66 lab=GND}
C {vsource.sym} 120 800 0 0 {name=vbank1 value=\{bank1*vdd\}}
C {lab_pin.sym} 120 770 0 0 {name=l67 sig_type=std_logic lab=bank[1]}
C {gnd.sym} 120 830 0 0 {name=l68 lab=GND}
C {vsource.sym} 240 800 0 0 {name=vbank2 value=\{bank2*vdd\}}
C {lab_pin.sym} 240 770 0 0 {name=l69 sig_type=std_logic lab=bank[2]}
C {gnd.sym} 240 830 0 0 {name=l70 lab=GND}
C {vsource.sym} 360 800 0 0 {name=vtrim0 value=\{trim0*vdd\}}
C {lab_pin.sym} 360 770 0 0 {name=l71 sig_type=std_logic lab=trim[0]}
C {gnd.sym} 360 830 0 0 {name=l72 lab=GND}
C {vsource.sym} 480 800 0 0 {name=vtrim1 value=\{trim1*vdd\}}
C {lab_pin.sym} 480 770 0 0 {name=l73 sig_type=std_logic lab=trim[1]}
C {gnd.sym} 480 830 0 0 {name=l74 lab=GND}
C {vsource.sym} 600 800 0 0 {name=vtrim2 value=\{trim2*vdd\}}
C {lab_pin.sym} 600 770 0 0 {name=l75 sig_type=std_logic lab=trim[2]}
C {gnd.sym} 600 830 0 0 {name=l76 lab=GND}
C {vsource.sym} 720 600 0 0 {name=vvtank value=\{vdd\}}
C {lab_pin.sym} 720 570 0 0 {name=l90 sig_type=std_logic lab=tank_supply}
C {gnd.sym} 720 630 0 0 {name=l91 lab=GND}
