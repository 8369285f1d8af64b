v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ftvco: subcircuit in ftvco.spice"
generator="desta, from FtVco"}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -80 {}
B 5 -32.5 -102.5 -27.5 -97.5 {name=vdd dir=inout}
L 4 -30 -100 -30 -80 {}
T {vdd} -30 -76 0 0 0.2 0.2 {hcenter=true}
B 5 27.5 -102.5 32.5 -97.5 {name=vddb dir=inout}
L 4 30 -100 30 -80 {}
T {vddb} 30 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vtune dir=in}
L 4 -140 -40 -120 -40 {}
T {vtune} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=sw dir=in}
L 4 -140 -20 -120 -20 {}
T {sw} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ibias dir=in}
L 4 -140 0 -120 0 {}
T {ibias} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=out3p dir=out}
L 4 120 -40 140 -40 {}
T {out3p} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out3n dir=out}
L 4 120 -20 140 -20 {}
T {out3n} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=t1p dir=out}
L 4 120 0 140 0 {}
T {t1p} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=t1n dir=out}
L 4 120 20 140 20 {}
T {t1n} 115 14 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -120 -104 0 0 0.2 0.2 {}
