v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* mirror_nc1_l2.sch
* nmos cascode mirror 1:1, L 2 um, with its rppd bias and two dummies
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=X1}
N -20 0 -40 0 {lab=G}
N 20 30 20 50 {lab=VSS}
N 20 0 40 0 {lab=SUB}
N 220 -30 220 -50 {lab=X2}
N 180 0 160 0 {lab=G}
N 220 30 220 50 {lab=VSS}
N 220 0 240 0 {lab=SUB}
N 20 -190 20 -210 {lab=G}
N -20 -160 -40 -160 {lab=IN}
N 20 -130 20 -110 {lab=X1}
N 20 -160 40 -160 {lab=SUB}
N 220 -190 220 -210 {lab=OUT}
N 180 -160 160 -160 {lab=IN}
N 220 -130 220 -110 {lab=X2}
N 220 -160 240 -160 {lab=SUB}
N 420 -30 420 -50 {lab=VSS}
N 380 0 360 0 {lab=G}
N 420 30 420 50 {lab=VSS}
N 420 0 440 0 {lab=SUB}
N 400 -190 400 -210 {lab=IN}
N 400 -130 400 -110 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=2.0u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=2.0u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MC1
l=2.0u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MC2
l=2.0u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD[1:0]
l=2.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 -160 0 0 {name=R1
w=0.5u
l=60u
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=SUB}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 lab=X1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 lab=SUB}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 lab=X2}
C {devices/lab_pin.sym} 160 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 220 50 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 0 2 0 {name=l8 lab=SUB}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l9 lab=G}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l11 lab=X1}
C {devices/lab_pin.sym} 40 -160 2 0 {name=l12 lab=SUB}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l14 lab=IN}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l15 lab=X2}
C {devices/lab_pin.sym} 240 -160 2 0 {name=l16 lab=SUB}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 360 0 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 420 50 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 440 0 2 0 {name=l20 lab=SUB}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l21 lab=IN}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l22 lab=G}
