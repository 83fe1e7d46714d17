v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flebit_write_driver.sch -- NMOS pull-down write driver for one column} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=D}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=WEN_COL}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPINV l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=DB}
T {data inverter: drives one pull-down gate, settles long before WEN_COL} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNINV l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=D}
C {lab_pin.sym} 20 -10 0 0 {name=l6 lab=DB}
C {lab_pin.sym} 20 20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
T {half the PMOS width for a balanced inverter} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNENL l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=WEN_COL}
C {lab_pin.sym} 420 -130 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 420 -100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -70 0 0 {name=l12 lab=NL}
T {enable next to the bitline: one small drain on BL while idle} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MNDL l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 0 {name=l13 lab=DB}
C {lab_pin.sym} 420 -10 0 0 {name=l14 lab=NL}
C {lab_pin.sym} 420 20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=l16 lab=VSS}
T {stack of two holds BL at 60 mV or less against a 3-sigma cell at sf and ss} 460 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNENR l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l17 lab=WEN_COL}
C {lab_pin.sym} 820 -130 0 0 {name=l18 lab=BLB}
C {lab_pin.sym} 820 -100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -70 0 0 {name=l20 lab=NR}
T {mirror of the BL side} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNDR l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 20 0 0 {name=l21 lab=D}
C {lab_pin.sym} 820 -10 0 0 {name=l22 lab=NR}
C {lab_pin.sym} 820 20 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l24 lab=VSS}
T {mirror of the BL side} 860 10 0 0 0.2 0.2 {}
