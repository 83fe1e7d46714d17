v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
flebit_sense_amp.sch  StrongARM sense amplifier with SR latch
==============================================================================} -400 -560 0 0 0.4 0.4 {}
T {--------------------
Ports
--------------------} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=SAE}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=RST_N}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=Q}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
T {----------------------------------------
StrongARM latch
----------------------------------------} -40 -440 0 0 0.3 0.3 {}
T {----------------------------------------
SR latch, reset to Q = 0
----------------------------------------} 2200 -440 0 0 0.3 0.3 {}
T {----------------------------------------
Q buffer
----------------------------------------} 5000 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MTAIL l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 550 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 610 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 580 0 0 {name=l4 lab=VSS}
T {tail: narrow, a slower fall lets the pair build its split before the NMOS latch conducts; 0.4 um gave 11.3 mV sigma at tt} 60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MINL l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l5 lab=BL}
C {lab_pin.sym} 20 290 0 0 {name=l6 lab=drain_bl}
C {lab_pin.sym} 20 350 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l8 lab=VSS}
T {input: 0.52 um2 for the offset, minimum length because a longer pair of the same area referred more latch offset, four fingers for less junction charge} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=MINR l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 320 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 580 290 0 0 {name=l10 lab=drain_blb}
C {lab_pin.sym} 580 350 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 580 320 0 0 {name=l12 lab=VSS}
T {input: matched to MINL} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MLATNL l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l13 lab=clear_n}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=set_n}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=drain_bl}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=VSS}
T {NMOS latch: 0.36 um2, its offset reaches the input almost unscaled} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MLATNR l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l17 lab=set_n}
C {lab_pin.sym} 580 30 0 0 {name=l18 lab=clear_n}
C {lab_pin.sym} 580 90 0 0 {name=l19 lab=drain_blb}
C {lab_pin.sym} 580 60 0 0 {name=l20 lab=VSS}
T {NMOS latch: matched to MLATNL} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MLATPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l21 lab=clear_n}
C {lab_pin.sym} 20 -230 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=set_n}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=VDD}
T {PMOS latch: minimum length for fast regeneration at 1.08 V, -40 C} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MLATPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -200 0 0 {name=l25 lab=set_n}
C {lab_pin.sym} 580 -230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 580 -170 0 0 {name=l27 lab=clear_n}
C {lab_pin.sym} 580 -200 0 0 {name=l28 lab=VDD}
T {PMOS latch: matched to MLATPL} 620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=MRSTSL l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -200 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 1140 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1140 -170 0 0 {name=l31 lab=set_n}
C {lab_pin.sym} 1140 -200 0 0 {name=l32 lab=VDD}
T {reset: weak, so precharge holds the bitlines while the input pair's channel charge leaves. At ff, 1.32 V, -40 C 0.3/0.13 lifted them 106 mV above VDD and 0.15/0.26 lifts them 47 mV, for the same gate area on SAE and 0.4 mV more offset sigma at fs} 1180 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MRSTSR l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -200 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} 1700 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1700 -170 0 0 {name=l35 lab=clear_n}
C {lab_pin.sym} 1700 -200 0 0 {name=l36 lab=VDD}
T {reset: matched to MRSTSL} 1740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=MRSTDL l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 60 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 1140 30 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1140 90 0 0 {name=l39 lab=drain_bl}
C {lab_pin.sym} 1140 60 0 0 {name=l40 lab=VDD}
T {reset: clears drain_bl so no decision is remembered, weak as MRSTSL} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 60 0 0 {name=MRSTDR l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 60 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 1700 30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1700 90 0 0 {name=l43 lab=drain_blb}
C {lab_pin.sym} 1700 60 0 0 {name=l44 lab=VDD}
T {reset: matched to MRSTDL} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -200 0 0 {name=MSETP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -200 0 0 {name=l45 lab=set_n}
C {lab_pin.sym} 2260 -230 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2260 -170 0 0 {name=l47 lab=state}
C {lab_pin.sym} 2260 -200 0 0 {name=l48 lab=VDD}
T {set PMOS: the rise of state is the slowest step to Q at ss} 2300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MSETP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 0 {name=l49 lab=state_n}
C {lab_pin.sym} 2820 -230 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 2820 -170 0 0 {name=l51 lab=state}
C {lab_pin.sym} 2820 -200 0 0 {name=l52 lab=VDD}
T {hold PMOS: minimum width, it only holds state} 2860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 320 0 0 {name=MSETN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 320 0 0 {name=l53 lab=set_n}
C {lab_pin.sym} 2260 290 0 0 {name=l54 lab=set_mid}
C {lab_pin.sym} 2260 350 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2260 320 0 0 {name=l56 lab=VSS}
T {set_n at the foot, so its gate load is the same in either state. Its width must equal MCLRN1, an unequal load on set_n and clear_n shifted the offset by 9 mV} 2300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=MSETN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 60 0 0 {name=l57 lab=state_n}
C {lab_pin.sym} 2260 30 0 0 {name=l58 lab=state}
C {lab_pin.sym} 2260 90 0 0 {name=l59 lab=set_mid}
C {lab_pin.sym} 2260 60 0 0 {name=l60 lab=VSS}
T {set stack: same width as the foot} 2300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -200 0 0 {name=MCLRP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -200 0 0 {name=l61 lab=clear_n}
C {lab_pin.sym} 3380 -230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 3380 -170 0 0 {name=l63 lab=state_n}
C {lab_pin.sym} 3380 -200 0 0 {name=l64 lab=VDD}
T {clear PMOS: matched to MSETP1} 3420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -200 0 0 {name=MCLRP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 -200 0 0 {name=l65 lab=state}
C {lab_pin.sym} 3940 -230 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 3940 -170 0 0 {name=l67 lab=state_n}
C {lab_pin.sym} 3940 -200 0 0 {name=l68 lab=VDD}
T {hold PMOS: minimum width, it only holds state_n} 3980 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -200 0 0 {name=MCLRP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -200 0 0 {name=l69 lab=RST_N}
C {lab_pin.sym} 4500 -230 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 4500 -170 0 0 {name=l71 lab=state_n}
C {lab_pin.sym} 4500 -200 0 0 {name=l72 lab=VDD}
T {reset PMOS: minimum width, RST_N is held long} 4540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 580 0 0 {name=MCLRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 580 0 0 {name=l73 lab=clear_n}
C {lab_pin.sym} 3380 550 0 0 {name=l74 lab=clear_mid1}
C {lab_pin.sym} 3380 610 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 3380 580 0 0 {name=l76 lab=VSS}
T {clear_n at the foot, matched to MSETN1} 3420 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 320 0 0 {name=MCLRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 320 0 0 {name=l77 lab=state}
C {lab_pin.sym} 3380 290 0 0 {name=l78 lab=clear_mid2}
C {lab_pin.sym} 3380 350 0 0 {name=l79 lab=clear_mid1}
C {lab_pin.sym} 3380 320 0 0 {name=l80 lab=VSS}
T {clear stack: same width as the foot} 3420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 60 0 0 {name=MCLRN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 60 0 0 {name=l81 lab=RST_N}
C {lab_pin.sym} 3380 30 0 0 {name=l82 lab=state_n}
C {lab_pin.sym} 3380 90 0 0 {name=l83 lab=clear_mid2}
C {lab_pin.sym} 3380 60 0 0 {name=l84 lab=VSS}
T {clear stack: same width as the foot} 3420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -200 0 0 {name=MOUTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -200 0 0 {name=l85 lab=state_n}
C {lab_pin.sym} 5060 -230 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 5060 -170 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 5060 -200 0 0 {name=l88 lab=VDD}
T {Q pull-up: twice the pull-down for even edges into 10 fF} 5100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 60 0 0 {name=MOUTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 60 0 0 {name=l89 lab=state_n}
C {lab_pin.sym} 5060 30 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 5060 90 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 5060 60 0 0 {name=l92 lab=VSS}
T {Q pull-down: drives 10 fF well within the 1 ns budget at ss, kept small because its gate is switched on every change of Q} 5100 50 0 0 0.2 0.2 {}
