v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: rendered from params.json by drill.blocks.bbpd.views; do not edit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=vdd}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=vss}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=dp}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=dn}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=clkp}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=clkn}
C {iopin.sym} 720 -80 0 0 {name=p6 lab=upp}
C {iopin.sym} 840 -80 0 0 {name=p7 lab=upn}
C {iopin.sym} 960 -80 0 0 {name=p8 lab=dnp}
C {iopin.sym} 1080 -80 0 0 {name=p9 lab=dnn}
C {iopin.sym} 1200 -80 0 0 {name=p10 lab=qp}
C {iopin.sym} 1320 -80 0 0 {name=p11 lab=qn}
C {iopin.sym} 1440 -80 0 0 {name=p12 lab=iref}
C {sg13g2_pr/sub.sym} -200 -80 0 0 {name=lsub lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=ref l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=iref}
C {lab_pin.sym} -20 60 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=d1m_tl l=0.5u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l4 lab=d1m_t}
C {lab_pin.sym} 240 60 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 280 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l7 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=d1m_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l8 lab=d1m_st}
C {lab_pin.sym} 500 60 0 1 {name=l9 lab=clkn}
C {lab_pin.sym} 540 90 0 0 {name=l10 lab=d1m_t}
C {lab_pin.sym} 540 60 0 0 {name=l11 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=d1m_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=d1m_sx}
C {lab_pin.sym} 760 60 0 1 {name=l13 lab=clkp}
C {lab_pin.sym} 800 90 0 0 {name=l14 lab=d1m_t}
C {lab_pin.sym} 800 60 0 0 {name=l15 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=d1m_tr1 l=0.18u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l16 lab=d1mn}
C {lab_pin.sym} 1020 60 0 1 {name=l17 lab=dp}
C {lab_pin.sym} 1060 90 0 0 {name=l18 lab=d1m_st}
C {lab_pin.sym} 1060 60 0 0 {name=l19 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=d1m_tr2 l=0.18u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 lab=d1mp}
C {lab_pin.sym} 1280 60 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 1320 90 0 0 {name=l22 lab=d1m_st}
C {lab_pin.sym} 1320 60 0 0 {name=l23 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=d1m_cx1 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l24 lab=d1mn}
C {lab_pin.sym} 1540 60 0 1 {name=l25 lab=d1mp}
C {lab_pin.sym} 1580 90 0 0 {name=l26 lab=d1m_sx}
C {lab_pin.sym} 1580 60 0 0 {name=l27 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 0 {name=d1m_cx2 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 lab=d1mp}
C {lab_pin.sym} 1800 60 0 1 {name=l29 lab=d1mn}
C {lab_pin.sym} 1840 90 0 0 {name=l30 lab=d1m_sx}
C {lab_pin.sym} 1840 60 0 0 {name=l31 lab=sub!}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=d1m_rl1 w=2e-06 l=3.8e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l33 lab=d1mn}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=d1m_rl2 w=2e-06 l=3.8e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 260 290 0 0 {name=l35 lab=d1mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=d1s_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l36 lab=d1s_t}
C {lab_pin.sym} 500 260 0 1 {name=l37 lab=iref}
C {lab_pin.sym} 540 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l39 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=d1s_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l40 lab=d1s_st}
C {lab_pin.sym} 760 260 0 1 {name=l41 lab=clkp}
C {lab_pin.sym} 800 290 0 0 {name=l42 lab=d1s_t}
C {lab_pin.sym} 800 260 0 0 {name=l43 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=d1s_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l44 lab=d1s_sx}
C {lab_pin.sym} 1020 260 0 1 {name=l45 lab=clkn}
C {lab_pin.sym} 1060 290 0 0 {name=l46 lab=d1s_t}
C {lab_pin.sym} 1060 260 0 0 {name=l47 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=d1s_tr1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l48 lab=qn}
C {lab_pin.sym} 1280 260 0 1 {name=l49 lab=d1mp}
C {lab_pin.sym} 1320 290 0 0 {name=l50 lab=d1s_st}
C {lab_pin.sym} 1320 260 0 0 {name=l51 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=d1s_tr2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l52 lab=qp}
C {lab_pin.sym} 1540 260 0 1 {name=l53 lab=d1mn}
C {lab_pin.sym} 1580 290 0 0 {name=l54 lab=d1s_st}
C {lab_pin.sym} 1580 260 0 0 {name=l55 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=d1s_cx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l56 lab=qn}
C {lab_pin.sym} 1800 260 0 1 {name=l57 lab=qp}
C {lab_pin.sym} 1840 290 0 0 {name=l58 lab=d1s_sx}
C {lab_pin.sym} 1840 260 0 0 {name=l59 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=d1s_cx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l60 lab=qp}
C {lab_pin.sym} -20 460 0 1 {name=l61 lab=qn}
C {lab_pin.sym} 20 490 0 0 {name=l62 lab=d1s_sx}
C {lab_pin.sym} 20 460 0 0 {name=l63 lab=sub!}
C {sg13g2_pr/rppd.sym} 260 460 0 0 {name=d1s_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 430 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 260 490 0 0 {name=l65 lab=qn}
C {sg13g2_pr/rppd.sym} 520 460 0 0 {name=d1s_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 430 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 520 490 0 0 {name=l67 lab=qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=d2m_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l68 lab=d2m_t}
C {lab_pin.sym} 760 460 0 1 {name=l69 lab=iref}
C {lab_pin.sym} 800 490 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 800 460 0 0 {name=l71 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=d2m_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l72 lab=d2m_st}
C {lab_pin.sym} 1020 460 0 1 {name=l73 lab=clkn}
C {lab_pin.sym} 1060 490 0 0 {name=l74 lab=d2m_t}
C {lab_pin.sym} 1060 460 0 0 {name=l75 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=d2m_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l76 lab=d2m_sx}
C {lab_pin.sym} 1280 460 0 1 {name=l77 lab=clkp}
C {lab_pin.sym} 1320 490 0 0 {name=l78 lab=d2m_t}
C {lab_pin.sym} 1320 460 0 0 {name=l79 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=d2m_tr1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l80 lab=d2mn}
C {lab_pin.sym} 1540 460 0 1 {name=l81 lab=qp}
C {lab_pin.sym} 1580 490 0 0 {name=l82 lab=d2m_st}
C {lab_pin.sym} 1580 460 0 0 {name=l83 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 460 0 0 {name=d2m_tr2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 430 0 0 {name=l84 lab=d2mp}
C {lab_pin.sym} 1800 460 0 1 {name=l85 lab=qn}
C {lab_pin.sym} 1840 490 0 0 {name=l86 lab=d2m_st}
C {lab_pin.sym} 1840 460 0 0 {name=l87 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=d2m_cx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l88 lab=d2mn}
C {lab_pin.sym} -20 660 0 1 {name=l89 lab=d2mp}
C {lab_pin.sym} 20 690 0 0 {name=l90 lab=d2m_sx}
C {lab_pin.sym} 20 660 0 0 {name=l91 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=d2m_cx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l92 lab=d2mp}
C {lab_pin.sym} 240 660 0 1 {name=l93 lab=d2mn}
C {lab_pin.sym} 280 690 0 0 {name=l94 lab=d2m_sx}
C {lab_pin.sym} 280 660 0 0 {name=l95 lab=sub!}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=d2m_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 520 690 0 0 {name=l97 lab=d2mn}
C {sg13g2_pr/rppd.sym} 780 660 0 0 {name=d2m_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 630 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 780 690 0 0 {name=l99 lab=d2mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=d2s_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l100 lab=d2s_t}
C {lab_pin.sym} 1020 660 0 1 {name=l101 lab=iref}
C {lab_pin.sym} 1060 690 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l103 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=d2s_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l104 lab=d2s_st}
C {lab_pin.sym} 1280 660 0 1 {name=l105 lab=clkp}
C {lab_pin.sym} 1320 690 0 0 {name=l106 lab=d2s_t}
C {lab_pin.sym} 1320 660 0 0 {name=l107 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=d2s_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l108 lab=d2s_sx}
C {lab_pin.sym} 1540 660 0 1 {name=l109 lab=clkn}
C {lab_pin.sym} 1580 690 0 0 {name=l110 lab=d2s_t}
C {lab_pin.sym} 1580 660 0 0 {name=l111 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=d2s_tr1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l112 lab=q3n}
C {lab_pin.sym} 1800 660 0 1 {name=l113 lab=d2mp}
C {lab_pin.sym} 1840 690 0 0 {name=l114 lab=d2s_st}
C {lab_pin.sym} 1840 660 0 0 {name=l115 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=d2s_tr2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l116 lab=q3p}
C {lab_pin.sym} -20 860 0 1 {name=l117 lab=d2mn}
C {lab_pin.sym} 20 890 0 0 {name=l118 lab=d2s_st}
C {lab_pin.sym} 20 860 0 0 {name=l119 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=d2s_cx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l120 lab=q3n}
C {lab_pin.sym} 240 860 0 1 {name=l121 lab=q3p}
C {lab_pin.sym} 280 890 0 0 {name=l122 lab=d2s_sx}
C {lab_pin.sym} 280 860 0 0 {name=l123 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=d2s_cx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l124 lab=q3p}
C {lab_pin.sym} 500 860 0 1 {name=l125 lab=q3n}
C {lab_pin.sym} 540 890 0 0 {name=l126 lab=d2s_sx}
C {lab_pin.sym} 540 860 0 0 {name=l127 lab=sub!}
C {sg13g2_pr/rppd.sym} 780 860 0 0 {name=d2s_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 830 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 780 890 0 0 {name=l129 lab=q3n}
C {sg13g2_pr/rppd.sym} 1040 860 0 0 {name=d2s_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 830 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1040 890 0 0 {name=l131 lab=q3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=e1m_tl l=0.5u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l132 lab=e1m_t}
C {lab_pin.sym} 1280 860 0 1 {name=l133 lab=iref}
C {lab_pin.sym} 1320 890 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1320 860 0 0 {name=l135 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=e1m_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l136 lab=e1m_st}
C {lab_pin.sym} 1540 860 0 1 {name=l137 lab=clkp}
C {lab_pin.sym} 1580 890 0 0 {name=l138 lab=e1m_t}
C {lab_pin.sym} 1580 860 0 0 {name=l139 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 860 0 0 {name=e1m_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 830 0 0 {name=l140 lab=e1m_sx}
C {lab_pin.sym} 1800 860 0 1 {name=l141 lab=clkn}
C {lab_pin.sym} 1840 890 0 0 {name=l142 lab=e1m_t}
C {lab_pin.sym} 1840 860 0 0 {name=l143 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=e1m_tr1 l=0.18u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l144 lab=e1mn}
C {lab_pin.sym} -20 1060 0 1 {name=l145 lab=dp}
C {lab_pin.sym} 20 1090 0 0 {name=l146 lab=e1m_st}
C {lab_pin.sym} 20 1060 0 0 {name=l147 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1060 0 0 {name=e1m_tr2 l=0.18u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 0 {name=l148 lab=e1mp}
C {lab_pin.sym} 240 1060 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 280 1090 0 0 {name=l150 lab=e1m_st}
C {lab_pin.sym} 280 1060 0 0 {name=l151 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=e1m_cx1 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l152 lab=e1mn}
C {lab_pin.sym} 500 1060 0 1 {name=l153 lab=e1mp}
C {lab_pin.sym} 540 1090 0 0 {name=l154 lab=e1m_sx}
C {lab_pin.sym} 540 1060 0 0 {name=l155 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1060 0 0 {name=e1m_cx2 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l156 lab=e1mp}
C {lab_pin.sym} 760 1060 0 1 {name=l157 lab=e1mn}
C {lab_pin.sym} 800 1090 0 0 {name=l158 lab=e1m_sx}
C {lab_pin.sym} 800 1060 0 0 {name=l159 lab=sub!}
C {sg13g2_pr/rppd.sym} 1040 1060 0 0 {name=e1m_rl1 w=2e-06 l=3.8e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1030 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1040 1090 0 0 {name=l161 lab=e1mn}
C {sg13g2_pr/rppd.sym} 1300 1060 0 0 {name=e1m_rl2 w=2e-06 l=3.8e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1030 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1300 1090 0 0 {name=l163 lab=e1mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1060 0 0 {name=e1s_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 0 {name=l164 lab=e1s_t}
C {lab_pin.sym} 1540 1060 0 1 {name=l165 lab=iref}
C {lab_pin.sym} 1580 1090 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1580 1060 0 0 {name=l167 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1060 0 0 {name=e1s_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1030 0 0 {name=l168 lab=e1s_st}
C {lab_pin.sym} 1800 1060 0 1 {name=l169 lab=clkn}
C {lab_pin.sym} 1840 1090 0 0 {name=l170 lab=e1s_t}
C {lab_pin.sym} 1840 1060 0 0 {name=l171 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=e1s_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l172 lab=e1s_sx}
C {lab_pin.sym} -20 1260 0 1 {name=l173 lab=clkp}
C {lab_pin.sym} 20 1290 0 0 {name=l174 lab=e1s_t}
C {lab_pin.sym} 20 1260 0 0 {name=l175 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=e1s_tr1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l176 lab=q2n}
C {lab_pin.sym} 240 1260 0 1 {name=l177 lab=e1mp}
C {lab_pin.sym} 280 1290 0 0 {name=l178 lab=e1s_st}
C {lab_pin.sym} 280 1260 0 0 {name=l179 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=e1s_tr2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l180 lab=q2p}
C {lab_pin.sym} 500 1260 0 1 {name=l181 lab=e1mn}
C {lab_pin.sym} 540 1290 0 0 {name=l182 lab=e1s_st}
C {lab_pin.sym} 540 1260 0 0 {name=l183 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1260 0 0 {name=e1s_cx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l184 lab=q2n}
C {lab_pin.sym} 760 1260 0 1 {name=l185 lab=q2p}
C {lab_pin.sym} 800 1290 0 0 {name=l186 lab=e1s_sx}
C {lab_pin.sym} 800 1260 0 0 {name=l187 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=e1s_cx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l188 lab=q2p}
C {lab_pin.sym} 1020 1260 0 1 {name=l189 lab=q2n}
C {lab_pin.sym} 1060 1290 0 0 {name=l190 lab=e1s_sx}
C {lab_pin.sym} 1060 1260 0 0 {name=l191 lab=sub!}
C {sg13g2_pr/rppd.sym} 1300 1260 0 0 {name=e1s_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1230 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1300 1290 0 0 {name=l193 lab=q2n}
C {sg13g2_pr/rppd.sym} 1560 1260 0 0 {name=e1s_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1230 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1560 1290 0 0 {name=l195 lab=q2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1260 0 0 {name=e2m_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 0 {name=l196 lab=e2m_t}
C {lab_pin.sym} 1800 1260 0 1 {name=l197 lab=iref}
C {lab_pin.sym} 1840 1290 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1840 1260 0 0 {name=l199 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=e2m_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l200 lab=e2m_st}
C {lab_pin.sym} -20 1460 0 1 {name=l201 lab=clkn}
C {lab_pin.sym} 20 1490 0 0 {name=l202 lab=e2m_t}
C {lab_pin.sym} 20 1460 0 0 {name=l203 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1460 0 0 {name=e2m_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l204 lab=e2m_sx}
C {lab_pin.sym} 240 1460 0 1 {name=l205 lab=clkp}
C {lab_pin.sym} 280 1490 0 0 {name=l206 lab=e2m_t}
C {lab_pin.sym} 280 1460 0 0 {name=l207 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1460 0 0 {name=e2m_tr1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l208 lab=e2mn}
C {lab_pin.sym} 500 1460 0 1 {name=l209 lab=q2p}
C {lab_pin.sym} 540 1490 0 0 {name=l210 lab=e2m_st}
C {lab_pin.sym} 540 1460 0 0 {name=l211 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1460 0 0 {name=e2m_tr2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1430 0 0 {name=l212 lab=e2mp}
C {lab_pin.sym} 760 1460 0 1 {name=l213 lab=q2n}
C {lab_pin.sym} 800 1490 0 0 {name=l214 lab=e2m_st}
C {lab_pin.sym} 800 1460 0 0 {name=l215 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1460 0 0 {name=e2m_cx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l216 lab=e2mn}
C {lab_pin.sym} 1020 1460 0 1 {name=l217 lab=e2mp}
C {lab_pin.sym} 1060 1490 0 0 {name=l218 lab=e2m_sx}
C {lab_pin.sym} 1060 1460 0 0 {name=l219 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1460 0 0 {name=e2m_cx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l220 lab=e2mp}
C {lab_pin.sym} 1280 1460 0 1 {name=l221 lab=e2mn}
C {lab_pin.sym} 1320 1490 0 0 {name=l222 lab=e2m_sx}
C {lab_pin.sym} 1320 1460 0 0 {name=l223 lab=sub!}
C {sg13g2_pr/rppd.sym} 1560 1460 0 0 {name=e2m_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1430 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1560 1490 0 0 {name=l225 lab=e2mn}
C {sg13g2_pr/rppd.sym} 1820 1460 0 0 {name=e2m_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1430 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1820 1490 0 0 {name=l227 lab=e2mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=e2s_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l228 lab=e2s_t}
C {lab_pin.sym} -20 1660 0 1 {name=l229 lab=iref}
C {lab_pin.sym} 20 1690 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 20 1660 0 0 {name=l231 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1660 0 0 {name=e2s_ck1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1630 0 0 {name=l232 lab=e2s_st}
C {lab_pin.sym} 240 1660 0 1 {name=l233 lab=clkp}
C {lab_pin.sym} 280 1690 0 0 {name=l234 lab=e2s_t}
C {lab_pin.sym} 280 1660 0 0 {name=l235 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1660 0 0 {name=e2s_ck2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l236 lab=e2s_sx}
C {lab_pin.sym} 500 1660 0 1 {name=l237 lab=clkn}
C {lab_pin.sym} 540 1690 0 0 {name=l238 lab=e2s_t}
C {lab_pin.sym} 540 1660 0 0 {name=l239 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1660 0 0 {name=e2s_tr1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1630 0 0 {name=l240 lab=q4n}
C {lab_pin.sym} 760 1660 0 1 {name=l241 lab=e2mp}
C {lab_pin.sym} 800 1690 0 0 {name=l242 lab=e2s_st}
C {lab_pin.sym} 800 1660 0 0 {name=l243 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=e2s_tr2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l244 lab=q4p}
C {lab_pin.sym} 1020 1660 0 1 {name=l245 lab=e2mn}
C {lab_pin.sym} 1060 1690 0 0 {name=l246 lab=e2s_st}
C {lab_pin.sym} 1060 1660 0 0 {name=l247 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1660 0 0 {name=e2s_cx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1630 0 0 {name=l248 lab=q4n}
C {lab_pin.sym} 1280 1660 0 1 {name=l249 lab=q4p}
C {lab_pin.sym} 1320 1690 0 0 {name=l250 lab=e2s_sx}
C {lab_pin.sym} 1320 1660 0 0 {name=l251 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1660 0 0 {name=e2s_cx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1630 0 0 {name=l252 lab=q4p}
C {lab_pin.sym} 1540 1660 0 1 {name=l253 lab=q4n}
C {lab_pin.sym} 1580 1690 0 0 {name=l254 lab=e2s_sx}
C {lab_pin.sym} 1580 1660 0 0 {name=l255 lab=sub!}
C {sg13g2_pr/rppd.sym} 1820 1660 0 0 {name=e2s_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1630 0 0 {name=l256 lab=e2top}
C {lab_pin.sym} 1820 1690 0 0 {name=l257 lab=q4n}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=e2s_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1830 0 0 {name=l258 lab=e2top}
C {lab_pin.sym} 0 1890 0 0 {name=l259 lab=q4p}
C {sg13g2_pr/rppd.sym} 260 1860 0 0 {name=shift w=1.4e-06 l=1e-06 model=rppd body=sub! spiceprefix=X b=0 m=2}
C {lab_pin.sym} 260 1830 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 260 1890 0 0 {name=l261 lab=e2top}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1860 0 0 {name=xup_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1830 0 0 {name=l262 lab=xup_t}
C {lab_pin.sym} 500 1860 0 1 {name=l263 lab=iref}
C {lab_pin.sym} 540 1890 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 540 1860 0 0 {name=l265 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1860 0 0 {name=xup_b1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1830 0 0 {name=l266 lab=xup_x1}
C {lab_pin.sym} 760 1860 0 1 {name=l267 lab=q4p}
C {lab_pin.sym} 800 1890 0 0 {name=l268 lab=xup_t}
C {lab_pin.sym} 800 1860 0 0 {name=l269 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1860 0 0 {name=xup_b2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l270 lab=xup_x2}
C {lab_pin.sym} 1020 1860 0 1 {name=l271 lab=q4n}
C {lab_pin.sym} 1060 1890 0 0 {name=l272 lab=xup_t}
C {lab_pin.sym} 1060 1860 0 0 {name=l273 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1860 0 0 {name=xup_a1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 0 {name=l274 lab=upp}
C {lab_pin.sym} 1280 1860 0 1 {name=l275 lab=q3p}
C {lab_pin.sym} 1320 1890 0 0 {name=l276 lab=xup_x1}
C {lab_pin.sym} 1320 1860 0 0 {name=l277 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1860 0 0 {name=xup_a2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1830 0 0 {name=l278 lab=upn}
C {lab_pin.sym} 1540 1860 0 1 {name=l279 lab=q3n}
C {lab_pin.sym} 1580 1890 0 0 {name=l280 lab=xup_x1}
C {lab_pin.sym} 1580 1860 0 0 {name=l281 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1860 0 0 {name=xup_a3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1830 0 0 {name=l282 lab=upn}
C {lab_pin.sym} 1800 1860 0 1 {name=l283 lab=q3p}
C {lab_pin.sym} 1840 1890 0 0 {name=l284 lab=xup_x2}
C {lab_pin.sym} 1840 1860 0 0 {name=l285 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=xup_a4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l286 lab=upp}
C {lab_pin.sym} -20 2060 0 1 {name=l287 lab=q3n}
C {lab_pin.sym} 20 2090 0 0 {name=l288 lab=xup_x2}
C {lab_pin.sym} 20 2060 0 0 {name=l289 lab=sub!}
C {sg13g2_pr/rppd.sym} 260 2060 0 0 {name=xup_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2030 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 260 2090 0 0 {name=l291 lab=upn}
C {sg13g2_pr/rppd.sym} 520 2060 0 0 {name=xup_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2030 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 520 2090 0 0 {name=l293 lab=upp}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2060 0 0 {name=xdn_tl l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2030 0 0 {name=l294 lab=xdn_t}
C {lab_pin.sym} 760 2060 0 1 {name=l295 lab=iref}
C {lab_pin.sym} 800 2090 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 800 2060 0 0 {name=l297 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2060 0 0 {name=xdn_b1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l298 lab=xdn_x1}
C {lab_pin.sym} 1020 2060 0 1 {name=l299 lab=q4p}
C {lab_pin.sym} 1060 2090 0 0 {name=l300 lab=xdn_t}
C {lab_pin.sym} 1060 2060 0 0 {name=l301 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2060 0 0 {name=xdn_b2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 0 {name=l302 lab=xdn_x2}
C {lab_pin.sym} 1280 2060 0 1 {name=l303 lab=q4n}
C {lab_pin.sym} 1320 2090 0 0 {name=l304 lab=xdn_t}
C {lab_pin.sym} 1320 2060 0 0 {name=l305 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2060 0 0 {name=xdn_a1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2030 0 0 {name=l306 lab=dnp}
C {lab_pin.sym} 1540 2060 0 1 {name=l307 lab=qp}
C {lab_pin.sym} 1580 2090 0 0 {name=l308 lab=xdn_x1}
C {lab_pin.sym} 1580 2060 0 0 {name=l309 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2060 0 0 {name=xdn_a2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2030 0 0 {name=l310 lab=dnn}
C {lab_pin.sym} 1800 2060 0 1 {name=l311 lab=qn}
C {lab_pin.sym} 1840 2090 0 0 {name=l312 lab=xdn_x1}
C {lab_pin.sym} 1840 2060 0 0 {name=l313 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=xdn_a3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l314 lab=dnn}
C {lab_pin.sym} -20 2260 0 1 {name=l315 lab=qp}
C {lab_pin.sym} 20 2290 0 0 {name=l316 lab=xdn_x2}
C {lab_pin.sym} 20 2260 0 0 {name=l317 lab=sub!}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2260 0 0 {name=xdn_a4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2230 0 0 {name=l318 lab=dnp}
C {lab_pin.sym} 240 2260 0 1 {name=l319 lab=qn}
C {lab_pin.sym} 280 2290 0 0 {name=l320 lab=xdn_x2}
C {lab_pin.sym} 280 2260 0 0 {name=l321 lab=sub!}
C {sg13g2_pr/rppd.sym} 520 2260 0 0 {name=xdn_rl1 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2230 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 520 2290 0 0 {name=l323 lab=dnn}
C {sg13g2_pr/rppd.sym} 780 2260 0 0 {name=xdn_rl2 w=2e-06 l=3.9e-06 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2230 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 780 2290 0 0 {name=l325 lab=dnp}
