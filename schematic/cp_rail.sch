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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 630 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
T {two units of the 2u/2u bias mirror: 4 uA tail} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l5 lab=MIR}
C {lab_pin.sym} -280 330 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} -320 300 0 0 {name=l7 lab=SENSE}
C {lab_pin.sym} -280 300 0 1 {name=l8 lab=VSS}
T {2u/0.2u: short input pair keeps TAIL near 0.5 V, so X stays in saturation at 1.08 V with VREF at 1.0 V} -240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l9 lab=X}
C {lab_pin.sym} 320 330 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 320 300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MA l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l13 lab=MIR}
C {lab_pin.sym} -280 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l15 lab=MIR}
C {lab_pin.sym} -280 0 0 1 {name=l16 lab=VDD}
T {10u/0.5u: wide loads keep their source-gate voltage low (headroom at 1.08 V); L=0.5u cuts leakage at 85 C} -240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=MIR}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MD l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 720 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l23 lab=X}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VDD}
T {X only carries I(M2) - I(M1), so the pass device is off when VRAIL is at or above VREF} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 1120 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l27 lab=X}
C {lab_pin.sym} 1120 0 0 1 {name=l28 lab=VDD}
T {1:1 copy of MD} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1120 330 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 1120 300 0 1 {name=l32 lab=VSS}
T {1u/0.5u NMOS mirror turns the error current around to pull G down} 1160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l33 lab=G}
C {lab_pin.sym} 1520 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l37 lab=G}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l39 lab=G}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VDD}
T {2u diode at G: pass device is 50 times this} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MP l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l41 lab=VRAIL}
C {lab_pin.sym} 1920 -30 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1920 0 0 1 {name=l44 lab=VDD}
T {100u/0.13u in 50 fingers: delivers the full driver current with 80 mV across it at 1.08 V} 1960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MBL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l45 lab=VRAIL}
C {lab_pin.sym} 1920 630 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1880 600 0 0 {name=l47 lab=NBIAS}
C {lab_pin.sym} 1920 600 0 1 {name=l48 lab=VSS}
T {one 2 uA unit: minimum load that keeps the mirror chain biased at light load} 1960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MC l=10u w=100u ng=10 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l49 lab=VRAIL}
C {lab_pin.sym} 2320 270 0 1 {name=l50 lab=VRAIL}
C {lab_pin.sym} 2280 300 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2320 300 0 1 {name=l52 lab=VRAIL}
T {PMOS reservoir, 10000 um2 (about 120 pF): supplies the driver edges; lower gate leakage than an NMOS of the same area} 2360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l53 lab=IDLEB}
C {lab_pin.sym} 2720 -30 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l55 lab=IDLE}
C {lab_pin.sym} 2720 0 0 1 {name=l56 lab=VDD}
T {IDLE inverter} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l57 lab=IDLEB}
C {lab_pin.sym} 2720 330 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2680 300 0 0 {name=l59 lab=IDLE}
C {lab_pin.sym} 2720 300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l61 lab=G}
C {lab_pin.sym} 3120 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 3080 0 0 0 {name=l63 lab=IDLEB}
C {lab_pin.sym} 3120 0 0 1 {name=l64 lab=VDD}
T {holds G at VDD while IDLE is high} 3160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 300 0 0 {name=MDIS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l65 lab=VRAIL}
C {lab_pin.sym} 3120 330 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3080 300 0 0 {name=l67 lab=IDLE}
C {lab_pin.sym} 3120 300 0 1 {name=l68 lab=VSS}
T {discharges VRAIL while IDLE is high} 3160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l69 lab=X}
C {lab_pin.sym} 0 1030 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l71 lab=G}
C {lab_pin.sym} 400 1030 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l73 lab=VRAIL}
C {lab_pin.sym} 800 1030 0 0 {name=l74 lab=VSS}
