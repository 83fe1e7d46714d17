v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flebit_halfcell.sch -- one bitcell inverter with its access device} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=WL}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=OUT}
T {pull-up: minimum width, 0.18 long lifts write margin from 157 to 213 mV at 3 sigma} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MPD l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -10 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 20 20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
T {pull-down: twice the access width, read SNM 110 mV at 3 sigma, least leakage} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MAX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 20 0 0 {name=l9 lab=WL}
C {lab_pin.sym} 320 -10 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 320 20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 50 0 0 {name=l12 lab=OUT}
T {access: minimum size, about 40 uA read current at ss -40 C} 360 10 0 0 0.2 0.2 {}
