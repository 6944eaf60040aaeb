v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* rfnmos_w5_nf20.sch
* RF nmos, 20 fingers of 5 um, substrate body
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=D}
N -80 0 -20 0 {lab=G}
N 20 30 20 80 {lab=S}
N 20 0 80 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 20 -80 3 0 {name=p1 lab=D}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 80 1 0 {name=p3 lab=S}
C {devices/iopin.sym} 80 0 0 0 {name=p4 lab=VSS}
