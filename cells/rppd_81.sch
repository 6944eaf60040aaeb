v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* rppd_81.sch
* PA gate stopper, 81 ohm, with one substrate tap
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 -30 {lab=PLUS}
N 0 30 0 80 {lab=MINUS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=4.0u
l=0.985u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=PLUS}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=MINUS}
C {devices/iopin.sym} 80 0 0 0 {name=p3 lab=VSS}
