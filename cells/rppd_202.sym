v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* rppd_202.sym
* symbol of the PA gate damping resistor, 202 ohm
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@PLUS @@MINUS @@VSS @symname"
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
L 4 40 0 60 0 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=PLUS dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=MINUS dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {PLUS} -35 -15 0 0 0.2 0.2 {}
T {MINUS} -35 5 0 0 0.2 0.2 {}
T {VSS} 35 -5 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -55 0 0 0.25 0.25 {hcenter=true}
