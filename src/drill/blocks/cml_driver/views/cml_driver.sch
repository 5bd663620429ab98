v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_driver: rendered from params.json by drill.blocks.cml_driver.views; do not edit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=vdd}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=vss}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=dp}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=dn}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=clkp}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=clkn}
C {iopin.sym} 720 -80 0 0 {name=p6 lab=outp}
C {iopin.sym} 840 -80 0 0 {name=p7 lab=outn}
C {iopin.sym} 960 -80 0 0 {name=p8 lab=iref}
C {iopin.sym} 1080 -80 0 0 {name=p9 lab=de0}
C {iopin.sym} 1200 -80 0 0 {name=p10 lab=de1}
C {iopin.sym} 1320 -80 0 0 {name=p11 lab=de2}
C {sg13g2_pr/sub.sym} -200 -80 0 0 {name=lsub lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=ref l=0.5u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=iref}
C {lab_pin.sym} -20 60 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=m1_tail l=0.5u w=10u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l4 lab=m1_s}
C {lab_pin.sym} 240 60 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 280 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l7 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=m1_ckt l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l8 lab=m1_a}
C {lab_pin.sym} 500 60 0 1 {name=l9 lab=clkn}
C {lab_pin.sym} 540 90 0 0 {name=l10 lab=m1_s}
C {lab_pin.sym} 540 60 0 0 {name=l11 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=m1_ckh l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=m1_b}
C {lab_pin.sym} 760 60 0 1 {name=l13 lab=clkp}
C {lab_pin.sym} 800 90 0 0 {name=l14 lab=m1_s}
C {lab_pin.sym} 800 60 0 0 {name=l15 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=m1_inp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l16 lab=m1n}
C {lab_pin.sym} 1020 60 0 1 {name=l17 lab=dp}
C {lab_pin.sym} 1060 90 0 0 {name=l18 lab=m1_a}
C {lab_pin.sym} 1060 60 0 0 {name=l19 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=m1_inn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 lab=m1p}
C {lab_pin.sym} 1280 60 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 1320 90 0 0 {name=l22 lab=m1_a}
C {lab_pin.sym} 1320 60 0 0 {name=l23 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=m1_hp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l24 lab=m1n}
C {lab_pin.sym} 1540 60 0 1 {name=l25 lab=m1p}
C {lab_pin.sym} 1580 90 0 0 {name=l26 lab=m1_b}
C {lab_pin.sym} 1580 60 0 0 {name=l27 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 0 {name=m1_hn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 lab=m1p}
C {lab_pin.sym} 1800 60 0 1 {name=l29 lab=m1n}
C {lab_pin.sym} 1840 90 0 0 {name=l30 lab=m1_b}
C {lab_pin.sym} 1840 60 0 0 {name=l31 lab=sub!}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=m1_rp w=1e-06 l=2.1e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l33 lab=m1p}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=m1_rn w=1e-06 l=2.1e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 260 290 0 0 {name=l35 lab=m1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=s1_tail l=0.5u w=10u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l36 lab=s1_s}
C {lab_pin.sym} 500 260 0 1 {name=l37 lab=iref}
C {lab_pin.sym} 540 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l39 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=s1_ckt l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l40 lab=s1_a}
C {lab_pin.sym} 760 260 0 1 {name=l41 lab=clkp}
C {lab_pin.sym} 800 290 0 0 {name=l42 lab=s1_s}
C {lab_pin.sym} 800 260 0 0 {name=l43 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=s1_ckh l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l44 lab=s1_b}
C {lab_pin.sym} 1020 260 0 1 {name=l45 lab=clkn}
C {lab_pin.sym} 1060 290 0 0 {name=l46 lab=s1_s}
C {lab_pin.sym} 1060 260 0 0 {name=l47 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=s1_inp l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l48 lab=q1n}
C {lab_pin.sym} 1280 260 0 1 {name=l49 lab=m1p}
C {lab_pin.sym} 1320 290 0 0 {name=l50 lab=s1_a}
C {lab_pin.sym} 1320 260 0 0 {name=l51 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=s1_inn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l52 lab=q1p}
C {lab_pin.sym} 1540 260 0 1 {name=l53 lab=m1n}
C {lab_pin.sym} 1580 290 0 0 {name=l54 lab=s1_a}
C {lab_pin.sym} 1580 260 0 0 {name=l55 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=s1_hp l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l56 lab=q1n}
C {lab_pin.sym} 1800 260 0 1 {name=l57 lab=q1p}
C {lab_pin.sym} 1840 290 0 0 {name=l58 lab=s1_b}
C {lab_pin.sym} 1840 260 0 0 {name=l59 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=s1_hn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l60 lab=q1p}
C {lab_pin.sym} -20 460 0 1 {name=l61 lab=q1n}
C {lab_pin.sym} 20 490 0 0 {name=l62 lab=s1_b}
C {lab_pin.sym} 20 460 0 0 {name=l63 lab=sub!}
C {sg13g2_pr/rppd.sym} 260 460 0 0 {name=s1_rp w=1.5e-06 l=2.05e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 430 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 260 490 0 0 {name=l65 lab=q1p}
C {sg13g2_pr/rppd.sym} 520 460 0 0 {name=s1_rn w=1.5e-06 l=2.05e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 430 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 520 490 0 0 {name=l67 lab=q1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=m2_tail l=0.5u w=10u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l68 lab=m2_s}
C {lab_pin.sym} 760 460 0 1 {name=l69 lab=iref}
C {lab_pin.sym} 800 490 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 800 460 0 0 {name=l71 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=m2_ckt l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l72 lab=m2_a}
C {lab_pin.sym} 1020 460 0 1 {name=l73 lab=clkn}
C {lab_pin.sym} 1060 490 0 0 {name=l74 lab=m2_s}
C {lab_pin.sym} 1060 460 0 0 {name=l75 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=m2_ckh l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l76 lab=m2_b}
C {lab_pin.sym} 1280 460 0 1 {name=l77 lab=clkp}
C {lab_pin.sym} 1320 490 0 0 {name=l78 lab=m2_s}
C {lab_pin.sym} 1320 460 0 0 {name=l79 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=m2_inp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l80 lab=m2n}
C {lab_pin.sym} 1540 460 0 1 {name=l81 lab=gmp}
C {lab_pin.sym} 1580 490 0 0 {name=l82 lab=m2_a}
C {lab_pin.sym} 1580 460 0 0 {name=l83 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 460 0 0 {name=m2_inn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 430 0 0 {name=l84 lab=m2p}
C {lab_pin.sym} 1800 460 0 1 {name=l85 lab=gmn}
C {lab_pin.sym} 1840 490 0 0 {name=l86 lab=m2_a}
C {lab_pin.sym} 1840 460 0 0 {name=l87 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=m2_hp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l88 lab=m2n}
C {lab_pin.sym} -20 660 0 1 {name=l89 lab=m2p}
C {lab_pin.sym} 20 690 0 0 {name=l90 lab=m2_b}
C {lab_pin.sym} 20 660 0 0 {name=l91 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=m2_hn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l92 lab=m2p}
C {lab_pin.sym} 240 660 0 1 {name=l93 lab=m2n}
C {lab_pin.sym} 280 690 0 0 {name=l94 lab=m2_b}
C {lab_pin.sym} 280 660 0 0 {name=l95 lab=sub!}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=m2_rp w=1e-06 l=3.3e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 520 690 0 0 {name=l97 lab=m2p}
C {sg13g2_pr/rppd.sym} 780 660 0 0 {name=m2_rn w=1e-06 l=3.3e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 630 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 780 690 0 0 {name=l99 lab=m2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=s2_tail l=0.5u w=10u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l100 lab=s2_s}
C {lab_pin.sym} 1020 660 0 1 {name=l101 lab=iref}
C {lab_pin.sym} 1060 690 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l103 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=s2_ckt l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l104 lab=s2_a}
C {lab_pin.sym} 1280 660 0 1 {name=l105 lab=clkp}
C {lab_pin.sym} 1320 690 0 0 {name=l106 lab=s2_s}
C {lab_pin.sym} 1320 660 0 0 {name=l107 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=s2_ckh l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l108 lab=s2_b}
C {lab_pin.sym} 1540 660 0 1 {name=l109 lab=clkn}
C {lab_pin.sym} 1580 690 0 0 {name=l110 lab=s2_s}
C {lab_pin.sym} 1580 660 0 0 {name=l111 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=s2_inp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l112 lab=q2n}
C {lab_pin.sym} 1800 660 0 1 {name=l113 lab=m2p}
C {lab_pin.sym} 1840 690 0 0 {name=l114 lab=s2_a}
C {lab_pin.sym} 1840 660 0 0 {name=l115 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=s2_inn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l116 lab=q2p}
C {lab_pin.sym} -20 860 0 1 {name=l117 lab=m2n}
C {lab_pin.sym} 20 890 0 0 {name=l118 lab=s2_a}
C {lab_pin.sym} 20 860 0 0 {name=l119 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=s2_hp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l120 lab=q2n}
C {lab_pin.sym} 240 860 0 1 {name=l121 lab=q2p}
C {lab_pin.sym} 280 890 0 0 {name=l122 lab=s2_b}
C {lab_pin.sym} 280 860 0 0 {name=l123 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=s2_hn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l124 lab=q2p}
C {lab_pin.sym} 500 860 0 1 {name=l125 lab=q2n}
C {lab_pin.sym} 540 890 0 0 {name=l126 lab=s2_b}
C {lab_pin.sym} 540 860 0 0 {name=l127 lab=sub!}
C {sg13g2_pr/rppd.sym} 780 860 0 0 {name=s2_rp w=1e-06 l=3.3e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 830 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 780 890 0 0 {name=l129 lab=q2p}
C {sg13g2_pr/rppd.sym} 1040 860 0 0 {name=s2_rn w=1e-06 l=3.3e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 830 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1040 890 0 0 {name=l131 lab=q2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=pm_tail l=0.5u w=10u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l132 lab=pm_s}
C {lab_pin.sym} 1280 860 0 1 {name=l133 lab=iref}
C {lab_pin.sym} 1320 890 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1320 860 0 0 {name=l135 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=pm_inp l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l136 lab=gmn}
C {lab_pin.sym} 1540 860 0 1 {name=l137 lab=q1p}
C {lab_pin.sym} 1580 890 0 0 {name=l138 lab=pm_s}
C {lab_pin.sym} 1580 860 0 0 {name=l139 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 860 0 0 {name=pm_inn l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 830 0 0 {name=l140 lab=gmp}
C {lab_pin.sym} 1800 860 0 1 {name=l141 lab=q1n}
C {lab_pin.sym} 1840 890 0 0 {name=l142 lab=pm_s}
C {lab_pin.sym} 1840 860 0 0 {name=l143 lab=sub!}
C {sg13g2_pr/rppd.sym} 0 1060 0 0 {name=pm_rp w=4e-06 l=2.5e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 0 1090 0 0 {name=l145 lab=gmp}
C {sg13g2_pr/rppd.sym} 260 1060 0 0 {name=pm_rn w=4e-06 l=2.5e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1030 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 260 1090 0 0 {name=l147 lab=gmn}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=pp_tail l=0.5u w=10u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l148 lab=pp_s}
C {lab_pin.sym} 500 1060 0 1 {name=l149 lab=iref}
C {lab_pin.sym} 540 1090 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 540 1060 0 0 {name=l151 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1060 0 0 {name=pp_inp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l152 lab=gpn}
C {lab_pin.sym} 760 1060 0 1 {name=l153 lab=q2p}
C {lab_pin.sym} 800 1090 0 0 {name=l154 lab=pp_s}
C {lab_pin.sym} 800 1060 0 0 {name=l155 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=pp_inn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l156 lab=gpp}
C {lab_pin.sym} 1020 1060 0 1 {name=l157 lab=q2n}
C {lab_pin.sym} 1060 1090 0 0 {name=l158 lab=pp_s}
C {lab_pin.sym} 1060 1060 0 0 {name=l159 lab=sub!}
C {sg13g2_pr/rppd.sym} 1300 1060 0 0 {name=pp_rp w=1e-06 l=2.82e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1030 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1300 1090 0 0 {name=l161 lab=gpp}
C {sg13g2_pr/rppd.sym} 1560 1060 0 0 {name=pp_rn w=1e-06 l=2.82e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1030 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1560 1090 0 0 {name=l163 lab=gpn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1060 0 0 {name=mtail l=0.5u w=10u ng=1 m=180 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1030 0 0 {name=l164 lab=sm}
C {lab_pin.sym} 1800 1060 0 1 {name=l165 lab=iref}
C {lab_pin.sym} 1840 1090 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1840 1060 0 0 {name=l167 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=mainp l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l168 lab=outn}
C {lab_pin.sym} -20 1260 0 1 {name=l169 lab=gmp}
C {lab_pin.sym} 20 1290 0 0 {name=l170 lab=sm}
C {lab_pin.sym} 20 1260 0 0 {name=l171 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=mainn l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l172 lab=outp}
C {lab_pin.sym} 240 1260 0 1 {name=l173 lab=gmn}
C {lab_pin.sym} 280 1290 0 0 {name=l174 lab=sm}
C {lab_pin.sym} 280 1260 0 0 {name=l175 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=ptail0 l=0.5u w=10u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l176 lab=pl0}
C {lab_pin.sym} 500 1260 0 1 {name=l177 lab=iref}
C {lab_pin.sym} 540 1290 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 540 1260 0 0 {name=l179 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1260 0 0 {name=psw0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l180 lab=sp}
C {lab_pin.sym} 760 1260 0 1 {name=l181 lab=de0}
C {lab_pin.sym} 800 1290 0 0 {name=l182 lab=pl0}
C {lab_pin.sym} 800 1260 0 0 {name=l183 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=ptail1 l=0.5u w=10u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l184 lab=pl1}
C {lab_pin.sym} 1020 1260 0 1 {name=l185 lab=iref}
C {lab_pin.sym} 1060 1290 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1060 1260 0 0 {name=l187 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1260 0 0 {name=psw1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l188 lab=sp}
C {lab_pin.sym} 1280 1260 0 1 {name=l189 lab=de1}
C {lab_pin.sym} 1320 1290 0 0 {name=l190 lab=pl1}
C {lab_pin.sym} 1320 1260 0 0 {name=l191 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=ptail2 l=0.5u w=10u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l192 lab=pl2}
C {lab_pin.sym} 1540 1260 0 1 {name=l193 lab=iref}
C {lab_pin.sym} 1580 1290 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1580 1260 0 0 {name=l195 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1260 0 0 {name=psw2 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 0 {name=l196 lab=sp}
C {lab_pin.sym} 1800 1260 0 1 {name=l197 lab=de2}
C {lab_pin.sym} 1840 1290 0 0 {name=l198 lab=pl2}
C {lab_pin.sym} 1840 1260 0 0 {name=l199 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=postp l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l200 lab=outp}
C {lab_pin.sym} -20 1460 0 1 {name=l201 lab=gpp}
C {lab_pin.sym} 20 1490 0 0 {name=l202 lab=sp}
C {lab_pin.sym} 20 1460 0 0 {name=l203 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1460 0 0 {name=postn l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l204 lab=outn}
C {lab_pin.sym} 240 1460 0 1 {name=l205 lab=gpn}
C {lab_pin.sym} 280 1490 0 0 {name=l206 lab=sp}
C {lab_pin.sym} 280 1460 0 0 {name=l207 lab=sub!}
C {sg13g2_pr/rppd.sym} 520 1460 0 0 {name=rtp w=1e-05 l=1.74e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1430 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 520 1490 0 0 {name=l209 lab=outp}
C {sg13g2_pr/rppd.sym} 780 1460 0 0 {name=rtn w=1e-05 l=1.74e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1430 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 780 1490 0 0 {name=l211 lab=outn}
