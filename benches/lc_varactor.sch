v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One varactor section in an LC tank at about 200 MHz} -420 -260 0 0 0.4 0.4 {}
T {The section is wired as in the core: gate on vtune behind 1 kOhm and a MIM decoupling capacitor,
channel coupled to the tank by a MIM capacitor, a fixed MIM capacitor to ground, and a res_xhigh_po
bias resistor from the tap. bcore is a limiting negative conductance whose current sets the swing.
x2 is a copy of the varactor for the C-V sweep, and ccopy and cfcopy are copies of the two MIMs.} -420 -220 0 0 0.25 0.25 {}
C {vsource.sym} -400 80 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} -400 50 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 110 0 0 {name=l2 lab=GND}
C {ind.sym} -280 80 0 0 {name=ltank value=100n}
C {lab_pin.sym} -280 50 0 0 {name=l3 sig_type=std_logic lab=tank}
C {lab_pin.sym} -280 110 0 0 {name=l4 sig_type=std_logic lab=lossy}
C {res.sym} -160 80 0 0 {name=rloss value=\{rloss\} m=1}
C {lab_pin.sym} -160 50 0 0 {name=l5 sig_type=std_logic lab=lossy}
C {lab_pin.sym} -160 110 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {capa.sym} -40 80 0 0 {name=ctank value=6.1p m=1}
C {lab_pin.sym} -40 50 0 0 {name=l7 sig_type=std_logic lab=tank}
C {gnd.sym} -40 110 0 0 {name=l8 lab=GND}
C {bsource.sym} 80 80 0 0 {name=bcore VAR=I FUNC="icore*tanh(gcore*(v(tank)-v(vdd))/icore)" m=1}
C {lab_pin.sym} 80 50 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 110 0 0 {name=l10 sig_type=std_logic lab=tank}
C {isource.sym} 200 80 0 0 {name=ikick value="pulse(0 1m 0 0.1n 0.1n 1n 10)"}
C {lab_pin.sym} 200 50 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 110 0 0 {name=l12 sig_type=std_logic lab=tank}
C {isource.sym} 320 80 0 0 {name=iprobe value="dc 0 ac 0"}
C {gnd.sym} 320 50 0 0 {name=l13 lab=GND}
C {lab_pin.sym} 320 110 0 0 {name=l14 sig_type=std_logic lab=tank}
C {varactor_medium.sym} 0 300 0 0 {name=x1}
C {lab_pin.sym} -80 260 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 300 0 0 {name=l16 sig_type=std_logic lab=chan}
C {lab_pin.sym} -80 340 0 0 {name=l17 sig_type=std_logic lab=body}
C {lab_pin.sym} 80 260 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {gnd.sym} 80 300 0 0 {name=l19 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 480 0 0 {name=ccouple W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 450 0 0 {name=l20 sig_type=std_logic lab=tank}
C {lab_pin.sym} -400 510 0 0 {name=l21 sig_type=std_logic lab=chan}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 480 0 0 {name=cfixed W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -280 450 0 0 {name=l22 sig_type=std_logic lab=chan}
C {gnd.sym} -280 510 0 0 {name=l23 lab=GND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -160 480 0 0 {name=rbias L=5.8 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} -160 450 0 0 {name=l24 sig_type=std_logic lab=tap}
C {lab_pin.sym} -160 510 0 0 {name=l25 sig_type=std_logic lab=chan}
C {gnd.sym} -180 480 0 0 {name=l26 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 480 0 0 {name=cdecouple W=25 L=25 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -40 450 0 0 {name=l27 sig_type=std_logic lab=gate}
C {gnd.sym} -40 510 0 0 {name=l28 lab=GND}
C {res.sym} 80 480 0 0 {name=rsource value=1k m=1}
C {lab_pin.sym} 80 450 0 0 {name=l29 sig_type=std_logic lab=tune}
C {lab_pin.sym} 80 510 0 0 {name=l30 sig_type=std_logic lab=gate}
C {vsource.sym} 200 480 0 0 {name=vtune value="dc 0.9"}
C {lab_pin.sym} 200 450 0 0 {name=l31 sig_type=std_logic lab=tune}
C {gnd.sym} 200 510 0 0 {name=l32 lab=GND}
C {vsource.sym} 320 480 0 0 {name=vtap value=0.35}
C {lab_pin.sym} 320 450 0 0 {name=l33 sig_type=std_logic lab=tap}
C {gnd.sym} 320 510 0 0 {name=l34 lab=GND}
C {vsource.sym} 440 480 0 0 {name=vbody value=0}
C {lab_pin.sym} 440 450 0 0 {name=l35 sig_type=std_logic lab=body}
C {gnd.sym} 440 510 0 0 {name=l36 lab=GND}
C {varactor_medium.sym} 0 700 0 0 {name=x2}
C {lab_pin.sym} -80 660 0 0 {name=l37 sig_type=std_logic lab=g2}
C {lab_pin.sym} -80 700 0 0 {name=l38 sig_type=std_logic lab=c2}
C {lab_pin.sym} -80 740 0 0 {name=l39 sig_type=std_logic lab=body}
C {lab_pin.sym} 80 660 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {gnd.sym} 80 700 0 0 {name=l41 lab=GND}
C {vsource.sym} -400 880 0 0 {name=vg2 value="dc 0.9"}
C {lab_pin.sym} -400 850 0 0 {name=l42 sig_type=std_logic lab=g2}
C {gnd.sym} -400 910 0 0 {name=l43 lab=GND}
C {vsource.sym} -280 880 0 0 {name=vc2 value="dc 0.35 ac 0"}
C {lab_pin.sym} -280 850 0 0 {name=l44 sig_type=std_logic lab=c2}
C {gnd.sym} -280 910 0 0 {name=l45 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 880 0 0 {name=ccopy W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -160 850 0 0 {name=l46 sig_type=std_logic lab=m1}
C {gnd.sym} -160 910 0 0 {name=l47 lab=GND}
C {vsource.sym} -40 880 0 0 {name=vm1 value="dc 0 ac 0"}
C {lab_pin.sym} -40 850 0 0 {name=l48 sig_type=std_logic lab=m1}
C {gnd.sym} -40 910 0 0 {name=l49 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 880 0 0 {name=cfcopy W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 850 0 0 {name=l50 sig_type=std_logic lab=m2}
C {gnd.sym} 80 910 0 0 {name=l51 lab=GND}
C {vsource.sym} 200 880 0 0 {name=vm2 value="dc 0 ac 0"}
C {lab_pin.sym} 200 850 0 0 {name=l52 sig_type=std_logic lab=m2}
C {gnd.sym} 200 910 0 0 {name=l53 lab=GND}
C {code_shown.sym} 600 -260 0 0 {name=parameters only_toplevel=false
value=".param rloss=3.927 icore=120u gcore=2m"}
C {code_shown.sym} 600 -100 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
let freq = 200e6
let tap = 0.35
let points = 6
let nodes = 51

* C-V OF THE COPY
setplot new
set table = $curplot
compose tunes values 0.5 0.6 0.9 1.0 1.3 1.4
let index = vector(points*nodes)
let vtune = vector(points*nodes)
let vnode = vector(points*nodes)
let cchannel = vector(points*nodes)
setscale index
alter vc2 ac = 1
let row = 0
while row < points
  let tune = tunes[row]
  alter vg2 dc = $&tune
  let column = 0
  while column < nodes
    let k = row*nodes + column
    let node = tap - 0.5 + 0.02*column
    alter vc2 dc = $&node
    ac lin 1 $&freq $&freq
    set run = $curplot
    let cc = -imag(i(vc2))/(2*pi*freq)
    setplot $table
    let vtune[k] = tune
    let vnode[k] = node
    let cchannel[k] = \{$run\}.cc
    destroy $run
    let column = column + 1
  end
  let row = row + 1
end
alter vc2 ac = 0
wrdata lc_cv.txt vtune vnode cchannel
destroy $table

* TANK ADMITTANCE AND MIM COPIES
setplot new
set table = $curplot
compose tunes values 0.5 0.6 0.9 1.0 1.3 1.4
let point = vector(points)
let vtune = vector(points)
let btank = vector(points)
let ccouple = vector(points)
let cfixed = vector(points)
let inductance = vector(points)
let resistance = vector(points)
setscale point
let row = 0
while row < points
  let tune = tunes[row]
  alter vtune dc = $&tune
  alter iprobe ac = 1
  alter vm1 ac = 1
  alter vm2 ac = 1
  ac lin 1 $&freq $&freq
  set run = $curplot
  let admittance = imag(1/v(tank))
  let first = -imag(i(vm1))/(2*pi*freq)
  let second = -imag(i(vm2))/(2*pi*freq)
  setplot $table
  let vtune[row] = tune
  let btank[row] = \{$run\}.admittance
  let ccouple[row] = \{$run\}.first
  let cfixed[row] = \{$run\}.second
  let inductance[row] = @ltank[inductance]
  let resistance[row] = @rloss[resistance]
  destroy $run
  let row = row + 1
end
alter iprobe ac = 0
alter vm1 ac = 0
alter vm2 ac = 0
wrdata lc_points.txt vtune btank ccouple cfixed inductance resistance
destroy $table

* TRANSIENTS
foreach tune 0.5 0.6 0.9 1.0 1.3 1.4
  alter vtune dc = $tune
  tran 10p 0.85u 0.3u 10p
  wrdata lc_tran_\{$tune\}.txt v(tank) v(chan)
  destroy
end
.endc
"}
