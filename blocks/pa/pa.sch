v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pa.sch
* 2.45 GHz common-drain PA core
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Follower M1 is the isolated thin-oxide nmos, 26 fingers of 5 um, body on OUT,
as 26 one-finger instances, the form in which the extraction writes it.
VISO (NBL and NWell ring) connects to no device in this schematic.
C_b is the cmim_27p5 cell, and the other passives are kit devices.} -400 220 0 0 0.25 0.25 {}
N -400 -200 -100 -200 {lab=IN}
N -250 -200 -250 -180 {lab=IN}
N -250 -120 -250 -100 {lab=DAMP_G}
N -250 -40 -250 -10 {lab=VSS}
N -100 -200 -100 -180 {lab=IN}
N -100 -120 -100 -100 {lab=GATE}
N -100 -100 80 -100 {lab=GATE}
N 0 -100 0 -60 {lab=GATE}
N 0 0 0 40 {lab=VBIAS}
N -400 40 0 40 {lab=VBIAS}
N 120 -130 120 -170 {lab=VDD}
N 120 -100 160 -100 {lab=OUT}
N 160 -100 160 -40 {lab=OUT}
N 120 -70 120 -40 {lab=OUT}
N 120 -40 600 -40 {lab=OUT}
N 300 -40 300 -20 {lab=OUT}
N 300 40 300 60 {lab=DAMP_S}
N 300 120 300 150 {lab=VSS}
N 500 -190 460 -190 {lab=VDD}
N 500 -170 460 -170 {lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -150 0 0 {name=RSTOP
value=104
w=4.0u
l=0.985u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=RBIAS
value=14.5k
w=1.0u
l=56.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -250 -150 0 0 {name=RDG
value=218
w=1.0u
l=0.515u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -250 -70 0 0 {name=CDG
model=cap_cmim
w=2.3u
l=2.3u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M1[25:0]
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 10 0 0 {name=RDS
value=69
w=4.0u
l=0.765u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 90 0 0 {name=CDS
model=cap_cmim
w=15.36u
l=15.36u
m=1
spiceprefix=X
}
C {cmim_27p5.sym} 560 -180 0 0 {name=XCB}
C {devices/lab_pin.sym} -250 -10 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 300 150 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 460 -190 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l5 lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VBIAS}
C {devices/opin.sym} 600 -40 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -400 -260 0 0 {name=p6 lab=VISO}
C {devices/lab_wire.sym} -40 -100 0 0 {name=l6 lab=GATE}
C {devices/lab_wire.sym} -250 -110 0 0 {name=l7 lab=DAMP_G}
C {devices/lab_wire.sym} 300 50 0 0 {name=l8 lab=DAMP_S}
