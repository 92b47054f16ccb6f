v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {junction areas of every MOS come from w and ng (as=0, pre-layout)} -600 -600 0 0 0.3 0.3 {}
T {two resistive-load stages, then a StrongARM latch and a NOR set-reset latch} -600 -570 0 0 0.2 0.2 {}
T {the input sits at 1.0 V on a 1.08 V supply, so each stage drops only about 0.15 V in its load} -600 -550 0 0 0.2 0.2 {}
C {ipin.sym} -560 -480 0 0 {name=p1 lab=VREF}
C {ipin.sym} -560 -440 0 0 {name=p2 lab=FB}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -560 -360 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=IDLE}
C {iopin.sym} -560 -280 0 0 {name=p6 lab=VDD}
C {opin.sym} -560 -240 0 0 {name=p7 lab=FIRE}
C {iopin.sym} -560 -200 0 0 {name=p8 lab=VSS}

T {first stage} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -420 0 0 {name=R1A w=0.8e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -450 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -390 0 0 {name=l2 lab=O1A}
C {sg13g2_pr/rhigh.sym} 200 -420 0 0 {name=R1B w=0.8e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -450 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -390 0 0 {name=l4 lab=O1B}
T {75 kOhm, 0.15 V at 2 uA, gain about 4} 240 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1A l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=O1A}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=CS1}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -300 0 0 {name=M1B l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l9 lab=O1B}
C {lab_pin.sym} 160 -300 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 200 -270 0 1 {name=l11 lab=CS1}
C {lab_pin.sym} 200 -300 0 1 {name=l12 lab=VSS}
T {16 um2 each for the offset budget. 2 um long lowers the threshold and keeps the pair in saturation at 1.0 V} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MT1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l13 lab=CS1}
C {lab_pin.sym} 80 -200 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 120 -170 0 1 {name=l15 lab=ES1}
C {lab_pin.sym} 120 -200 0 1 {name=l16 lab=VSS}
T {two units of the 2u/2u bias device, 4 uA} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l17 lab=ES1}
C {lab_pin.sym} 80 -100 0 0 {name=l18 lab=RUN}
C {lab_pin.sym} 120 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l20 lab=VSS}
T {off while IDLE} 140 -110 0 0 0.2 0.2 {}

T {second stage} 600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 -420 0 0 {name=R2A w=0.8e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -450 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -390 0 0 {name=l22 lab=O2A}
C {sg13g2_pr/rhigh.sym} 800 -420 0 0 {name=R2B w=0.8e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -450 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 800 -390 0 0 {name=l24 lab=O2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M2A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=O2A}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=O1A}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=CS2}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=M2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l29 lab=O2B}
C {lab_pin.sym} 760 -300 0 0 {name=l30 lab=O1B}
C {lab_pin.sym} 800 -270 0 1 {name=l31 lab=CS2}
C {lab_pin.sym} 800 -300 0 1 {name=l32 lab=VSS}
T {input near VDD - 0.15 V, same headroom as the first stage} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MT2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l33 lab=CS2}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 720 -170 0 1 {name=l35 lab=ES2}
C {lab_pin.sym} 720 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l37 lab=ES2}
C {lab_pin.sym} 680 -100 0 0 {name=l38 lab=RUN}
C {lab_pin.sym} 720 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l40 lab=VSS}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=XRUN VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l41 lab=IDLE}
C {lab_pin.sym} 440 0 0 1 {name=l42 lab=RUN}

T {regenerative latch, reset while STROBE is low} 1200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 -440 0 0 {name=l44 lab=STROBE}
C {lab_pin.sym} 1220 -410 0 1 {name=l45 lab=LA}
C {lab_pin.sym} 1220 -440 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -440 0 0 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1540 -440 0 0 {name=l48 lab=STROBE}
C {lab_pin.sym} 1580 -410 0 1 {name=l49 lab=LB}
C {lab_pin.sym} 1580 -440 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -440 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -470 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1300 -440 0 0 {name=l52 lab=LB}
C {lab_pin.sym} 1340 -410 0 1 {name=l53 lab=LA}
C {lab_pin.sym} 1340 -440 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -440 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -470 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -440 0 0 {name=l56 lab=LA}
C {lab_pin.sym} 1460 -410 0 1 {name=l57 lab=LB}
C {lab_pin.sym} 1460 -440 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -340 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -370 0 1 {name=l59 lab=LA}
C {lab_pin.sym} 1300 -340 0 0 {name=l60 lab=LB}
C {lab_pin.sym} 1340 -310 0 1 {name=l61 lab=XA}
C {lab_pin.sym} 1340 -340 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -340 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -370 0 1 {name=l63 lab=LB}
C {lab_pin.sym} 1420 -340 0 0 {name=l64 lab=LA}
C {lab_pin.sym} 1460 -310 0 1 {name=l65 lab=XB}
C {lab_pin.sym} 1460 -340 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MRXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l68 lab=STROBE}
C {lab_pin.sym} 1220 -270 0 1 {name=l69 lab=XA}
C {lab_pin.sym} 1220 -300 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MRXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1540 -300 0 0 {name=l72 lab=STROBE}
C {lab_pin.sym} 1580 -270 0 1 {name=l73 lab=XB}
C {lab_pin.sym} 1580 -300 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -240 0 0 {name=MLA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -270 0 1 {name=l75 lab=XA}
C {lab_pin.sym} 1300 -240 0 0 {name=l76 lab=O2B}
C {lab_pin.sym} 1340 -210 0 1 {name=l77 lab=TAIL}
C {lab_pin.sym} 1340 -240 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -240 0 0 {name=MLB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l79 lab=XB}
C {lab_pin.sym} 1420 -240 0 0 {name=l80 lab=O2A}
C {lab_pin.sym} 1460 -210 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 1460 -240 0 1 {name=l82 lab=VSS}
T {crossed: a high O2B pulls LA low, so FIRE rises when FB is below VREF} 1500 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -140 0 0 {name=MLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -170 0 1 {name=l83 lab=TAIL}
C {lab_pin.sym} 1360 -140 0 0 {name=l84 lab=STROBE}
C {lab_pin.sym} 1400 -110 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1400 -140 0 1 {name=l86 lab=VSS}

T {output latch, holds the decision through reset and idle} 1800 -520 0 0 0.2 0.2 {}
T {inverters give LA and LB equal loads whatever the latch state. NAND inputs loaded} 1800 -500 0 0 0.2 0.2 {}
T {them by the state and added a hysteresis of several mV at fast} 1800 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1840 -420 0 0 {name=XBA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1800 -420 0 0 {name=l87 lab=LA}
C {lab_pin.sym} 1880 -420 0 1 {name=l88 lab=SETA}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1840 -300 0 0 {name=XBB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1800 -300 0 0 {name=l89 lab=LB}
C {lab_pin.sym} 1880 -300 0 1 {name=l90 lab=SETB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2040 -420 0 0 {name=XSA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1980 -440 0 0 {name=l91 lab=SETB}
C {lab_pin.sym} 1980 -400 0 0 {name=l92 lab=FIREB}
C {lab_pin.sym} 2100 -420 0 1 {name=l93 lab=FIRE}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2040 -300 0 0 {name=XSB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1980 -320 0 0 {name=l94 lab=SETA}
C {lab_pin.sym} 1980 -280 0 0 {name=l95 lab=FIRE}
C {lab_pin.sym} 2100 -300 0 1 {name=l96 lab=FIREB}

T {wire loads} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 20 160 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l93 lab=VREF}
C {lab_pin.sym} 20 190 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 160 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 130 0 0 {name=l95 lab=O1A}
C {lab_pin.sym} 100 190 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 180 160 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l97 lab=O1B}
C {lab_pin.sym} 180 190 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 160 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l99 lab=O2A}
C {lab_pin.sym} 260 190 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 340 160 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l101 lab=O2B}
C {lab_pin.sym} 340 190 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 160 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l103 lab=CS1}
C {lab_pin.sym} 420 190 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 160 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l105 lab=CS2}
C {lab_pin.sym} 500 190 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 580 160 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l107 lab=LA}
C {lab_pin.sym} 580 190 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 160 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 130 0 0 {name=l109 lab=LB}
C {lab_pin.sym} 660 190 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 160 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l111 lab=STROBE}
C {lab_pin.sym} 740 190 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 820 160 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l113 lab=NBIAS}
C {lab_pin.sym} 820 190 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 160 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l115 lab=RUN}
C {lab_pin.sym} 900 190 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 160 0 0 {name=CW13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1100 130 0 0 {name=w13a lab=XA}
C {lab_pin.sym} 1100 190 0 0 {name=w13b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 160 0 0 {name=CW14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1300 130 0 0 {name=w14a lab=XB}
C {lab_pin.sym} 1300 190 0 0 {name=w14b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 160 0 0 {name=CW15 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1500 130 0 0 {name=w15a lab=TAIL}
C {lab_pin.sym} 1500 190 0 0 {name=w15b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 160 0 0 {name=CW16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=w16a lab=ES1}
C {lab_pin.sym} 1700 190 0 0 {name=w16b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 160 0 0 {name=CW17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1900 130 0 0 {name=w17a lab=ES2}
C {lab_pin.sym} 1900 190 0 0 {name=w17b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 160 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=w18a lab=SETA}
C {lab_pin.sym} 2100 190 0 0 {name=w18b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 160 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2300 130 0 0 {name=w19a lab=SETB}
C {lab_pin.sym} 2300 190 0 0 {name=w19b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 160 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 130 0 0 {name=w20a lab=FIREB}
C {lab_pin.sym} 2500 190 0 0 {name=w20b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 160 0 0 {name=CW21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 130 0 0 {name=w21a lab=FIRE}
C {lab_pin.sym} 2700 190 0 0 {name=w21b lab=VSS}
