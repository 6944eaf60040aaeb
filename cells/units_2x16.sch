v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* units_2x16.sch
* DAC pmos unit sources, 2 by 16, with 41 dummy units
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=S}
N -20 0 -60 0 {lab=G}
N 20 30 20 80 {lab=O1}
N 20 0 60 0 {lab=S}
N 180 -80 180 -30 {lab=S}
N 140 0 100 0 {lab=G}
N 180 30 180 80 {lab=O2}
N 180 0 220 0 {lab=S}
N 340 -80 340 -30 {lab=S}
N 300 0 260 0 {lab=G}
N 340 30 340 80 {lab=O4}
N 340 0 380 0 {lab=S}
N 500 -80 500 -30 {lab=S}
N 460 0 420 0 {lab=G}
N 500 30 500 80 {lab=O8}
N 500 0 540 0 {lab=S}
N 660 -80 660 -30 {lab=S}
N 620 0 580 0 {lab=G}
N 660 30 660 80 {lab=O16}
N 660 0 700 0 {lab=S}
N 820 -80 820 -30 {lab=S}
N 780 0 740 0 {lab=G}
N 820 30 820 80 {lab=S}
N 820 0 860 0 {lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=2.0u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2
l=2.0u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M4
l=2.0u
w=8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M8
l=2.0u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M16
l=2.0u
w=32u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MD[40:0]
l=2.0u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 80 0 0 {name=l3 lab=O1}
C {devices/lab_pin.sym} 60 0 2 0 {name=l4 lab=S}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l5 lab=S}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 180 80 0 0 {name=l7 lab=O2}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 lab=S}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l9 lab=S}
C {devices/lab_pin.sym} 260 0 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 340 80 0 0 {name=l11 lab=O4}
C {devices/lab_pin.sym} 380 0 2 0 {name=l12 lab=S}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l13 lab=S}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 500 80 0 0 {name=l15 lab=O8}
C {devices/lab_pin.sym} 540 0 2 0 {name=l16 lab=S}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l17 lab=S}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 660 80 0 0 {name=l19 lab=O16}
C {devices/lab_pin.sym} 700 0 2 0 {name=l20 lab=S}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l21 lab=S}
C {devices/lab_pin.sym} 740 0 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 820 80 0 0 {name=l23 lab=S}
C {devices/lab_pin.sym} 860 0 2 0 {name=l24 lab=S}
C {devices/iopin.sym} -160 -160 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -160 -140 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -160 -120 0 0 {name=p3 lab=O1}
C {devices/iopin.sym} -160 -100 0 0 {name=p4 lab=O2}
C {devices/iopin.sym} -160 -80 0 0 {name=p5 lab=O4}
C {devices/iopin.sym} -160 -60 0 0 {name=p6 lab=O8}
C {devices/iopin.sym} -160 -40 0 0 {name=p7 lab=O16}
C {devices/iopin.sym} -160 -20 0 0 {name=p8 lab=SUB}
