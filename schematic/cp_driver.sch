v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VRAIL}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
T {sg13_lv devices take their junction areas from w and ng (as=0, pre-layout)} -220 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VRAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRAIL}
T {first stage small: it is the load on the phase generator output} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input high reaches VDD (above VRAIL), which only turns the PMOS harder off, so no static current} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=VRAIL}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VRAIL}
T {n2 drives the four gate drivers below} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 420 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPU l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 20 570 0 1 {name=l18 lab=VRAIL}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VRAIL}
T {turns the output PMOS off within about 0.3 ns, before the NMOS ramp starts} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MND l=3u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 20 830 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {ramp current into CMP, 3u long because at VRAIL a long NMOS moves least between slow and fast} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 420 570 0 1 {name=l26 lab=pfast}
C {lab_pin.sym} 380 600 0 0 {name=l27 lab=psense}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VRAIL}
T {fast start: pulls PGATE to the output PMOS threshold, then PSENSE rises and stops it} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l29 lab=pfast}
C {lab_pin.sym} 420 830 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 420 800 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l33 lab=psense}
C {lab_pin.sym} 820 570 0 1 {name=l34 lab=VRAIL}
C {lab_pin.sym} 780 600 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 820 600 0 1 {name=l36 lab=VRAIL}
T {replica of the output PMOS threshold} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l37 lab=psense}
C {lab_pin.sym} 820 830 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 820 800 0 1 {name=l40 lab=VSS}
T {clears PSENSE while IN is low} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CSP model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l41 lab=psense}
C {lab_pin.sym} 1200 730 0 0 {name=l42 lab=VSS}
T {6 fF: keeps the coupling of MPF and MNF2 on the floating sense nodes to about 0.25 V beyond the rails} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNU l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l43 lab=ngate}
C {lab_pin.sym} 20 1230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 20 1200 0 1 {name=l46 lab=VSS}
T {turns the output NMOS off within about 0.3 ns, before the PMOS ramp starts} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD l=1u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=ngate}
C {lab_pin.sym} 20 970 0 1 {name=l48 lab=VRAIL}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 20 1000 0 1 {name=l50 lab=VRAIL}
T {ramp current into CMN for the fall, which spreads more with corner than that of MND} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l51 lab=ngate}
C {lab_pin.sym} 420 1230 0 1 {name=l52 lab=nfast}
C {lab_pin.sym} 380 1200 0 0 {name=l53 lab=nsense}
C {lab_pin.sym} 420 1200 0 1 {name=l54 lab=VSS}
T {fast start: pulls NGATE to the output NMOS threshold, then NSENSE falls and stops it} 460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l55 lab=nfast}
C {lab_pin.sym} 420 970 0 1 {name=l56 lab=VRAIL}
C {lab_pin.sym} 380 1000 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 420 1000 0 1 {name=l58 lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l59 lab=nsense}
C {lab_pin.sym} 820 1230 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 820 1200 0 1 {name=l62 lab=VSS}
T {replica of the output NMOS threshold} 860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l63 lab=nsense}
C {lab_pin.sym} 820 970 0 1 {name=l64 lab=VRAIL}
C {lab_pin.sym} 780 1000 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 820 1000 0 1 {name=l66 lab=VRAIL}
T {sets NSENSE while IN is high} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1100 0 0 {name=CSN model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l67 lab=nsense}
C {lab_pin.sym} 1200 1130 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPO l=0.13u w=252u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 1620 -30 0 1 {name=l70 lab=VRAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l71 lab=pgate}
C {lab_pin.sym} 1620 0 0 1 {name=l72 lab=VRAIL}
T {252u: into 12.6 pF at slow its gate must sit only 0.7 V below VRAIL, and a deeper plateau would push MND into triode and slow the full-load edge} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNO l=0.13u w=126u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1620 230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l75 lab=ngate}
C {lab_pin.sym} 1620 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CMP model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=pgate}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=OUT}
T {0.25 pF Miller capacitors, several times the gate-drain capacitance of the output devices, each drawing about 0.5 pC a period from VRAIL} 1640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CMN model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l79 lab=ngate}
C {lab_pin.sym} 1600 930 0 0 {name=l80 lab=OUT}
T {bottom plates on OUT, the strongly driven side} 1640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l81 lab=pgate}
C {lab_pin.sym} 2200 630 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l83 lab=ngate}
C {lab_pin.sym} 2400 630 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 600 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 2600 630 0 0 {name=l86 lab=VSS}
T {gate nets, output wire inside the cell and the capacitor plates} 2640 580 0 0 0.2 0.2 {}
T {each edge ramps at the current of MND or MPD over the Miller capacitor, so it does not follow the load (about 0.3 pF in the drawn core, 12.6 pF lumped)} -220 1500 0 0 0.2 0.2 {}
T {the off-going gate is switched hard and the on-going gate ramps, so the output stage carries little crowbar current} -220 1530 0 0 0.2 0.2 {}
