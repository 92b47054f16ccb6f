v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS junction areas come from w and ng (as=0, pre-layout)} -620 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=DIS}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=FIRE}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VDD}
C {opin.sym} -600 -20 0 0 {name=p8 lab=PA}
C {opin.sym} -600 20 0 0 {name=p9 lab=PB}
C {opin.sym} -600 60 0 0 {name=p10 lab=PC}
C {opin.sym} -600 100 0 0 {name=p11 lab=PD}
C {opin.sym} -600 140 0 0 {name=p12 lab=STROBE}
C {opin.sym} -600 180 0 0 {name=p13 lab=IDLE}
C {opin.sym} -600 220 0 0 {name=p14 lab=DISCHG}
C {iopin.sym} -600 260 0 0 {name=p15 lab=VSS}
T {every delay half is an inverter driving rppd into a MIM cap, a long-channel detector and an inverter, so each half inverts and consecutive halves ramp in opposite directions} -620 -440 0 0 0.2 0.2 {}

T {aux return to main fall, also the strobe width} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xdrv1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=C0}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=DRV1A}
C {sg13g2_pr/rppd.sym} 150 30 0 0 {name=R1 w=0.5e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 0 0 1 {name=l3 lab=DRV1A}
C {lab_pin.sym} 150 60 0 1 {name=l4 lab=RC1A}
C {sg13g2_pr/cap_cmim.sym} 250 90 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 60 0 1 {name=l5 lab=RC1A}
C {lab_pin.sym} 250 120 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 90 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 350 60 0 1 {name=l7 lab=RC1A}
C {lab_pin.sym} 350 120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -30 0 0 {name=M11 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -60 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -30 0 0 {name=l10 lab=RC1A}
C {lab_pin.sym} 520 0 0 1 {name=l11 lab=DET1A}
C {lab_pin.sym} 520 -30 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 90 0 0 {name=M12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 60 0 1 {name=l13 lab=DET1A}
C {lab_pin.sym} 480 90 0 0 {name=l14 lab=RC1A}
C {lab_pin.sym} 520 120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l16 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=xsq1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l17 lab=DET1A}
C {lab_pin.sym} 740 0 0 1 {name=l18 lab=D1A}
T {rppd, not rhigh: its sheet resistance spreads 10% over the corners and hardly moves with temperature} 110 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 0 0 0 {name=xdrv1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 0 0 0 {name=l19 lab=D1A}
C {lab_pin.sym} 1040 0 0 1 {name=l20 lab=DRV1B}
C {sg13g2_pr/rppd.sym} 1150 30 0 0 {name=R2 w=0.5e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 0 0 1 {name=l21 lab=DRV1B}
C {lab_pin.sym} 1150 60 0 1 {name=l22 lab=RC1B}
C {sg13g2_pr/cap_cmim.sym} 1250 90 0 0 {name=C2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 60 0 1 {name=l23 lab=RC1B}
C {lab_pin.sym} 1250 120 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 90 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 60 0 1 {name=l25 lab=RC1B}
C {lab_pin.sym} 1350 120 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -30 0 0 {name=M21 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -60 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1480 -30 0 0 {name=l28 lab=RC1B}
C {lab_pin.sym} 1520 0 0 1 {name=l29 lab=DET1B}
C {lab_pin.sym} 1520 -30 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 90 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 60 0 1 {name=l31 lab=DET1B}
C {lab_pin.sym} 1480 90 0 0 {name=l32 lab=RC1B}
C {lab_pin.sym} 1520 120 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1520 90 0 1 {name=l34 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 0 0 0 {name=xsq1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 0 0 0 {name=l35 lab=DET1B}
C {lab_pin.sym} 1740 0 0 1 {name=l36 lab=C1}
T {125 um into 40 fF: GAP rises 5.4 ns after STROBE at fast, about 3 ns after FIRE is valid} 1110 -110 0 0 0.2 0.2 {}
T {turn-off interval} -40 240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=xdrv2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 400 0 0 {name=l37 lab=C1}
C {lab_pin.sym} 40 400 0 1 {name=l38 lab=DRV2A}
C {sg13g2_pr/rppd.sym} 150 430 0 0 {name=R3 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 400 0 1 {name=l39 lab=DRV2A}
C {lab_pin.sym} 150 460 0 1 {name=l40 lab=RC2A}
C {sg13g2_pr/cap_cmim.sym} 250 490 0 0 {name=C3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 460 0 1 {name=l41 lab=RC2A}
C {lab_pin.sym} 250 520 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 490 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 350 460 0 1 {name=l43 lab=RC2A}
C {lab_pin.sym} 350 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 370 0 0 {name=M31 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 340 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 480 370 0 0 {name=l46 lab=RC2A}
C {lab_pin.sym} 520 400 0 1 {name=l47 lab=DET2A}
C {lab_pin.sym} 520 370 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 490 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 460 0 1 {name=l49 lab=DET2A}
C {lab_pin.sym} 480 490 0 0 {name=l50 lab=RC2A}
C {lab_pin.sym} 520 520 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 490 0 1 {name=l52 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 400 0 0 {name=xsq2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 400 0 0 {name=l53 lab=DET2A}
C {lab_pin.sym} 740 400 0 1 {name=l54 lab=D2A}
T {115 um into 40 fF per half gives 3.4 ns of turn-off at the driver outputs at tt} 110 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 400 0 0 {name=xdrv2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 400 0 0 {name=l55 lab=D2A}
C {lab_pin.sym} 1040 400 0 1 {name=l56 lab=DRV2B}
C {sg13g2_pr/rppd.sym} 1150 430 0 0 {name=R4 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 400 0 1 {name=l57 lab=DRV2B}
C {lab_pin.sym} 1150 460 0 1 {name=l58 lab=RC2B}
C {sg13g2_pr/cap_cmim.sym} 1250 490 0 0 {name=C4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 460 0 1 {name=l59 lab=RC2B}
C {lab_pin.sym} 1250 520 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 490 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 460 0 1 {name=l61 lab=RC2B}
C {lab_pin.sym} 1350 520 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 370 0 0 {name=M41 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 340 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1480 370 0 0 {name=l64 lab=RC2B}
C {lab_pin.sym} 1520 400 0 1 {name=l65 lab=DET2B}
C {lab_pin.sym} 1520 370 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 490 0 0 {name=M42 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 460 0 1 {name=l67 lab=DET2B}
C {lab_pin.sym} 1480 490 0 0 {name=l68 lab=RC2B}
C {lab_pin.sym} 1520 520 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1520 490 0 1 {name=l70 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 400 0 0 {name=xsq2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 400 0 0 {name=l71 lab=DET2B}
C {lab_pin.sym} 1740 400 0 1 {name=l72 lab=C2}
T {auxiliary overlap} -40 640 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=xdrv3a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 800 0 0 {name=l73 lab=C2}
C {lab_pin.sym} 40 800 0 1 {name=l74 lab=DRV3A}
C {sg13g2_pr/rppd.sym} 150 830 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 800 0 1 {name=l75 lab=DRV3A}
C {lab_pin.sym} 150 860 0 1 {name=l76 lab=RC3A}
C {sg13g2_pr/cap_cmim.sym} 250 890 0 0 {name=C5 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 860 0 1 {name=l77 lab=RC3A}
C {lab_pin.sym} 250 920 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 890 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 350 860 0 1 {name=l79 lab=RC3A}
C {lab_pin.sym} 350 920 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 770 0 0 {name=M51 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 740 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 480 770 0 0 {name=l82 lab=RC3A}
C {lab_pin.sym} 520 800 0 1 {name=l83 lab=DET3A}
C {lab_pin.sym} 520 770 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 890 0 0 {name=M52 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 860 0 1 {name=l85 lab=DET3A}
C {lab_pin.sym} 480 890 0 0 {name=l86 lab=RC3A}
C {lab_pin.sym} 520 920 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 520 890 0 1 {name=l88 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 800 0 0 {name=xsq3a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 800 0 0 {name=l89 lab=DET3A}
C {lab_pin.sym} 740 800 0 1 {name=l90 lab=D3A}
T {40 um into 20 fF starts the auxiliary fall about 0.5 ns after the main mid-point} 110 690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 800 0 0 {name=xdrv3b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 800 0 0 {name=l91 lab=D3A}
C {lab_pin.sym} 1040 800 0 1 {name=l92 lab=DRV3B}
C {sg13g2_pr/rppd.sym} 1150 830 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 800 0 1 {name=l93 lab=DRV3B}
C {lab_pin.sym} 1150 860 0 1 {name=l94 lab=RC3B}
C {sg13g2_pr/cap_cmim.sym} 1250 890 0 0 {name=C6 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 860 0 1 {name=l95 lab=RC3B}
C {lab_pin.sym} 1250 920 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 890 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 860 0 1 {name=l97 lab=RC3B}
C {lab_pin.sym} 1350 920 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 770 0 0 {name=M61 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 740 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1480 770 0 0 {name=l100 lab=RC3B}
C {lab_pin.sym} 1520 800 0 1 {name=l101 lab=DET3B}
C {lab_pin.sym} 1520 770 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 890 0 0 {name=M62 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 860 0 1 {name=l103 lab=DET3B}
C {lab_pin.sym} 1480 890 0 0 {name=l104 lab=RC3B}
C {lab_pin.sym} 1520 920 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1520 890 0 1 {name=l106 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 800 0 0 {name=xsq3b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 800 0 0 {name=l107 lab=DET3B}
C {lab_pin.sym} 1740 800 0 1 {name=l108 lab=C3}
T {0.5u long detector: the ramp is slow, so a short channel would draw crowbar current} 1000 -240 0 0 0.2 0.2 {}
T {timing caps have their bottom plate on VSS, CW1 to CW6 carry the top-plate and wire load} 0 1160 0 0 0.2 0.2 {}

T {windows and strobe} -40 1400 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 1500 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1500 0 0 {name=p600 lab=CLK}
C {lab_pin.sym} 40 1500 0 1 {name=p601 lab=C0}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 400 1500 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1480 0 0 {name=p602 lab=C1}
C {lab_pin.sym} 340 1520 0 0 {name=p603 lab=C2}
C {lab_pin.sym} 460 1500 0 1 {name=p604 lab=GAP0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 800 1500 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 1500 0 0 {name=p605 lab=GAP0}
C {lab_pin.sym} 840 1500 0 1 {name=p606 lab=GAP}
T {slot boundary clock, rises as the old main phase falls} 720 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1200 1500 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 1480 0 0 {name=p607 lab=C1}
C {lab_pin.sym} 1140 1520 0 0 {name=p608 lab=C2}
C {lab_pin.sym} 1260 1500 0 1 {name=p609 lab=MWIN}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1600 1500 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1480 0 0 {name=p610 lab=C0}
C {lab_pin.sym} 1540 1520 0 0 {name=p611 lab=C3}
C {lab_pin.sym} 1660 1500 0 1 {name=p612 lab=AWIN}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 2000 1500 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 1480 0 0 {name=p613 lab=C0}
C {lab_pin.sym} 1940 1520 0 0 {name=p614 lab=C1}
C {lab_pin.sym} 2060 1500 0 1 {name=p615 lab=SX}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2400 1500 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1480 0 0 {name=p616 lab=SX}
C {lab_pin.sym} 2340 1520 0 0 {name=p617 lab=IDLE}
C {lab_pin.sym} 2460 1500 0 1 {name=p618 lab=STROBE}

T {slot gating and idle} -40 1620 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 1700 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1680 0 0 {name=p620 lab=DIS}
C {lab_pin.sym} -60 1720 0 0 {name=p621 lab=EN}
C {lab_pin.sym} 60 1700 0 1 {name=p622 lab=REQ}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 400 1700 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1660 0 0 {name=p623 lab=REQ}
C {lab_pin.sym} 340 1700 0 0 {name=p624 lab=READY}
C {lab_pin.sym} 340 1740 0 0 {name=p625 lab=FIRE}
C {lab_pin.sym} 460 1700 0 1 {name=p626 lab=FS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1700 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1680 0 0 {name=p627 lab=FS}
C {lab_pin.sym} 740 1720 0 0 {name=p628 lab=TOGN}
C {lab_pin.sym} 860 1700 0 1 {name=p629 lab=DA}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1700 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 1680 0 0 {name=p630 lab=FS}
C {lab_pin.sym} 1140 1720 0 0 {name=p631 lab=TOG}
C {lab_pin.sym} 1260 1700 0 1 {name=p632 lab=DB}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1600 1700 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1680 0 0 {name=p633 lab=TOG}
C {lab_pin.sym} 1540 1720 0 0 {name=p634 lab=FS}
C {lab_pin.sym} 1660 1700 0 1 {name=p635 lab=DT}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 2000 1700 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 1660 0 0 {name=p636 lab=REQ}
C {lab_pin.sym} 1940 1700 0 0 {name=p637 lab=RUN}
C {lab_pin.sym} 1940 1740 0 0 {name=p638 lab=RUN2}
C {lab_pin.sym} 2060 1700 0 1 {name=p639 lab=IDLEN}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2400 1700 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 1700 0 0 {name=p640 lab=IDLEN}
C {lab_pin.sym} 2440 1700 0 1 {name=p641 lab=IDLE}
T {RUN2 holds IDLE low for one more slot, so the closing main phase is low before bias and rail turn off} 1900 1780 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1900 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 1880 0 0 {name=p650 lab=GAP}
C {lab_pin.sym} -90 1900 0 0 {name=p651 lab=DA}
C {lab_pin.sym} -90 1920 0 0 {name=p652 lab=READY}
C {lab_pin.sym} 90 1880 0 1 {name=p653 lab=GA}
C {lab_pin.sym} 90 1900 0 1 {name=p654 lab=GAN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 1900 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 1880 0 0 {name=p655 lab=GAP}
C {lab_pin.sym} 310 1900 0 0 {name=p656 lab=DB}
C {lab_pin.sym} 310 1920 0 0 {name=p657 lab=READY}
C {lab_pin.sym} 490 1880 0 1 {name=p658 lab=GB}
C {lab_pin.sym} 490 1900 0 1 {name=p659 lab=GBN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1900 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 1880 0 0 {name=p660 lab=GAP}
C {lab_pin.sym} 710 1900 0 0 {name=p661 lab=DT}
C {lab_pin.sym} 710 1920 0 0 {name=p662 lab=VDD}
C {lab_pin.sym} 890 1880 0 1 {name=p663 lab=TOG}
C {lab_pin.sym} 890 1900 0 1 {name=p664 lab=TOGN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1900 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1110 1880 0 0 {name=p665 lab=GAP}
C {lab_pin.sym} 1110 1900 0 0 {name=p666 lab=REQ}
C {lab_pin.sym} 1110 1920 0 0 {name=p667 lab=VDD}
C {lab_pin.sym} 1290 1880 0 1 {name=p668 lab=RUN}
C {lab_pin.sym} 1290 1900 0 1 {name=p669 lab=RUNN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 1900 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1510 1880 0 0 {name=p670 lab=GAP}
C {lab_pin.sym} 1510 1900 0 0 {name=p671 lab=RUN}
C {lab_pin.sym} 1510 1920 0 0 {name=p672 lab=VDD}
C {lab_pin.sym} 1690 1880 0 1 {name=p673 lab=RUN2}
C {lab_pin.sym} 1690 1900 0 1 {name=p674 lab=RUN2N}

T {settling count, four CLK periods after IDLE falls} -40 2020 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 2100 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 2080 0 0 {name=p680 lab=C0}
C {lab_pin.sym} -90 2100 0 0 {name=p681 lab=VDD}
C {lab_pin.sym} -90 2120 0 0 {name=p682 lab=IDLEN}
C {lab_pin.sym} 90 2080 0 1 {name=p683 lab=K1}
C {lab_pin.sym} 90 2100 0 1 {name=p684 lab=K1N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 2100 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 2080 0 0 {name=p685 lab=C0}
C {lab_pin.sym} 310 2100 0 0 {name=p686 lab=K1}
C {lab_pin.sym} 310 2120 0 0 {name=p687 lab=IDLEN}
C {lab_pin.sym} 490 2080 0 1 {name=p688 lab=K2}
C {lab_pin.sym} 490 2100 0 1 {name=p689 lab=K2N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 2100 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 2080 0 0 {name=p690 lab=C0}
C {lab_pin.sym} 710 2100 0 0 {name=p691 lab=K2}
C {lab_pin.sym} 710 2120 0 0 {name=p692 lab=IDLEN}
C {lab_pin.sym} 890 2080 0 1 {name=p693 lab=K3}
C {lab_pin.sym} 890 2100 0 1 {name=p694 lab=K3N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 2100 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1110 2080 0 0 {name=p695 lab=C0}
C {lab_pin.sym} 1110 2100 0 0 {name=p696 lab=K3}
C {lab_pin.sym} 1110 2120 0 0 {name=p697 lab=IDLEN}
C {lab_pin.sym} 1290 2080 0 1 {name=p698 lab=READY}
C {lab_pin.sym} 1290 2100 0 1 {name=p699 lab=K4N}
T {CLK-clocked, so the count runs before the delay cells have bias, and READY low keeps GA and GB reset} 1400 2080 0 0 0.2 0.2 {}

T {phase outputs} -40 2220 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 2300 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2280 0 0 {name=p700 lab=MWIN}
C {lab_pin.sym} -60 2320 0 0 {name=p701 lab=GA}
C {lab_pin.sym} 60 2300 0 1 {name=p702 lab=PA}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 2300 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 2280 0 0 {name=p703 lab=MWIN}
C {lab_pin.sym} 340 2320 0 0 {name=p704 lab=GB}
C {lab_pin.sym} 460 2300 0 1 {name=p705 lab=PB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 2300 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 2280 0 0 {name=p706 lab=AWIN}
C {lab_pin.sym} 740 2320 0 0 {name=p707 lab=GA}
C {lab_pin.sym} 860 2300 0 1 {name=p708 lab=PC}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 2300 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 2280 0 0 {name=p709 lab=AWIN}
C {lab_pin.sym} 1140 2320 0 0 {name=p710 lab=GB}
C {lab_pin.sym} 1260 2300 0 1 {name=p711 lab=PD}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 2300 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 2280 0 0 {name=p712 lab=DIS}
C {lab_pin.sym} 1540 2320 0 0 {name=p713 lab=IDLE}
C {lab_pin.sym} 1660 2300 0 1 {name=p714 lab=DISCHG}
T {stack interlock} 1560 2360 0 0 0.2 0.2 {}

T {wire loads} -40 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 1 {name=p720 lab=C0}
C {lab_pin.sym} 0 2530 0 1 {name=p721 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2500 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 2470 0 1 {name=p722 lab=GAP}
C {lab_pin.sym} 200 2530 0 1 {name=p723 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2500 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2470 0 1 {name=p724 lab=IDLE}
C {lab_pin.sym} 400 2530 0 1 {name=p725 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 1 {name=p726 lab=NBIAS}
C {lab_pin.sym} 600 2530 0 1 {name=p727 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2500 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2470 0 1 {name=p728 lab=PBIAS}
C {lab_pin.sym} 800 2530 0 1 {name=p729 lab=VDD}
T {no delay draws on NBIAS or PBIAS, they carry only their wire load here} 600 2520 0 0 0.2 0.2 {}
