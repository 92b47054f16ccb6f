v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IDLE}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VRAIL}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=SENSE}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {sg13_lv devices take their junction areas from w and ng (as=0, pre-layout)} -420 -700 0 0 0.2 0.2 {}
T {IDLE is not used, the loop holds VRAIL at VREF through idle on the trickle tail} -420 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {two units of the 2u/2u bias mirror: 4 uA tail in regulation} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MR l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=NTR}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {always-on trickle of about 0.3 uA at tt keeps the loop alive while NBIAS is off in idle} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=NTR}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=NTR}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=NTR}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {trickle into the tail} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=MIR}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=SENSE}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {short pair with a high vgs keeps TAIL low, so it has 0.2 V of vds at 1.08 V with VREF at 1.0 V, and 4u keeps it near weak inversion at the 30 uA tail of full load} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=VREF}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MA l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=MIR}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=MIR}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD}
T {20u/1u loads in weak inversion leave headroom at 1.08 V, and l=1u keeps the copies within 5 mV of offset} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MD l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l29 lab=X}
C {lab_pin.sym} 20 370 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l31 lab=X}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 420 370 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l35 lab=X}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=VDD}
T {copy of I(M2)} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 820 430 0 1 {name=l38 lab=Y2}
C {lab_pin.sym} 780 400 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 820 400 0 1 {name=l40 lab=VSS}
T {cascoded diode, so M9 copies whatever the voltage on G and Y sits near X, where M5 matches MD} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8B l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 lab=Y2}
C {lab_pin.sym} 1220 430 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l43 lab=Y2}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M9 l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l45 lab=G}
C {lab_pin.sym} 1620 430 0 1 {name=l46 lab=G2}
C {lab_pin.sym} 1580 400 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1620 400 0 1 {name=l48 lab=VSS}
T {pulls G down with twice I(M2)} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M9B l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l49 lab=G2}
C {lab_pin.sym} 2020 430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l51 lab=Y2}
C {lab_pin.sym} 2020 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M10 l=1u w=20u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l53 lab=G}
C {lab_pin.sym} 2420 370 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l55 lab=MIR}
C {lab_pin.sym} 2420 400 0 1 {name=l56 lab=VDD}
T {pushes G up with twice I(M1), so the pass device is cut off whenever VRAIL is above VREF} 2460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l57 lab=G}
C {lab_pin.sym} 20 770 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l59 lab=G}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=VDD}
T {diode at G takes 2(I2 - I1) and the pass device is 20 times its size, a smaller diode costs phase margin at light load} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP l=0.13u w=200u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l61 lab=VRAIL}
C {lab_pin.sym} 420 770 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l63 lab=G}
C {lab_pin.sym} 420 800 0 1 {name=l64 lab=VDD}
T {200u pass device gives about 300 uA with 80 mV across it at 1.08 V and -20 C, with G near 0.5 V} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MS l=0.13u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l65 lab=NAD}
C {lab_pin.sym} 820 770 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l67 lab=G}
C {lab_pin.sym} 820 800 0 1 {name=l68 lab=VDD}
T {two copies of M6 feed the tail, which grows with the load, so the drive is not capped by the 4 uA bias} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MSD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l69 lab=NAD}
C {lab_pin.sym} 1220 830 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l71 lab=NAD}
C {lab_pin.sym} 1220 800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 1620 830 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1580 800 0 0 {name=l75 lab=NAD}
C {lab_pin.sym} 1620 800 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MBL l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l77 lab=VRAIL}
C {lab_pin.sym} 2020 830 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1980 800 0 0 {name=l79 lab=NBIAS}
C {lab_pin.sym} 2020 800 0 1 {name=l80 lab=VSS}
T {two 2 uA units of minimum load keep the pole at G above the unity-gain frequency at light load, off in idle} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MC l=10u w=100u ng=10 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l81 lab=VRAIL}
C {lab_pin.sym} 2420 770 0 1 {name=l82 lab=VRAIL}
C {lab_pin.sym} 2380 800 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l84 lab=VRAIL}
T {pmos reservoir of 16000 um2 (about 195 pF) carries each 13 pC main edge, with less gate leakage than an nmos} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l85 lab=X}
C {lab_pin.sym} 0 1330 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l87 lab=MIR}
C {lab_pin.sym} 400 1330 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l89 lab=G}
C {lab_pin.sym} 800 1330 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CW4 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l91 lab=VRAIL}
C {lab_pin.sym} 1200 1330 0 0 {name=l92 lab=VSS}
T {wire loads: G runs along the 100-finger pass device, VRAIL along the reservoir} 0 1400 0 0 0.2 0.2 {}
