v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC output sweep of mirror_medium, 1 to 8} -420 -260 0 0 0.4 0.4 {}
T {30 uA goes into the diode side. The output is swept from 0.3 to 1.2 V.
error_pct is the largest deviation of the output current from 8 times the input.} -420 -220 0 0 0.25 0.25 {}
C {mirror_medium.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=out}
C {gnd.sym} 80 -20 0 0 {name=l3 lab=GND}
C {isource.sym} -400 80 0 0 {name=iref value=30u}
C {lab_pin.sym} -400 50 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 110 0 0 {name=l5 sig_type=std_logic lab=in}
C {vsource.sym} -280 80 0 0 {name=vout value=0.6}
C {lab_pin.sym} -280 50 0 0 {name=l6 sig_type=std_logic lab=out}
C {gnd.sym} -280 110 0 0 {name=l7 lab=GND}
C {vsource.sym} 200 80 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 200 50 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 110 0 0 {name=l9 lab=GND}
C {code_shown.sym} -420 180 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set numdgt=17
let ratio = 8
let input = 30e-6

* SWEEP
dc vout 0.3 1.2 0.01
let output = -i(vout)
let error = 100*(output/(ratio*input) - 1)

* FIGURES
let error_pct = vecmax(abs(error))
let error_low_pct = error[0]
let error_high_pct = error[length(error) - 1]
let vgs = v(in)[0]
let out_ua = output[30]*1e6
print error_pct
print error_low_pct
print error_high_pct
print vgs
print out_ua
.endc
"}
