v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* rppd_20k.sch
* rppd of 20 kohm in three stripes
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {l is the PCell's l: the straight length of the three
stripes over three, the two end stripes drawn 1.42 um longer.} -120 120 0 0 0.2 0.2 {}
N 0 -80 0 -30 {lab=PLUS}
N 0 30 0 80 {lab=MINUS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1.0u
l=25.011667u
model=rppd
body=VSS
spiceprefix=X
b=2
m=1
}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=PLUS}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=MINUS}
C {devices/iopin.sym} 80 0 0 0 {name=p3 lab=VSS}
