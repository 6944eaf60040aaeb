v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* rfnmos_iso_w5_nf26.sym
* symbol of the isolated-well PA follower
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@D @@G @@S @@B @@VISO @@VSS @symname"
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
L 4 -60 20 -80 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VISO dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {D} -55 -25 0 0 0.2 0.2 {}
T {G} -55 -5 0 0 0.2 0.2 {}
T {S} -55 15 0 0 0.2 0.2 {}
T {B} 55 -25 0 1 0.2 0.2 {}
T {VISO} 55 -5 0 1 0.2 0.2 {}
T {VSS} 55 15 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -65 0 0 0.25 0.25 {hcenter=true}
