v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* ccpair_n_l3.sch
* nmos common-centroid pair ABBA, L 3 um, with its two dummy fingers
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=DA}
N -20 0 -60 0 {lab=GA}
N 20 30 20 80 {lab=S}
N 20 0 60 0 {lab=SUB}
N 180 -80 180 -30 {lab=DB}
N 140 0 100 0 {lab=GB}
N 180 30 180 80 {lab=S}
N 180 0 220 0 {lab=SUB}
N 340 -80 340 -30 {lab=S}
N 300 0 260 0 {lab=S}
N 340 30 340 80 {lab=S}
N 340 0 380 0 {lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=3.0u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MB
l=3.0u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MD[1:0]
l=3.0u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l1 lab=DA}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 20 80 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 60 0 2 0 {name=l4 lab=SUB}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 180 80 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 lab=SUB}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l9 lab=S}
C {devices/lab_pin.sym} 260 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 340 80 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} 380 0 2 0 {name=l12 lab=SUB}
C {devices/iopin.sym} -160 -200 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -160 -180 0 0 {name=p2 lab=GA}
C {devices/iopin.sym} -160 -160 0 0 {name=p3 lab=DB}
C {devices/iopin.sym} -160 -140 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -160 -120 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -160 -100 0 0 {name=p6 lab=SUB}
