v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* ccpair_p_l1.sym
* symbol of the pmos common-centroid pair ABBA, L 1 um
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@DA @@GA @@DB @@GB @@S @@SUB @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 0 -80 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -60 20 -80 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DA dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=GA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DB dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=SUB dir=inout}
T {DA} -55 -25 0 0 0.2 0.2 {}
T {GA} -55 -5 0 0 0.2 0.2 {}
T {DB} 55 -25 0 1 0.2 0.2 {}
T {GB} 55 -5 0 1 0.2 0.2 {}
T {S} -55 15 0 0 0.2 0.2 {}
T {SUB} 55 15 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -65 0 0 0.25 0.25 {hcenter=true}
