v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=DA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=DB}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=DC}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=DD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VOUT}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {sg13_lv devices take their junction areas from w and ng (as=0, pre-layout)} -420 -700 0 0 0.2 0.2 {}
T {each stage nmos pair sits in an isolated pwell inside its own nwell ring, both tied to the stage input; the pmos sit in a separate nwell on the stage output} -420 -670 0 0 0.2 0.2 {}
T {cap_cmim top plate (c0) on the pumped node and Metal5 bottom plate (c1) on the phase net} -420 -610 0 0 0.2 0.2 {}
T {wire loads and plate parasitics come from the extracted layout, so this sheet carries none} -420 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=B1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {8u/0.13u in 4 fingers: carries the stage current through the current-limited rise, when only the stage gain drives its gate; kept small so the pumped node stays near 35 fF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=B1}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=A1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=A1}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=S1}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=CA1}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=S1}
T {12u/0.13u in 6 fingers: empties the giving node into the stage output within the slot once cA is kicked down} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPB1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l13 lab=B1}
C {lab_pin.sym} 420 270 0 1 {name=l14 lab=S1}
C {lab_pin.sym} 380 300 0 0 {name=l15 lab=CB1}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MCA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=CA1}
C {lab_pin.sym} 20 570 0 1 {name=l18 lab=S1}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=A1}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=S1}
T {0.5u/0.13u: only returns cA to the stage output while A is low, so it loads cA lightly} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MCB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l21 lab=CB1}
C {lab_pin.sym} 420 570 0 1 {name=l22 lab=S1}
C {lab_pin.sym} 380 600 0 0 {name=l23 lab=B1}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=S1}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CA1 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=A1}
C {lab_pin.sym} 900 30 0 0 {name=l26 lab=DA}
T {41.2u x 41.2u, 2.55 pF: the rise at slow is current-limited and needs about 2.5 pF per branch} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB1 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=B1}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=DB}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CSA1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l29 lab=CA1}
C {lab_pin.sym} 900 330 0 0 {name=l30 lab=DC}
T {7u x 7u, 73.5 fF: kicks cA by 0.77 to 0.82 of the rail swing at every corner (stage bench), against the main pmos gate in inversion, the mc junction and the wire} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CSB1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=CB1}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=DD}
T {isolated pwell of both nmos, 10.8u x 6.25u inside its ring; ring on the stage input, not the output: a receiving node dips below the pwell after each main fall, and a ring on the output would collect that vertical npn current from the stage output} 1500 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNA2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l54 lab=A2}
C {lab_pin.sym} 20 1430 0 1 {name=l55 lab=S1}
C {lab_pin.sym} -20 1400 0 0 {name=l56 lab=B2}
C {lab_pin.sym} 20 1400 0 1 {name=l57 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNB2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l58 lab=B2}
C {lab_pin.sym} 420 1430 0 1 {name=l59 lab=S1}
C {lab_pin.sym} 380 1400 0 0 {name=l60 lab=A2}
C {lab_pin.sym} 420 1400 0 1 {name=l61 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPA2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l62 lab=A2}
C {lab_pin.sym} 20 1670 0 1 {name=l63 lab=S2}
C {lab_pin.sym} -20 1700 0 0 {name=l64 lab=CA2}
C {lab_pin.sym} 20 1700 0 1 {name=l65 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=MPB2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l66 lab=B2}
C {lab_pin.sym} 420 1670 0 1 {name=l67 lab=S2}
C {lab_pin.sym} 380 1700 0 0 {name=l68 lab=CB2}
C {lab_pin.sym} 420 1700 0 1 {name=l69 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MCA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l70 lab=CA2}
C {lab_pin.sym} 20 1970 0 1 {name=l71 lab=S2}
C {lab_pin.sym} -20 2000 0 0 {name=l72 lab=A2}
C {lab_pin.sym} 20 2000 0 1 {name=l73 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MCB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l74 lab=CB2}
C {lab_pin.sym} 420 1970 0 1 {name=l75 lab=S2}
C {lab_pin.sym} 380 2000 0 0 {name=l76 lab=B2}
C {lab_pin.sym} 420 2000 0 1 {name=l77 lab=S2}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CA2 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l78 lab=A2}
C {lab_pin.sym} 900 1430 0 0 {name=l79 lab=DB}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CB2 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l80 lab=B2}
C {lab_pin.sym} 1200 1430 0 0 {name=l81 lab=DA}
C {sg13g2_pr/cap_cmim.sym} 900 1700 0 0 {name=CSA2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l82 lab=CA2}
C {lab_pin.sym} 900 1730 0 0 {name=l83 lab=DD}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=CSB2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l84 lab=CB2}
C {lab_pin.sym} 1200 1730 0 0 {name=l85 lab=DC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNA3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l107 lab=A3}
C {lab_pin.sym} 20 2830 0 1 {name=l108 lab=S2}
C {lab_pin.sym} -20 2800 0 0 {name=l109 lab=B3}
C {lab_pin.sym} 20 2800 0 1 {name=l110 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MNB3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l111 lab=B3}
C {lab_pin.sym} 420 2830 0 1 {name=l112 lab=S2}
C {lab_pin.sym} 380 2800 0 0 {name=l113 lab=A3}
C {lab_pin.sym} 420 2800 0 1 {name=l114 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=MPA3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 1 {name=l115 lab=A3}
C {lab_pin.sym} 20 3070 0 1 {name=l116 lab=S3}
C {lab_pin.sym} -20 3100 0 0 {name=l117 lab=CA3}
C {lab_pin.sym} 20 3100 0 1 {name=l118 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3100 0 0 {name=MPB3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3130 0 1 {name=l119 lab=B3}
C {lab_pin.sym} 420 3070 0 1 {name=l120 lab=S3}
C {lab_pin.sym} 380 3100 0 0 {name=l121 lab=CB3}
C {lab_pin.sym} 420 3100 0 1 {name=l122 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MCA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l123 lab=CA3}
C {lab_pin.sym} 20 3370 0 1 {name=l124 lab=S3}
C {lab_pin.sym} -20 3400 0 0 {name=l125 lab=A3}
C {lab_pin.sym} 20 3400 0 1 {name=l126 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MCB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3430 0 1 {name=l127 lab=CB3}
C {lab_pin.sym} 420 3370 0 1 {name=l128 lab=S3}
C {lab_pin.sym} 380 3400 0 0 {name=l129 lab=B3}
C {lab_pin.sym} 420 3400 0 1 {name=l130 lab=S3}
C {sg13g2_pr/cap_cmim.sym} 900 2800 0 0 {name=CA3 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2770 0 0 {name=l131 lab=A3}
C {lab_pin.sym} 900 2830 0 0 {name=l132 lab=DA}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CB3 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l133 lab=B3}
C {lab_pin.sym} 1200 2830 0 0 {name=l134 lab=DB}
C {sg13g2_pr/cap_cmim.sym} 900 3100 0 0 {name=CSA3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 3070 0 0 {name=l135 lab=CA3}
C {lab_pin.sym} 900 3130 0 0 {name=l136 lab=DC}
C {sg13g2_pr/cap_cmim.sym} 1200 3100 0 0 {name=CSB3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3070 0 0 {name=l137 lab=CB3}
C {lab_pin.sym} 1200 3130 0 0 {name=l138 lab=DD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNA4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l160 lab=A4}
C {lab_pin.sym} 20 4230 0 1 {name=l161 lab=S3}
C {lab_pin.sym} -20 4200 0 0 {name=l162 lab=B4}
C {lab_pin.sym} 20 4200 0 1 {name=l163 lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=MNB4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4170 0 1 {name=l164 lab=B4}
C {lab_pin.sym} 420 4230 0 1 {name=l165 lab=S3}
C {lab_pin.sym} 380 4200 0 0 {name=l166 lab=A4}
C {lab_pin.sym} 420 4200 0 1 {name=l167 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPA4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l168 lab=A4}
C {lab_pin.sym} 20 4470 0 1 {name=l169 lab=S4}
C {lab_pin.sym} -20 4500 0 0 {name=l170 lab=CA4}
C {lab_pin.sym} 20 4500 0 1 {name=l171 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=MPB4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4530 0 1 {name=l172 lab=B4}
C {lab_pin.sym} 420 4470 0 1 {name=l173 lab=S4}
C {lab_pin.sym} 380 4500 0 0 {name=l174 lab=CB4}
C {lab_pin.sym} 420 4500 0 1 {name=l175 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MCA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=l176 lab=CA4}
C {lab_pin.sym} 20 4770 0 1 {name=l177 lab=S4}
C {lab_pin.sym} -20 4800 0 0 {name=l178 lab=A4}
C {lab_pin.sym} 20 4800 0 1 {name=l179 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4800 0 0 {name=MCB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4830 0 1 {name=l180 lab=CB4}
C {lab_pin.sym} 420 4770 0 1 {name=l181 lab=S4}
C {lab_pin.sym} 380 4800 0 0 {name=l182 lab=B4}
C {lab_pin.sym} 420 4800 0 1 {name=l183 lab=S4}
C {sg13g2_pr/cap_cmim.sym} 900 4200 0 0 {name=CA4 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 4170 0 0 {name=l184 lab=A4}
C {lab_pin.sym} 900 4230 0 0 {name=l185 lab=DB}
C {sg13g2_pr/cap_cmim.sym} 1200 4200 0 0 {name=CB4 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 0 {name=l186 lab=B4}
C {lab_pin.sym} 1200 4230 0 0 {name=l187 lab=DA}
C {sg13g2_pr/cap_cmim.sym} 900 4500 0 0 {name=CSA4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 4470 0 0 {name=l188 lab=CA4}
C {lab_pin.sym} 900 4530 0 0 {name=l189 lab=DD}
C {sg13g2_pr/cap_cmim.sym} 1200 4500 0 0 {name=CSB4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4470 0 0 {name=l190 lab=CB4}
C {lab_pin.sym} 1200 4530 0 0 {name=l191 lab=DC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MNA5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l213 lab=A5}
C {lab_pin.sym} 20 5630 0 1 {name=l214 lab=S4}
C {lab_pin.sym} -20 5600 0 0 {name=l215 lab=B5}
C {lab_pin.sym} 20 5600 0 1 {name=l216 lab=S4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5600 0 0 {name=MNB5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5570 0 1 {name=l217 lab=B5}
C {lab_pin.sym} 420 5630 0 1 {name=l218 lab=S4}
C {lab_pin.sym} 380 5600 0 0 {name=l219 lab=A5}
C {lab_pin.sym} 420 5600 0 1 {name=l220 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5900 0 0 {name=MPA5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5930 0 1 {name=l221 lab=A5}
C {lab_pin.sym} 20 5870 0 1 {name=l222 lab=VOUT}
C {lab_pin.sym} -20 5900 0 0 {name=l223 lab=CA5}
C {lab_pin.sym} 20 5900 0 1 {name=l224 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5900 0 0 {name=MPB5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5930 0 1 {name=l225 lab=B5}
C {lab_pin.sym} 420 5870 0 1 {name=l226 lab=VOUT}
C {lab_pin.sym} 380 5900 0 0 {name=l227 lab=CB5}
C {lab_pin.sym} 420 5900 0 1 {name=l228 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6200 0 0 {name=MCA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6230 0 1 {name=l229 lab=CA5}
C {lab_pin.sym} 20 6170 0 1 {name=l230 lab=VOUT}
C {lab_pin.sym} -20 6200 0 0 {name=l231 lab=A5}
C {lab_pin.sym} 20 6200 0 1 {name=l232 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6200 0 0 {name=MCB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6230 0 1 {name=l233 lab=CB5}
C {lab_pin.sym} 420 6170 0 1 {name=l234 lab=VOUT}
C {lab_pin.sym} 380 6200 0 0 {name=l235 lab=B5}
C {lab_pin.sym} 420 6200 0 1 {name=l236 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 900 5600 0 0 {name=CA5 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 5570 0 0 {name=l237 lab=A5}
C {lab_pin.sym} 900 5630 0 0 {name=l238 lab=DA}
C {sg13g2_pr/cap_cmim.sym} 1200 5600 0 0 {name=CB5 model=cap_cmim w=41.2e-6 l=41.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 5570 0 0 {name=l239 lab=B5}
C {lab_pin.sym} 1200 5630 0 0 {name=l240 lab=DB}
C {sg13g2_pr/cap_cmim.sym} 900 5900 0 0 {name=CSA5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 5870 0 0 {name=l241 lab=CA5}
C {lab_pin.sym} 900 5930 0 0 {name=l242 lab=DC}
C {sg13g2_pr/cap_cmim.sym} 1200 5900 0 0 {name=CSB5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 5870 0 0 {name=l243 lab=CB5}
C {lab_pin.sym} 1200 5930 0 0 {name=l244 lab=DD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MCXA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l901 lab=CA1}
C {lab_pin.sym} 20 870 0 1 {name=l902 lab=S1}
C {lab_pin.sym} -20 900 0 0 {name=l903 lab=CB1}
C {lab_pin.sym} 20 900 0 1 {name=l904 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MCXB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l905 lab=CB1}
C {lab_pin.sym} 420 870 0 1 {name=l906 lab=S1}
C {lab_pin.sym} 380 900 0 0 {name=l907 lab=CA1}
C {lab_pin.sym} 420 900 0 1 {name=l908 lab=S1}
T {0.5u/0.13u, gate on the other branch's auxiliary node: returns cA to the stage output in every slot of the other branch, even when the main pmos still conducts and holds the pumped node at the stage output} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MCXA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l909 lab=CA2}
C {lab_pin.sym} 20 2270 0 1 {name=l910 lab=S2}
C {lab_pin.sym} -20 2300 0 0 {name=l911 lab=CB2}
C {lab_pin.sym} 20 2300 0 1 {name=l912 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=MCXB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2330 0 1 {name=l913 lab=CB2}
C {lab_pin.sym} 420 2270 0 1 {name=l914 lab=S2}
C {lab_pin.sym} 380 2300 0 0 {name=l915 lab=CA2}
C {lab_pin.sym} 420 2300 0 1 {name=l916 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MCXA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 1 {name=l917 lab=CA3}
C {lab_pin.sym} 20 3670 0 1 {name=l918 lab=S3}
C {lab_pin.sym} -20 3700 0 0 {name=l919 lab=CB3}
C {lab_pin.sym} 20 3700 0 1 {name=l920 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3700 0 0 {name=MCXB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3730 0 1 {name=l921 lab=CB3}
C {lab_pin.sym} 420 3670 0 1 {name=l922 lab=S3}
C {lab_pin.sym} 380 3700 0 0 {name=l923 lab=CA3}
C {lab_pin.sym} 420 3700 0 1 {name=l924 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=MCXA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5130 0 1 {name=l925 lab=CA4}
C {lab_pin.sym} 20 5070 0 1 {name=l926 lab=S4}
C {lab_pin.sym} -20 5100 0 0 {name=l927 lab=CB4}
C {lab_pin.sym} 20 5100 0 1 {name=l928 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5100 0 0 {name=MCXB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5130 0 1 {name=l929 lab=CB4}
C {lab_pin.sym} 420 5070 0 1 {name=l930 lab=S4}
C {lab_pin.sym} 380 5100 0 0 {name=l931 lab=CA4}
C {lab_pin.sym} 420 5100 0 1 {name=l932 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6500 0 0 {name=MCXA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6530 0 1 {name=l933 lab=CA5}
C {lab_pin.sym} 20 6470 0 1 {name=l934 lab=VOUT}
C {lab_pin.sym} -20 6500 0 0 {name=l935 lab=CB5}
C {lab_pin.sym} 20 6500 0 1 {name=l936 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6500 0 0 {name=MCXB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6530 0 1 {name=l937 lab=CB5}
C {lab_pin.sym} 420 6470 0 1 {name=l938 lab=VOUT}
C {lab_pin.sym} 380 6500 0 0 {name=l939 lab=CA5}
C {lab_pin.sym} 420 6500 0 1 {name=l940 lab=VOUT}
