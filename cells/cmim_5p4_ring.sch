v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* cmim_5p4_ring.sch
* C_dec, MIM array of 5.4 pF, 4 by 4 units of 15 um, ptap ring
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {C1[15:0] is 16 units, one instance each.} -120 100 0 0 0.2 0.2 {}
T {VSS (substrate ring) connects to no device in this schematic.} -120 120 0 0 0.2 0.2 {}
N 0 -80 0 -30 {lab=TOP}
N 0 30 0 80 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[15:0]
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=BOT}
C {devices/iopin.sym} 120 0 0 0 {name=p3 lab=VSS}
