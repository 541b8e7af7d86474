v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C-V of varactor_medium at 200 MHz, body at 0 V} -420 -260 0 0 0.4 0.4 {}
T {The gate is swept from -0.5 to 1.8 V with the channel held at 0 V.
ratio is the gate's capacitance with channel and body at AC ground.
cv_table.txt also gives the capacitance seen from the channel.} -420 -220 0 0 0.25 0.25 {}
C {varactor_medium.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=channel}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=body}
C {lab_pin.sym} 80 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} 80 0 0 0 {name=l5 lab=GND}
C {vsource.sym} -400 80 0 0 {name=vgate value="dc 0 ac 0"}
C {lab_pin.sym} -400 50 0 0 {name=l6 sig_type=std_logic lab=gate}
C {gnd.sym} -400 110 0 0 {name=l7 lab=GND}
C {vsource.sym} -280 80 0 0 {name=vchannel value="dc 0 ac 0"}
C {lab_pin.sym} -280 50 0 0 {name=l8 sig_type=std_logic lab=channel}
C {gnd.sym} -280 110 0 0 {name=l9 lab=GND}
C {vsource.sym} -160 80 0 0 {name=vbody value=0}
C {lab_pin.sym} -160 50 0 0 {name=l10 sig_type=std_logic lab=body}
C {gnd.sym} -160 110 0 0 {name=l11 lab=GND}
C {vsource.sym} 200 80 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 200 50 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 110 0 0 {name=l13 lab=GND}
C {code_shown.sym} -420 180 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
let freq = 200e6

* TABLE
setplot new
set table = $curplot
let points = 47
let vgc = vector(points)*0.05 - 0.5
let cgate = vector(points)
let cchannel = vector(points)
setscale vgc

* SWEEP
let i = 0
while i < points
  let v = vgc[i]
  alter vgate dc = $&v
  alter vgate ac = 1
  alter vchannel ac = 0
  ac lin 1 $&freq $&freq
  set gate = $curplot
  let cg = -imag(i(vgate))/(2*pi*freq)
  alter vgate ac = 0
  alter vchannel ac = 1
  ac lin 1 $&freq $&freq
  set channel = $curplot
  let cc = -imag(i(vchannel))/(2*pi*freq)
  setplot $table
  let cgate[i] = \{$gate\}.cg
  let cchannel[i] = \{$channel\}.cc
  destroy $gate
  destroy $channel
  let i = i + 1
end

* FIGURES
wrdata cv_table.txt cgate cchannel
let ratio = vecmax(cgate)/vecmin(cgate)
let c_max_ff = vecmax(cgate)*1e15
let c_min_ff = vecmin(cgate)*1e15
let c_inversion_ff = cgate[points - 1]*1e15
let ratio_channel = vecmax(cchannel)/vecmin(cchannel)
print ratio
print c_max_ff
print c_min_ff
print c_inversion_ff
print ratio_channel
.endc
"}
