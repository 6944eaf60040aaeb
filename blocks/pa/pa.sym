v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pa.sym
* symbol of the 2.45 GHz common-drain PA core
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@IN @@VBIAS @@OUT @@VDD @@VSS @@VISO @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 80 0 100 0 {}
L 4 -20 -60 -20 -80 {}
L 4 20 -60 20 -80 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VISO dir=inout}
T {IN} -75 -25 0 0 0.2 0.2 {}
T {VBIAS} -75 15 0 0 0.2 0.2 {}
T {OUT} 75 -5 0 1 0.2 0.2 {}
T {VDD} -25 -55 0 0 0.2 0.2 {}
T {VISO} 15 -55 0 0 0.2 0.2 {}
T {VSS} -5 35 0 0 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -95 0 0 0.25 0.25 {hcenter=true}
