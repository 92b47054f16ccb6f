v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {junction areas of every MOS come from w and ng (as=0, pre-layout)} -600 -700 0 0 0.3 0.3 {}
T {16 x 58 um rhigh units per section, 7.0 MOhm at tt, 0.91 uA at 4.16 V, bcs, 85 C} 120 -700 0 0 0.2 0.2 {}
T {every unit is its own instance so each draws its own mismatch} 120 -680 0 0 0.2 0.2 {}
T {caps grow upward by the tap loads below them (rhigh body, gates, plates, wire)} 420 -700 0 0 0.2 0.2 {}
T {C(k+1) = C(k) + k Ctap(k), so the ladder divides by exactly 4 at high frequency} 420 -680 0 0 0.2 0.2 {}
T {bottom plate (Metal5) on the lower tap, top plate on the upper} 420 -660 0 0 0.2 0.2 {}
C {iopin.sym} -560 -600 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -560 -560 0 0 {name=p2 lab=T3}
C {iopin.sym} -560 -520 0 0 {name=p3 lab=T2}
C {iopin.sym} -560 -480 0 0 {name=p4 lab=FB}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/rhigh.sym} 200 -500 0 0 {name=R4[15:0] w=0.8e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=VOUT,S4[14:0]}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=S4[14:0],T3}
C {sg13g2_pr/rhigh.sym} 200 -350 0 0 {name=R3[15:0] w=0.8e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -380 0 0 {name=l3 lab=T3,S3[14:0]}
C {lab_pin.sym} 200 -320 0 0 {name=l4 lab=S3[14:0],T2}
C {sg13g2_pr/rhigh.sym} 200 -200 0 0 {name=R2[15:0] w=0.8e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=T2,S2[14:0]}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=S2[14:0],FB}
C {sg13g2_pr/rhigh.sym} 200 -50 0 0 {name=R1[15:0] w=0.8e-6 l=58e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -80 0 0 {name=l7 lab=FB,S1[14:0]}
C {lab_pin.sym} 200 -20 0 0 {name=l8 lab=S1[14:0],VSS}

C {sg13g2_pr/cap_cmim.sym} 480 -500 0 0 {name=C4 model=cap_cmim w=35.78e-6 l=35.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -530 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 480 -470 0 0 {name=l10 lab=T3}
T {1.92 pF = C3 + 3 x 151 fF on T3} 500 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -350 0 0 {name=C3 model=cap_cmim w=31.30e-6 l=31.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -380 0 0 {name=l11 lab=T3}
C {lab_pin.sym} 480 -320 0 0 {name=l12 lab=T2}
T {1.47 pF = C2 + 2 x 143 fF on T2} 500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -200 0 0 {name=C2 model=cap_cmim w=28.17e-6 l=28.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l13 lab=T2}
C {lab_pin.sym} 480 -170 0 0 {name=l14 lab=FB}
T {1.19 pF = C1 + 187 fF on FB (comparator input, stack gate selector)} 500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -50 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -80 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 480 -20 0 0 {name=l16 lab=VSS}
T {1.00 pF, about 5 x the FB tap load, bottom plate on VSS} 500 -60 0 0 0.2 0.2 {}

T {plate parasitics, bottom 0.75 % of C, top 2 fF} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 -500 0 0 {name=CB4 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=l17 lab=T3}
C {lab_pin.sym} 780 -470 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -500 0 0 {name=CT4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -530 0 0 {name=l19 lab=VOUT}
C {lab_pin.sym} 860 -470 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -350 0 0 {name=CB3 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 780 -320 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -350 0 0 {name=CT3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -380 0 0 {name=l23 lab=T3}
C {lab_pin.sym} 860 -320 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -200 0 0 {name=CB2 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l25 lab=FB}
C {lab_pin.sym} 780 -170 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -200 0 0 {name=CT2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l27 lab=T2}
C {lab_pin.sym} 860 -170 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -50 0 0 {name=CT1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -80 0 0 {name=l31 lab=FB}
C {lab_pin.sym} 860 -20 0 0 {name=l32 lab=VSS}

T {tap wires} 960 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 -350 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l33 lab=T3}
C {lab_pin.sym} 980 -320 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 -350 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1060 -380 0 0 {name=l35 lab=T2}
C {lab_pin.sym} 1060 -320 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 -350 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1140 -380 0 0 {name=l37 lab=FB}
C {lab_pin.sym} 1140 -320 0 0 {name=l38 lab=VSS}
