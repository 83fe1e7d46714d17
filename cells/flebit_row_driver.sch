v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flebit_row_driver.sch -- NAND2 row select and wordline driver} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=P0}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=P1}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=NX}
T {NAND2 pull-up: equal to the stacked pull-down per input, effort 4/3} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=P1}
C {lab_pin.sym} 420 -130 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l8 lab=NX}
T {second pull-up, same size} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=P0}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=NX}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=NS}
T {stacked pull-down at twice unit width, stage effort about 2} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 20 220 0 0 {name=l14 lab=NS}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=VSS}
T {same as the upper device of the stack} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPW l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l17 lab=NX}
C {lab_pin.sym} 820 -130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l20 lab=WL}
T {wordline driver: about 18 fF of gates and wire, fanout 4.5} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNW l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l21 lab=NX}
C {lab_pin.sym} 820 70 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 820 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l24 lab=VSS}
T {half the PMOS width, holds unselected wordlines low} 860 90 0 0 0.2 0.2 {}
