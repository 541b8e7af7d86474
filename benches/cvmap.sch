v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C-V map of varactor_medium at 200 MHz, body at 0 V} -420 -260 0 0 0.4 0.4 {}
T {Tune from 0.3 to 1.5 V in 0.1 V steps, the swinging node from -0.5 to 2.0 V in 50 mV steps.
cchannel is seen from the channel with the gate on vtune (gate and body at AC ground).
cgate is seen from the gate with the channel on vtune (channel and body at AC ground).} -420 -220 0 0 0.25 0.25 {}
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

* GRID
setplot new
set table = $curplot
let tunes = 13
let nodes = 51
let points = tunes*nodes
let point = vector(points)
let vtune = vector(points)
let vnode = vector(points)
let cchannel = vector(points)
let cgate = vector(points)
setscale point

* SWEEP
let row = 0
while row < tunes
  let column = 0
  while column < nodes
    let k = row*nodes + column
    let tune = 0.3 + 0.1*row
    let node = -0.5 + 0.05*column
    let vtune[k] = tune
    let vnode[k] = node

    * gate on vtune, the channel swings
    alter vgate dc = $&tune
    alter vchannel dc = $&node
    alter vgate ac = 0
    alter vchannel ac = 1
    ac lin 1 $&freq $&freq
    set run = $curplot
    let cc = -imag(i(vchannel))/(2*pi*freq)
    setplot $table
    let cchannel[k] = \{$run\}.cc
    destroy $run

    * channel on vtune, the gate swings
    alter vgate dc = $&node
    alter vchannel dc = $&tune
    alter vgate ac = 1
    alter vchannel ac = 0
    ac lin 1 $&freq $&freq
    set run = $curplot
    let cg = -imag(i(vgate))/(2*pi*freq)
    setplot $table
    let cgate[k] = \{$run\}.cg
    destroy $run
    let column = column + 1
  end
  let row = row + 1
end

* FIGURES
wrdata cvmap_table.txt vtune vnode cchannel cgate
let cchannel_max_ff = vecmax(cchannel)*1e15
let cchannel_min_ff = vecmin(cchannel)*1e15
let cgate_max_ff = vecmax(cgate)*1e15
let cgate_min_ff = vecmin(cgate)*1e15
print cchannel_max_ff
print cchannel_min_ff
print cgate_max_ff
print cgate_min_ff
.endc
"}
