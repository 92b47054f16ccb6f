v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {junction areas of every MOS come from w and ng (as=0, pre-layout)} -600 -400 0 0 0.3 0.3 {}
T {MN2 to MN5 and MNB sit in isolated PWells with bulk on source, MN5 and MNB share one} -600 -370 0 0 0.2 0.2 {}
T {each selector pair shares one NWell, tied to the gate node it drives} -600 -350 0 0 0.2 0.2 {}
T {nothing here drives FB, T2 or T3, so the taps hold their ratio of VOUT through and after a discharge} -600 -330 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -560 -260 0 0 {name=p2 lab=T3}
C {ipin.sym} -560 -220 0 0 {name=p3 lab=T2}
C {ipin.sym} -560 -180 0 0 {name=p4 lab=FB}
C {ipin.sym} -560 -140 0 0 {name=p5 lab=DISCHG}
C {iopin.sym} -560 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 -60 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VOUT}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=N4}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=N4}
T {diode from VOUT, holds N4 one Vgs below VOUT while VOUT is high} 60 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=G3}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=N4}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=N4}
T {bypass of MN5. Below VDD the diode starves, and this device, with G3 at VDD or above,} 360 -130 0 0 0.2 0.2 {}
T {carries the stack current down to ground. while VOUT is high G3 = T3 sits VOUT/4 below VOUT} 360 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=N4}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=G3}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=N3}
T {follower, one quarter of VOUT, gate at the higher of T3 and G2} 60 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=N3}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=N2}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=N2}
T {follower, one quarter of VOUT, gate at the higher of T2 and G1} 60 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=N2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=N1}
T {follower, gate at G1, which is VDD through a discharge and in regulation} 60 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=SOFT}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {long and narrow, limits the stack to tens of uA} 60 290 0 0 0.2 0.2 {}

T {maximum selectors, each a pair of PMOS: one passes the tap when it is the higher input,} 1300 -400 0 0 0.2 0.2 {}
T {the other passes the node below when it is. 0.15 um wide, as they charge only a gate,} 1300 -380 0 0 0.2 0.2 {}
T {and 1 um long, which keeps the off leakage into a tap near ground below 0.1 nA (fast, 85 C)} 1300 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPT3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l60 lab=T3}
C {lab_pin.sym} 1280 -250 0 0 {name=l61 lab=G2}
C {lab_pin.sym} 1320 -220 0 1 {name=l62 lab=G3}
C {lab_pin.sym} 1320 -250 0 1 {name=l63 lab=G3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MPL3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l64 lab=G2}
C {lab_pin.sym} 1580 -250 0 0 {name=l65 lab=T3}
C {lab_pin.sym} 1620 -220 0 1 {name=l66 lab=G3}
C {lab_pin.sym} 1620 -250 0 1 {name=l67 lab=G3}
T {G3 = max(T3, G2)} 1700 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPT2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l68 lab=T2}
C {lab_pin.sym} 1280 -100 0 0 {name=l69 lab=G1}
C {lab_pin.sym} 1320 -70 0 1 {name=l70 lab=G2}
C {lab_pin.sym} 1320 -100 0 1 {name=l71 lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPL2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l72 lab=G1}
C {lab_pin.sym} 1580 -100 0 0 {name=l73 lab=T2}
C {lab_pin.sym} 1620 -70 0 1 {name=l74 lab=G2}
C {lab_pin.sym} 1620 -100 0 1 {name=l75 lab=G2}
T {G2 = max(T2, G1)} 1700 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=MPT1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l76 lab=FB}
C {lab_pin.sym} 1280 50 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1320 80 0 1 {name=l78 lab=G1}
C {lab_pin.sym} 1320 50 0 1 {name=l79 lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 50 0 0 {name=MPL1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1580 50 0 0 {name=l81 lab=FB}
C {lab_pin.sym} 1620 80 0 1 {name=l82 lab=G1}
C {lab_pin.sym} 1620 50 0 1 {name=l83 lab=G1}
T {G1 = max(FB, VDD). it rises above VDD only with VOUT above 4 VDD, beyond regulation, and there} 1700 40 0 0 0.2 0.2 {}
T {keeps MN2 within 1.45 V up to about 5.4 V at VOUT (1.08 V, fast), against 4.9 V with G1 on VDD} 1700 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l89 lab=DISB}
C {lab_pin.sym} 1320 230 0 1 {name=l90 lab=G1}
C {lab_pin.sym} 1320 200 0 1 {name=l91 lab=G1}
T {drives G1 to VDD while DISCHG is high. With FB near VDD neither selector device conducts,} 1360 180 0 0 0.2 0.2 {}
T {and a floating G1 cannot supply the channel charge of MN2 at turn-on: at slow and 1.08 V} 1360 200 0 0 0.2 0.2 {}
T {it fell to 0.6 V and put 1.45 V across MN2. minimum width, as it charges one gate,} 1360 220 0 0 0.2 0.2 {}
T {and bulk on G1, which may sit above VDD} 1360 240 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 320 0 0 {name=XINV VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 320 0 0 {name=l29 lab=DISCHG}
C {lab_pin.sym} 640 320 0 1 {name=l30 lab=DISB}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPS l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l42 lab=DISB}
C {lab_pin.sym} 920 280 0 1 {name=l43 lab=SOFT}
C {lab_pin.sym} 920 250 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l45 lab=SOFT}
C {lab_pin.sym} 880 350 0 0 {name=l46 lab=DISB}
C {lab_pin.sym} 920 380 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 350 0 1 {name=l48 lab=VSS}
T {weak pull-up and MCS ramp the MN1 gate over tens of ns. A hard edge drops N1 before the} 960 230 0 0 0.2 0.2 {}
T {upper nodes follow and puts about 1.3 V across MN2 to MN4 for a nanosecond} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=MCS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 880 480 0 0 {name=l52 lab=SOFT}
C {lab_pin.sym} 920 510 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l54 lab=VDD}
T {PMOS capacitor to VDD, fully inverted while SOFT is low, so it swamps the DISB kick through MPS} 960 470 0 0 0.2 0.2 {}

T {wire loads} 300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 480 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l31 lab=N1}
C {lab_pin.sym} 320 510 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 480 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l33 lab=N2}
C {lab_pin.sym} 400 510 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 480 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l35 lab=N3}
C {lab_pin.sym} 480 510 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 480 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 450 0 0 {name=l37 lab=N4}
C {lab_pin.sym} 560 510 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 480 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 450 0 0 {name=l39 lab=DISB}
C {lab_pin.sym} 640 510 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l49 lab=SOFT}
C {lab_pin.sym} 720 510 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l84 lab=G1}
C {lab_pin.sym} 800 510 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 480 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l86 lab=G2}
C {lab_pin.sym} 880 510 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 480 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l92 lab=G3}
C {lab_pin.sym} 960 510 0 0 {name=l93 lab=VSS}
