v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* cmim_8f.sym
* symbol of the PA gate damping capacitor
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@TOP @@BOT @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -40 -10 -60 -10 {}
L 4 -40 10 -60 10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=TOP dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=BOT dir=inout}
T {TOP} -35 -15 0 0 0.2 0.2 {}
T {BOT} -35 5 0 0 0.2 0.2 {}
T {@symname} 0 35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -55 0 0 0.25 0.25 {hcenter=true}
