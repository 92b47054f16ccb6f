v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas come from w and ng (as=0, pre-layout)} -420 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=IDLE}
C {opin.sym} -400 -120 0 0 {name=p3 lab=NBIAS}
C {opin.sym} -400 -80 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}

T {constant-gm core} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=p12 lab=PBIAS}
C {lab_pin.sym} 20 0 0 1 {name=p13 lab=VDD}
T {4u/2u at 2 uA sets the PBIAS convention} 60 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=p15 lab=PBIAS}
C {lab_pin.sym} 320 30 0 1 {name=p16 lab=NBIAS}
C {lab_pin.sym} 320 0 0 1 {name=p17 lab=VDD}
T {3.5u, not 4u: M1 sits at a lower Vds than a 0.6 V mirror, so NBIAS and PBIAS mirrors give equal current} 360 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p18 lab=PBIAS}
C {lab_pin.sym} -20 200 0 0 {name=p19 lab=NBIAS}
C {lab_pin.sym} 20 230 0 1 {name=p20 lab=RTOP}
C {lab_pin.sym} 20 200 0 1 {name=p21 lab=VSS}
T {K = 4 against M1} 60 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p22 lab=NBIAS}
C {lab_pin.sym} 280 200 0 0 {name=p23 lab=NBIAS}
C {lab_pin.sym} 320 230 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=p25 lab=VSS}
T {2u/2u at 2 uA sets the NBIAS convention} 360 240 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 350 0 0 {name=R1 w=0.5e-6 l=10.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 320 0 0 {name=p26 lab=RTOP}
C {lab_pin.sym} 0 380 0 0 {name=p27 lab=VSS}
T {sets 2.0 uA per branch at tt} 60 400 0 0 0.2 0.2 {}

T {start-up} 560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=p31 lab=IDLE}
C {lab_pin.sym} 620 30 0 1 {name=p32 lab=SU}
C {lab_pin.sym} 620 0 0 1 {name=p33 lab=VDD}
T {weak pull-up, M6 overrides it once NBIAS is up} 660 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p34 lab=SU}
C {lab_pin.sym} 580 200 0 0 {name=p35 lab=NBIAS}
C {lab_pin.sym} 620 230 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=p37 lab=VSS}
T {holds SU near VSS at NBIAS of only 0.25 V} 660 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=p38 lab=PBIAS}
C {lab_pin.sym} 880 200 0 0 {name=p39 lab=SU}
C {lab_pin.sym} 920 230 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=p41 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p42 lab=SU}
C {lab_pin.sym} 580 400 0 0 {name=p43 lab=IDLE}
C {lab_pin.sym} 620 430 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=p45 lab=VSS}

T {idle clamps} 1160 -200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -100 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 -100 0 0 {name=p50 lab=IDLE}
C {lab_pin.sym} 1240 -100 0 1 {name=p51 lab=IDLEB}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p52 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=p53 lab=IDLEB}
C {lab_pin.sym} 1220 30 0 1 {name=p54 lab=PBIAS}
C {lab_pin.sym} 1220 0 0 1 {name=p55 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p56 lab=NBIAS}
C {lab_pin.sym} 1180 200 0 0 {name=p57 lab=IDLE}
C {lab_pin.sym} 1220 230 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=p59 lab=VSS}

T {bias lines to the other blocks} 1460 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=p60 lab=NBIAS}
C {lab_pin.sym} 1500 230 0 1 {name=p61 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 1650 200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1650 170 0 1 {name=p62 lab=PBIAS}
C {lab_pin.sym} 1650 230 0 1 {name=p63 lab=VDD}
