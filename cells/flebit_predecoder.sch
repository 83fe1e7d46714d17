v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flebit_predecoder.sch -- 2-to-4 predecoder with enable} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=A0}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=A1}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=Y0}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=Y1}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=Y2}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=Y3}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=A0}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=A0B}
T {address inverter: drives two NAND3 inputs} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=A0B}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=VSS}
T {balanced with its PMOS} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPA1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 420 -130 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l12 lab=A1B}
T {address inverter: drives two NAND3 inputs} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNA1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l13 lab=A1}
C {lab_pin.sym} 420 70 0 0 {name=l14 lab=A1B}
C {lab_pin.sym} 420 100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l16 lab=VSS}
T {balanced with its PMOS} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP0A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l17 lab=A0B}
C {lab_pin.sym} 20 470 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l20 lab=N0}
T {NAND3 pull-up at unit width, one on at a time} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP0B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l21 lab=A1B}
C {lab_pin.sym} 420 470 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 500 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 530 0 0 {name=l24 lab=N0}
T {same as the first pull-up} 440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MP0E l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 820 470 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 820 500 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l28 lab=N0}
T {same as the first pull-up} 840 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN0E l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 20 670 0 0 {name=l30 lab=N0}
C {lab_pin.sym} 20 700 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l32 lab=S0A}
T {enable on top: last to arrive, nearest the output} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MN0A l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l33 lab=A0B}
C {lab_pin.sym} 20 820 0 0 {name=l34 lab=S0A}
C {lab_pin.sym} 20 850 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l36 lab=S0B}
T {stack of three at 1.5 times unit width} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN0B l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l37 lab=A1B}
C {lab_pin.sym} 20 970 0 0 {name=l38 lab=S0B}
C {lab_pin.sym} 20 1000 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1030 0 0 {name=l40 lab=VSS}
T {same as the device above} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MPY0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l41 lab=N0}
C {lab_pin.sym} 420 670 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 420 700 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l44 lab=Y0}
T {drives four NAND2 inputs and the row wire, about 12 fF} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=MNY0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l45 lab=N0}
C {lab_pin.sym} 420 820 0 0 {name=l46 lab=Y0}
C {lab_pin.sym} 420 850 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 880 0 0 {name=l48 lab=VSS}
T {half the PMOS width} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MP1A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l49 lab=A0}
C {lab_pin.sym} 1220 470 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 500 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 530 0 0 {name=l52 lab=N1}
T {NAND3 pull-up at unit width, one on at a time} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP1B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l53 lab=A1B}
C {lab_pin.sym} 1620 470 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1620 500 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 530 0 0 {name=l56 lab=N1}
T {same as the first pull-up} 1640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MP1E l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 2020 470 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2020 500 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2020 530 0 0 {name=l60 lab=N1}
T {same as the first pull-up} 2040 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN1E l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 1220 670 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 1220 700 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 730 0 0 {name=l64 lab=S1A}
T {enable on top: last to arrive, nearest the output} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=MN1A l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 850 0 0 {name=l65 lab=A0}
C {lab_pin.sym} 1220 820 0 0 {name=l66 lab=S1A}
C {lab_pin.sym} 1220 850 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 880 0 0 {name=l68 lab=S1B}
T {stack of three at 1.5 times unit width} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN1B l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l69 lab=A1B}
C {lab_pin.sym} 1220 970 0 0 {name=l70 lab=S1B}
C {lab_pin.sym} 1220 1000 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 1030 0 0 {name=l72 lab=VSS}
T {same as the device above} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MPY1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l73 lab=N1}
C {lab_pin.sym} 1620 670 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1620 700 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 730 0 0 {name=l76 lab=Y1}
T {drives four NAND2 inputs and the row wire, about 12 fF} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 850 0 0 {name=MNY1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l77 lab=N1}
C {lab_pin.sym} 1620 820 0 0 {name=l78 lab=Y1}
C {lab_pin.sym} 1620 850 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 880 0 0 {name=l80 lab=VSS}
T {half the PMOS width} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MP2A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l81 lab=A0B}
C {lab_pin.sym} 2420 470 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2420 500 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2420 530 0 0 {name=l84 lab=N2}
T {NAND3 pull-up at unit width, one on at a time} 2440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MP2B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 500 0 0 {name=l85 lab=A1}
C {lab_pin.sym} 2820 470 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 2820 500 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2820 530 0 0 {name=l88 lab=N2}
T {same as the first pull-up} 2840 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MP2E l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 500 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 3220 470 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 3220 500 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 3220 530 0 0 {name=l92 lab=N2}
T {same as the first pull-up} 3240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MN2E l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 2420 670 0 0 {name=l94 lab=N2}
C {lab_pin.sym} 2420 700 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 730 0 0 {name=l96 lab=S2A}
T {enable on top: last to arrive, nearest the output} 2440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 850 0 0 {name=MN2A l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 850 0 0 {name=l97 lab=A0B}
C {lab_pin.sym} 2420 820 0 0 {name=l98 lab=S2A}
C {lab_pin.sym} 2420 850 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 880 0 0 {name=l100 lab=S2B}
T {stack of three at 1.5 times unit width} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MN2B l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1000 0 0 {name=l101 lab=A1}
C {lab_pin.sym} 2420 970 0 0 {name=l102 lab=S2B}
C {lab_pin.sym} 2420 1000 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 1030 0 0 {name=l104 lab=VSS}
T {same as the device above} 2440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MPY2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 700 0 0 {name=l105 lab=N2}
C {lab_pin.sym} 2820 670 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2820 700 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2820 730 0 0 {name=l108 lab=Y2}
T {drives four NAND2 inputs and the row wire, about 12 fF} 2840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 850 0 0 {name=MNY2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 850 0 0 {name=l109 lab=N2}
C {lab_pin.sym} 2820 820 0 0 {name=l110 lab=Y2}
C {lab_pin.sym} 2820 850 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 880 0 0 {name=l112 lab=VSS}
T {half the PMOS width} 2840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MP3A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 500 0 0 {name=l113 lab=A0}
C {lab_pin.sym} 3620 470 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 3620 500 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 3620 530 0 0 {name=l116 lab=N3}
T {NAND3 pull-up at unit width, one on at a time} 3640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 500 0 0 {name=MP3B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 500 0 0 {name=l117 lab=A1}
C {lab_pin.sym} 4020 470 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 4020 500 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 4020 530 0 0 {name=l120 lab=N3}
T {same as the first pull-up} 4040 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 500 0 0 {name=MP3E l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 500 0 0 {name=l121 lab=EN}
C {lab_pin.sym} 4420 470 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 4420 500 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 4420 530 0 0 {name=l124 lab=N3}
T {same as the first pull-up} 4440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=MN3E l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 700 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 3620 670 0 0 {name=l126 lab=N3}
C {lab_pin.sym} 3620 700 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3620 730 0 0 {name=l128 lab=S3A}
T {enable on top: last to arrive, nearest the output} 3640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 850 0 0 {name=MN3A l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 850 0 0 {name=l129 lab=A0}
C {lab_pin.sym} 3620 820 0 0 {name=l130 lab=S3A}
C {lab_pin.sym} 3620 850 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3620 880 0 0 {name=l132 lab=S3B}
T {stack of three at 1.5 times unit width} 3640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MN3B l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1000 0 0 {name=l133 lab=A1}
C {lab_pin.sym} 3620 970 0 0 {name=l134 lab=S3B}
C {lab_pin.sym} 3620 1000 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3620 1030 0 0 {name=l136 lab=VSS}
T {same as the device above} 3640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=MPY3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=l137 lab=N3}
C {lab_pin.sym} 4020 670 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 4020 700 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 4020 730 0 0 {name=l140 lab=Y3}
T {drives four NAND2 inputs and the row wire, about 12 fF} 4040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 850 0 0 {name=MNY3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 850 0 0 {name=l141 lab=N3}
C {lab_pin.sym} 4020 820 0 0 {name=l142 lab=Y3}
C {lab_pin.sym} 4020 850 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 4020 880 0 0 {name=l144 lab=VSS}
T {half the PMOS width} 4040 840 0 0 0.2 0.2 {}
