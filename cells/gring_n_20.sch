v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* gring_n_20.sch
* pmos test device in its ntap ring
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=S}
N -80 0 -20 0 {lab=G}
N 20 30 20 80 {lab=D}
N 20 0 80 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} 20 -80 3 0 {name=p1 lab=S}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 80 1 0 {name=p3 lab=D}
C {devices/iopin.sym} 80 0 0 0 {name=p4 lab=VDD}
