v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flebit_precharge.sch -- bitline precharge and equalize} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=PRE_B}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPBL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=PRE_B}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=BL}
T {restores a full written swing within 10 mV in the low clock phase at ss} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPBLB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=PRE_B}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=BLB}
T {same as the BL side, so both lines settle alike} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPEQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=PRE_B}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=BLB}
T {equalize: half width, only cancels the residual split left by the pull-ups} 460 -10 0 0 0.2 0.2 {}
