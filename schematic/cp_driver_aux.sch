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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VRAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRAIL}
T {small stages ahead of the last one: the overlap delay of the phase generator absorbs their delay} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input high reaches VDD (above VRAIL), which only turns the PMOS harder off, so no static current} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=VRAIL}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.15u/6u: holds the auxiliary fall about 2 ns later, until the main ramp has passed its mid-point} 460 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 420 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=n3}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=VRAIL}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 820 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=UP}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=VRAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VRAIL}
T {4u/8u, a tenth of the output resistance, so rppd sets most of the edge} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
T {output wire inside the cell} 40 480 0 0 0.2 0.2 {}
T {load: five auxiliary capacitors, about 0.5 pF with parasitics} -220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RU w=1e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=r1 lab=UP}
C {lab_pin.sym} 1500 130 0 1 {name=r2 lab=OUT}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=RD w=1e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 70 0 1 {name=r3 lab=DN}
C {lab_pin.sym} 1700 130 0 1 {name=r4 lab=OUT}
T {rppd into about 0.5 pF: the edge follows the same R C spread as the main driver} 1460 260 0 0 0.2 0.2 {}
T {RD is the longer, so the auxiliary fall stays slower than the main rise at every corner} 1460 290 0 0 0.2 0.2 {}
