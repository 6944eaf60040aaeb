v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* units_2x16.sym
* symbol of the DAC pmos unit sources, 2 by 16
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@G @@S @@O1 @@O2 @@O4 @@O8 @@O16 @@SUB @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -60 -60 -80 -60 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 60 -80 60 {}
L 4 60 -60 80 -60 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=G dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=O1 dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=O2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=O4 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=O8 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=O16 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=SUB dir=inout}
T {G} -55 -65 0 0 0.2 0.2 {}
T {S} -55 -25 0 0 0.2 0.2 {}
T {SUB} -55 55 0 0 0.2 0.2 {}
T {O1} 55 -65 0 1 0.2 0.2 {}
T {O2} 55 -35 0 1 0.2 0.2 {}
T {O4} 55 -5 0 1 0.2 0.2 {}
T {O8} 55 25 0 1 0.2 0.2 {}
T {O16} 55 55 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -105 0 0 0.25 0.25 {hcenter=true}
