v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pa.sch
* 2.45 GHz common-drain PA core, from the kit cells of its layout
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Each part is the kit cell that blocks/pa/pa.tcl places, so that LVS
matches cell by cell. XM1 is the isolated follower, 26 one-finger
instances of 5 um, with its body (B) on OUT. R_Dg is turned, MINUS on IN,
as it is drawn. The nets are joined by name.} -400 260 0 0 0.25 0.25 {}
C {rppd_81.sym} -100 -150 0 0 {name=XRSTOP}
C {devices/lab_pin.sym} -160 -160 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -160 -140 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -40 -150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {rppd_14k5.sym} -100 40 0 0 {name=XRBIAS}
C {devices/lab_pin.sym} -160 30 0 0 {name=l4 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} -160 50 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -40 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {rppd_202.sym} -300 -150 0 0 {name=XRDG}
C {devices/lab_pin.sym} -360 -160 0 0 {name=l7 sig_type=std_logic lab=DAMP_G}
C {devices/lab_pin.sym} -360 -140 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -240 -150 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {cmim_8f.sym} -300 -40 0 0 {name=XCDG}
C {devices/lab_pin.sym} -360 -50 0 0 {name=l10 sig_type=std_logic lab=DAMP_G}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {rfnmos_iso_w5_nf26.sym} 140 -100 0 0 {name=XM1}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l13 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 sig_type=std_logic lab=VISO}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {rppd_67.sym} 400 -20 0 0 {name=XRDS}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l19 sig_type=std_logic lab=DAMP_S}
C {devices/lab_pin.sym} 460 -20 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {cmim_0p36.sym} 400 90 0 0 {name=XCDS}
C {devices/lab_pin.sym} 340 80 0 0 {name=l21 sig_type=std_logic lab=DAMP_S}
C {devices/lab_pin.sym} 340 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {cmim_27p5.sym} 400 -200 0 0 {name=XCB}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -190 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -500 -280 0 0 {name=p2 lab=VBIAS}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -500 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=VISO}
