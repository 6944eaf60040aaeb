v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* cmim_0p36.sch
* PA source damping capacitor, 0.36 pF in 2 by 2 units
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {C1[3:0] is 4 units, one instance each, one instance each.} -120 100 0 0 0.2 0.2 {}
N 0 -80 0 -30 {lab=TOP}
N 0 30 0 80 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[3:0]
model=cap_cmim
w=7.655u
l=7.655u
m=1
spiceprefix=X
}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=BOT}
