v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* mirror_nc1_l2.sym
* symbol of the nmos cascode mirror 1:1, L 2 um
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@IN @@OUT @@VSS @@SUB @symname"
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
L 4 60 -20 80 -20 {}
L 4 -60 20 -80 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=SUB dir=inout}
T {IN} -55 -25 0 0 0.2 0.2 {}
T {OUT} 55 -25 0 1 0.2 0.2 {}
T {VSS} -55 15 0 0 0.2 0.2 {}
T {SUB} 55 15 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -65 0 0 0.25 0.25 {hcenter=true}
