v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_medium over its eight codes, from VDD into mirror_medium's diode} -420 -300 0 0 0.4 0.4 {}
T {The string is biased as in the core: a on VDD, b into the diode side of the mirror.
The mirror's output is held at 0.6 V. The resistance at each code is (VDD - v(d))/i(vmeasure),
written to trim_table.txt. The post script gives ratio and dnl_lsb from that table.} -420 -260 0 0 0.25 0.25 {}
C {trim_medium.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 80 -40 0 1 {name=l4 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 80 40 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {vsource.sym} -400 80 0 0 {name=vmeasure value=0}
C {lab_pin.sym} -400 50 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} -400 110 0 0 {name=l8 sig_type=std_logic lab=d}
C {mirror_medium.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} -80 180 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} -80 220 0 0 {name=l10 sig_type=std_logic lab=out}
C {gnd.sym} 80 180 0 0 {name=l11 lab=GND}
C {vsource.sym} -280 80 0 0 {name=vout value=0.6}
C {lab_pin.sym} -280 50 0 0 {name=l12 sig_type=std_logic lab=out}
C {gnd.sym} -280 110 0 0 {name=l13 lab=GND}
C {vsource.sym} 200 80 0 0 {name=vbit0 value=0}
C {lab_pin.sym} 200 50 0 0 {name=l14 sig_type=std_logic lab=bit0}
C {gnd.sym} 200 110 0 0 {name=l15 lab=GND}
C {vsource.sym} 300 80 0 0 {name=vbit1 value=0}
C {lab_pin.sym} 300 50 0 0 {name=l16 sig_type=std_logic lab=bit1}
C {gnd.sym} 300 110 0 0 {name=l17 lab=GND}
C {vsource.sym} 400 80 0 0 {name=vbit2 value=0}
C {lab_pin.sym} 400 50 0 0 {name=l18 sig_type=std_logic lab=bit2}
C {gnd.sym} 400 110 0 0 {name=l19 lab=GND}
C {vsource.sym} 500 80 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 500 50 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {gnd.sym} 500 110 0 0 {name=l21 lab=GND}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
op
let supply = v(vdd)
set supply = $&supply
destroy

* TABLE
setplot new
set table = $curplot
let code = vector(8)
let r_ohm = vector(8)
let iref = vector(8)
let iout = vector(8)
setscale code

* CODES
let k = 0
while k < 8
  let bit0 = $supply*(k - 2*floor(k/2))
  let bit1 = $supply*(floor(k/2) - 2*floor(k/4))
  let bit2 = $supply*floor(k/4)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  op
  set point = $curplot
  let current = i(vmeasure)
  let resistance = (v(vdd) - v(d))/current
  let mirrored = -i(vout)
  setplot $table
  let r_ohm[k] = \{$point\}.resistance
  let iref[k] = \{$point\}.current
  let iout[k] = \{$point\}.mirrored
  destroy $point
  let k = k + 1
end

* FIGURES
wrdata trim_table.txt r_ohm iref iout
let iref_ua = iref[4]*1e6
let iout_ua = iout[4]*1e6
let r_default_kohm = r_ohm[4]/1000
print iref_ua
print iout_ua
print r_default_kohm
.endc
"}
