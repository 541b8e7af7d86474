v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 60 -160 60 160 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=tank dir=inout}
T {tank} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=source dir=inout}
T {source} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
T {vss} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vtune dir=inout}
T {vtune} -55 14 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbody dir=inout}
T {vbody} -55 54 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vref dir=inout}
T {vref} -55 94 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=coil dir=inout}
T {coil} -55 134 0 0 0.2 0.2 {}
L 4 80 -140 60 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=bank[0] dir=inout}
T {bank[0]} 55 -146 0 1 0.2 0.2 {}
L 4 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=bank[1] dir=inout}
T {bank[1]} 55 -106 0 1 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=bank[2] dir=inout}
T {bank[2]} 55 -66 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=trim[0] dir=inout}
T {trim[0]} 55 -26 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=trim[1] dir=inout}
T {trim[1]} 55 14 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=trim[2] dir=inout}
T {trim[2]} 55 54 0 1 0.2 0.2 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd_board dir=inout}
T {vdd_board} 55 94 0 1 0.2 0.2 {}
L 4 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=tank_supply dir=inout}
T {tank_supply} 55 134 0 1 0.2 0.2 {}
T {@symname} -50 -180 0 0 0.25 0.25 {}
T {@name} -50 165 0 0 0.25 0.25 {}
