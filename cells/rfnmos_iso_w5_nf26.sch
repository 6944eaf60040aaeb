v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* rfnmos_iso_w5_nf26.sch
* PA follower nmos, 26 one-finger instances, in an isolated p-well
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VISO (NBL and NWell ring) and VSS (substrate ring)
connect to no device in this schematic.} -80 140 0 0 0.25 0.25 {}
N 20 -80 20 -30 {lab=D}
N -80 0 -20 0 {lab=G}
N 20 30 20 80 {lab=S}
N 20 0 80 0 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[25:0]
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 20 -80 3 0 {name=p1 lab=D}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 80 1 0 {name=p3 lab=S}
C {devices/iopin.sym} 80 0 0 0 {name=p4 lab=B}
C {devices/iopin.sym} 160 -40 0 0 {name=p5 lab=VISO}
C {devices/iopin.sym} 160 40 0 0 {name=p6 lab=VSS}
