v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: rendered from params.json by drill.blocks.ctle.views; do not edit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=vdd}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=vss}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=inp}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=inn}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=outp}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=outn}
C {iopin.sym} 720 -80 0 0 {name=p6 lab=iref}
C {iopin.sym} 840 -80 0 0 {name=p7 lab=pk0}
C {iopin.sym} 960 -80 0 0 {name=p8 lab=pk1}
C {iopin.sym} 1080 -80 0 0 {name=p9 lab=pk2}
C {iopin.sym} 1200 -80 0 0 {name=p10 lab=g0}
C {iopin.sym} 1320 -80 0 0 {name=p11 lab=g1}
C {iopin.sym} 1440 -80 0 0 {name=p12 lab=g2}
C {iopin.sym} 1560 -80 0 0 {name=p13 lab=os0}
C {iopin.sym} 1680 -80 0 0 {name=p14 lab=os1}
C {iopin.sym} 1800 -80 0 0 {name=p15 lab=os2}
C {iopin.sym} 1920 -80 0 0 {name=p16 lab=os3}
C {iopin.sym} 2040 -80 0 0 {name=p17 lab=os4}
C {sg13g2_pr/sub.sym} -200 -80 0 0 {name=lsub lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=ref l=1.5u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=iref}
C {lab_pin.sym} -20 60 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=tail1 l=1.5u w=330u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l4 lab=s1}
C {lab_pin.sym} 240 60 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 280 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l7 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=tail2 l=1.5u w=330u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l8 lab=s2}
C {lab_pin.sym} 500 60 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 540 90 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 540 60 0 0 {name=l11 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=in1 l=0.25u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 760 60 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 800 90 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 800 60 0 0 {name=l15 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=in2 l=0.25u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 1020 60 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 1060 90 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 1060 60 0 0 {name=l19 lab=sub!}
C {sg13g2_pr/rppd.sym} 1300 60 0 0 {name=load1 w=1e-05 l=8.5e-06 model=rppd body=sub! spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1300 90 0 0 {name=l21 lab=outn}
C {sg13g2_pr/rppd.sym} 1560 60 0 0 {name=load2 w=1e-05 l=8.5e-06 model=rppd body=sub! spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1560 30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1560 90 0 0 {name=l23 lab=outp}
C {sg13g2_pr/rppd.sym} 1820 60 0 0 {name=rs0 w=4e-06 l=6.7e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=s1}
C {lab_pin.sym} 1820 90 0 0 {name=l25 lab=s2}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=rg0a w=5e-07 l=1.25e-05 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 0 290 0 0 {name=l27 lab=rg0a}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=swg0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l28 lab=rg0a}
C {lab_pin.sym} 240 260 0 1 {name=l29 lab=g0}
C {lab_pin.sym} 280 290 0 0 {name=l30 lab=rg0b}
C {lab_pin.sym} 280 260 0 0 {name=l31 lab=sub!}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=rg0b w=5e-07 l=1.25e-05 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l32 lab=rg0b}
C {lab_pin.sym} 520 290 0 0 {name=l33 lab=s2}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=rg1a w=5e-07 l=6.1e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 780 290 0 0 {name=l35 lab=rg1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=swg1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l36 lab=rg1a}
C {lab_pin.sym} 1020 260 0 1 {name=l37 lab=g1}
C {lab_pin.sym} 1060 290 0 0 {name=l38 lab=rg1b}
C {lab_pin.sym} 1060 260 0 0 {name=l39 lab=sub!}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=rg1b w=5e-07 l=6.1e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l40 lab=rg1b}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=s2}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=rg2a w=5e-07 l=2.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 230 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 1560 290 0 0 {name=l43 lab=rg2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=swg2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l44 lab=rg2a}
C {lab_pin.sym} 1800 260 0 1 {name=l45 lab=g2}
C {lab_pin.sym} 1840 290 0 0 {name=l46 lab=rg2b}
C {lab_pin.sym} 1840 260 0 0 {name=l47 lab=sub!}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=rg2b w=5e-07 l=2.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 0 {name=l48 lab=rg2b}
C {lab_pin.sym} 0 490 0 0 {name=l49 lab=s2}
C {sg13g2_pr/cap_cmim.sym} 260 460 0 0 {name=pk0_1 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 430 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 260 490 0 0 {name=l51 lab=cb0_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=swpk0_1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l52 lab=cb0_1}
C {lab_pin.sym} 500 460 0 1 {name=l53 lab=pk0}
C {lab_pin.sym} 540 490 0 0 {name=l54 lab=s2}
C {lab_pin.sym} 540 460 0 0 {name=l55 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 780 460 0 0 {name=pk0_2 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 430 0 0 {name=l56 lab=s2}
C {lab_pin.sym} 780 490 0 0 {name=l57 lab=cb0_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=swpk0_2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l58 lab=cb0_2}
C {lab_pin.sym} 1020 460 0 1 {name=l59 lab=pk0}
C {lab_pin.sym} 1060 490 0 0 {name=l60 lab=s1}
C {lab_pin.sym} 1060 460 0 0 {name=l61 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 1300 460 0 0 {name=pk1_1 model=cap_cmim w=5.5u l=5.5u m=2 spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l62 lab=s1}
C {lab_pin.sym} 1300 490 0 0 {name=l63 lab=cb1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=swpk1_1 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l64 lab=cb1_1}
C {lab_pin.sym} 1540 460 0 1 {name=l65 lab=pk1}
C {lab_pin.sym} 1580 490 0 0 {name=l66 lab=s2}
C {lab_pin.sym} 1580 460 0 0 {name=l67 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 1820 460 0 0 {name=pk1_2 model=cap_cmim w=5.5u l=5.5u m=2 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l68 lab=s2}
C {lab_pin.sym} 1820 490 0 0 {name=l69 lab=cb1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=swpk1_2 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l70 lab=cb1_2}
C {lab_pin.sym} -20 660 0 1 {name=l71 lab=pk1}
C {lab_pin.sym} 20 690 0 0 {name=l72 lab=s1}
C {lab_pin.sym} 20 660 0 0 {name=l73 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=pk2_1 model=cap_cmim w=5.5u l=5.5u m=4 spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 260 690 0 0 {name=l75 lab=cb2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=swpk2_1 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l76 lab=cb2_1}
C {lab_pin.sym} 500 660 0 1 {name=l77 lab=pk2}
C {lab_pin.sym} 540 690 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 540 660 0 0 {name=l79 lab=sub!}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=pk2_2 model=cap_cmim w=5.5u l=5.5u m=4 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l80 lab=s2}
C {lab_pin.sym} 780 690 0 0 {name=l81 lab=cb2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=swpk2_2 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l82 lab=cb2_2}
C {lab_pin.sym} 1020 660 0 1 {name=l83 lab=pk2}
C {lab_pin.sym} 1060 690 0 0 {name=l84 lab=s1}
C {lab_pin.sym} 1060 660 0 0 {name=l85 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=dac0 l=6u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l86 lab=dn0}
C {lab_pin.sym} 1280 660 0 1 {name=l87 lab=iref}
C {lab_pin.sym} 1320 690 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l89 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=swp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1540 660 0 1 {name=l91 lab=os0}
C {lab_pin.sym} 1580 690 0 0 {name=l92 lab=dn0}
C {lab_pin.sym} 1580 660 0 0 {name=l93 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=swn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 1800 660 0 1 {name=l95 lab=osb0}
C {lab_pin.sym} 1840 690 0 0 {name=l96 lab=dn0}
C {lab_pin.sym} 1840 660 0 0 {name=l97 lab=sub!}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=invp0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l98 lab=osb0}
C {lab_pin.sym} -20 860 0 1 {name=l99 lab=os0}
C {lab_pin.sym} 20 830 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 20 860 0 0 {name=l101 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=invn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l102 lab=osb0}
C {lab_pin.sym} 240 860 0 1 {name=l103 lab=os0}
C {lab_pin.sym} 280 890 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 280 860 0 0 {name=l105 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=dac1 l=6u w=0.7u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l106 lab=dn1}
C {lab_pin.sym} 500 860 0 1 {name=l107 lab=iref}
C {lab_pin.sym} 540 890 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 540 860 0 0 {name=l109 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=swp1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 760 860 0 1 {name=l111 lab=os1}
C {lab_pin.sym} 800 890 0 0 {name=l112 lab=dn1}
C {lab_pin.sym} 800 860 0 0 {name=l113 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=swn1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l114 lab=outn}
C {lab_pin.sym} 1020 860 0 1 {name=l115 lab=osb1}
C {lab_pin.sym} 1060 890 0 0 {name=l116 lab=dn1}
C {lab_pin.sym} 1060 860 0 0 {name=l117 lab=sub!}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 860 0 0 {name=invp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 890 0 0 {name=l118 lab=osb1}
C {lab_pin.sym} 1280 860 0 1 {name=l119 lab=os1}
C {lab_pin.sym} 1320 830 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1320 860 0 0 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=invn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l122 lab=osb1}
C {lab_pin.sym} 1540 860 0 1 {name=l123 lab=os1}
C {lab_pin.sym} 1580 890 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1580 860 0 0 {name=l125 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 860 0 0 {name=dac2 l=6u w=0.7u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 830 0 0 {name=l126 lab=dn2}
C {lab_pin.sym} 1800 860 0 1 {name=l127 lab=iref}
C {lab_pin.sym} 1840 890 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1840 860 0 0 {name=l129 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=swp2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=outp}
C {lab_pin.sym} -20 1060 0 1 {name=l131 lab=os2}
C {lab_pin.sym} 20 1090 0 0 {name=l132 lab=dn2}
C {lab_pin.sym} 20 1060 0 0 {name=l133 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1060 0 0 {name=swn2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 0 {name=l134 lab=outn}
C {lab_pin.sym} 240 1060 0 1 {name=l135 lab=osb2}
C {lab_pin.sym} 280 1090 0 0 {name=l136 lab=dn2}
C {lab_pin.sym} 280 1060 0 0 {name=l137 lab=sub!}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=invp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 0 {name=l138 lab=osb2}
C {lab_pin.sym} 500 1060 0 1 {name=l139 lab=os2}
C {lab_pin.sym} 540 1030 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 540 1060 0 0 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1060 0 0 {name=invn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l142 lab=osb2}
C {lab_pin.sym} 760 1060 0 1 {name=l143 lab=os2}
C {lab_pin.sym} 800 1090 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 800 1060 0 0 {name=l145 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=dac3 l=6u w=0.7u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l146 lab=dn3}
C {lab_pin.sym} 1020 1060 0 1 {name=l147 lab=iref}
C {lab_pin.sym} 1060 1090 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1060 1060 0 0 {name=l149 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1060 0 0 {name=swp3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l150 lab=outp}
C {lab_pin.sym} 1280 1060 0 1 {name=l151 lab=os3}
C {lab_pin.sym} 1320 1090 0 0 {name=l152 lab=dn3}
C {lab_pin.sym} 1320 1060 0 0 {name=l153 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1060 0 0 {name=swn3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 0 {name=l154 lab=outn}
C {lab_pin.sym} 1540 1060 0 1 {name=l155 lab=osb3}
C {lab_pin.sym} 1580 1090 0 0 {name=l156 lab=dn3}
C {lab_pin.sym} 1580 1060 0 0 {name=l157 lab=sub!}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1060 0 0 {name=invp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1090 0 0 {name=l158 lab=osb3}
C {lab_pin.sym} 1800 1060 0 1 {name=l159 lab=os3}
C {lab_pin.sym} 1840 1030 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1840 1060 0 0 {name=l161 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=invn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l162 lab=osb3}
C {lab_pin.sym} -20 1260 0 1 {name=l163 lab=os3}
C {lab_pin.sym} 20 1290 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 20 1260 0 0 {name=l165 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=dac4 l=6u w=0.7u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l166 lab=dn4}
C {lab_pin.sym} 240 1260 0 1 {name=l167 lab=iref}
C {lab_pin.sym} 280 1290 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 280 1260 0 0 {name=l169 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=swp4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l170 lab=outp}
C {lab_pin.sym} 500 1260 0 1 {name=l171 lab=os4}
C {lab_pin.sym} 540 1290 0 0 {name=l172 lab=dn4}
C {lab_pin.sym} 540 1260 0 0 {name=l173 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1260 0 0 {name=swn4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l174 lab=outn}
C {lab_pin.sym} 760 1260 0 1 {name=l175 lab=osb4}
C {lab_pin.sym} 800 1290 0 0 {name=l176 lab=dn4}
C {lab_pin.sym} 800 1260 0 0 {name=l177 lab=sub!}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1260 0 0 {name=invp4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l178 lab=osb4}
C {lab_pin.sym} 1020 1260 0 1 {name=l179 lab=os4}
C {lab_pin.sym} 1060 1230 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1060 1260 0 0 {name=l181 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1260 0 0 {name=invn4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l182 lab=osb4}
C {lab_pin.sym} 1280 1260 0 1 {name=l183 lab=os4}
C {lab_pin.sym} 1320 1290 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1320 1260 0 0 {name=l185 lab=sub!}
