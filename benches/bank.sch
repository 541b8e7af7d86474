v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank_medium over its eight codes at 200 MHz} -420 -300 0 0 0.4 0.4 {}
T {Each code has its own operating point and an AC run from the top port, with vdd and the
bank inputs at AC ground. c_ff and q of each code go to bank_table.txt; the post script gives
dnl_lsb from that table. A transient at code 0 puts 0.5 V of 200 MHz (1.0 Vpp) on top, and
the off switches' largest |Vgd|, |Vbd| and forward drain bias are read over the last 6 of 12 cycles.} -420 -260 0 0 0.25 0.25 {}
C {capbank_medium.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=bit0}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 80 -40 0 1 {name=l4 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {gnd.sym} 80 40 0 0 {name=l6 lab=GND}
C {vsource.sym} -400 80 0 0 {name=vtop value="dc 0.9 ac 1 sin(0.9 0.5 200e6 0 0)"}
C {lab_pin.sym} -400 50 0 0 {name=l7 sig_type=std_logic lab=top}
C {gnd.sym} -400 110 0 0 {name=l8 lab=GND}
C {vsource.sym} 200 80 0 0 {name=vbank0 value=0}
C {lab_pin.sym} 200 50 0 0 {name=l9 sig_type=std_logic lab=bit0}
C {gnd.sym} 200 110 0 0 {name=l10 lab=GND}
C {vsource.sym} 300 80 0 0 {name=vbank1 value=0}
C {lab_pin.sym} 300 50 0 0 {name=l11 sig_type=std_logic lab=bit1}
C {gnd.sym} 300 110 0 0 {name=l12 lab=GND}
C {vsource.sym} 400 80 0 0 {name=vbank2 value=0}
C {lab_pin.sym} 400 50 0 0 {name=l13 sig_type=std_logic lab=bit2}
C {gnd.sym} 400 110 0 0 {name=l14 lab=GND}
C {vsource.sym} 500 80 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 500 50 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {gnd.sym} 500 110 0 0 {name=l16 lab=GND}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
let freq = 200e6
op
let supply = v(vdd)
set supply = $&supply
destroy

* TABLE
setplot new
set table = $curplot
let code = vector(8)
let c_ff = vector(8)
let q = vector(8)
let mid_v = vector(8)
setscale code

* CODES: an operating point and an AC run each
let k = 0
while k < 8
  let bit0 = $supply*(k - 2*floor(k/2))
  let bit1 = $supply*(floor(k/2) - 2*floor(k/4))
  let bit2 = $supply*floor(k/4)
  alter vbank0 dc = $&bit0
  alter vbank1 dc = $&bit1
  alter vbank2 dc = $&bit2
  op
  set point = $curplot
  let mid = v(x1.mid)
  ac lin 1 $&freq $&freq
  set sweep = $curplot
  let y = -i(vtop)
  let cap = imag(y)/(2*pi*freq)*1e15
  let quality = imag(y)/real(y)
  setplot $table
  let c_ff[k] = \{$sweep\}.cap
  let q[k] = \{$sweep\}.quality
  let mid_v[k] = \{$point\}.mid
  destroy $point
  destroy $sweep
  let k = k + 1
end

* FIGURES OF THE CODES
wrdata bank_table.txt c_ff q mid_v
let q_min = vecmin(q)
let c_unit_ff = c_ff[7]/7
let lsb_ff = (c_ff[7] - c_ff[0])/7
let mid_sag_mv = ($supply/2 - vecmin(mid_v))*1000
print q_min
print c_unit_ff
print lsb_ff
print mid_sag_mv

* OFF SWITCHES AT CODE 0: 12 cycles of 100 steps, the last 6 read
alter vbank0 dc = 0
alter vbank1 dc = 0
alter vbank2 dc = 0
tran 50p 60n 0 50p
let gd0 = abs(v(x1.g0) - v(x1.d0))
let gd1 = abs(v(x1.g1) - v(x1.d1))
let gd2 = abs(v(x1.g2) - v(x1.d2))
let bd0 = abs(v(x1.d0))
let bd1 = abs(v(x1.d1))
let bd2 = abs(v(x1.d2))
let fw0 = -v(x1.d0)
let fw1 = -v(x1.d1)
let fw2 = -v(x1.d2)
meas tran gd0_max max gd0 from=30n to=60n
meas tran gd1_max max gd1 from=30n to=60n
meas tran gd2_max max gd2 from=30n to=60n
meas tran bd0_max max bd0 from=30n to=60n
meas tran bd1_max max bd1 from=30n to=60n
meas tran bd2_max max bd2 from=30n to=60n
meas tran fw0_max max fw0 from=30n to=60n
meas tran fw1_max max fw1 from=30n to=60n
meas tran fw2_max max fw2 from=30n to=60n
meas tran g2_high max v(x1.g2) from=30n to=60n
meas tran g2_low min v(x1.g2) from=30n to=60n
let vgd_max_v = max(max(gd0_max, gd1_max), gd2_max)
let vbd_max_v = max(max(bd0_max, bd1_max), bd2_max)
let forward_max_v = max(max(fw0_max, fw1_max), fw2_max)
let gate_ripple_mv = (g2_high - g2_low)*1000
print vgd_max_v
print vbd_max_v
print forward_max_v
print gate_ripple_mv
.endc
"}
