v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {junction areas of every MOS come from w and ng (as=0, pre-layout)} -600 -400 0 0 0.3 0.3 {}
T {MN2 to MN5 and MNB sit in isolated PWells with bulk on source, MN5 and MNB share one} -600 -370 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -560 -260 0 0 {name=p2 lab=T3}
C {ipin.sym} -560 -220 0 0 {name=p3 lab=T2}
C {iopin.sym} -560 -180 0 0 {name=p4 lab=FB}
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
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=T3}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=N4}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=N4}
T {bypass of MN5. Below VDD the diode starves while T3 stays above VDD/3,} 360 -130 0 0 0.2 0.2 {}
T {so this device carries the last 0.5 V against the divider current from FB.} 360 -110 0 0 0.2 0.2 {}
T {its gate is never more than (VOUT - VDD)/3 below VOUT} 360 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=N4}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=T3}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=N3}
T {follower, one quarter of VOUT} 60 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=N3}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=T2}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=N2}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=N2}
T {follower, one quarter of VOUT} 60 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=N2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=N1}
T {follower, gate at VDD during discharge} 60 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=SOFT}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {long and narrow, limits the stack to tens of uA} 60 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=DISB}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=FB}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VDD}
T {holds FB at VDD against the divider, 0.5 um long to keep the off leakage out of FB} 660 190 0 0 0.2 0.2 {}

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
