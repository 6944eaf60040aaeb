v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* cmim_8f.sch
* PA gate damping capacitor, 8.3 fF in one unit
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {C1 is one unit.} -120 100 0 0 0.2 0.2 {}
N 0 -80 0 -30 {lab=TOP}
N 0 30 0 80 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=2.3u
l=2.3u
m=1
spiceprefix=X
}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=BOT}
