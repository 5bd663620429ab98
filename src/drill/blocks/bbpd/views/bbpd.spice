* bbpd: full-rate bang-bang (Alexander) phase detector from CML latches. Rendered from
* params.json by drill.blocks.bbpd.netlist (simulation form); do not edit.
* Data sampled on the rising clock edge (FF d1), edge on the falling edge (FF e1), both
* retimed on the rising edge (d2, e2): q1 = D(n), q3 = D(n-1), q4 = E(n-1/2).
* up = q3 xor q4 (clock late), dn = q1 xor q4 (clock early); qp/qn = q1.
.subckt bbpd vdd vss dp dn clkp clkn upp upn dnp dnn qp qn iref
* bias: reference diode fed by the iref pin; every tail mirrors it
Xref iref iref vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
* the two samplers (the only latches on the line) use larger pairs for their offset and
* twice the tail current at half the load for a faster regeneration
* latch d1m: transparent while clkn is high
Xd1m_tl d1m_t iref vss vss sg13_lv_nmos w=112u l=0.5u ng=28 m=1
Xd1m_ck1 d1m_st clkn d1m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd1m_ck2 d1m_sx clkp d1m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd1m_tr1 d1mn dp d1m_st vss sg13_lv_nmos w=20u l=0.18u ng=8 m=1
Xd1m_tr2 d1mp dn d1m_st vss sg13_lv_nmos w=20u l=0.18u ng=8 m=1
Xd1m_cx1 d1mn d1mp d1m_sx vss sg13_lv_nmos w=14u l=0.13u ng=4 m=1
Xd1m_cx2 d1mp d1mn d1m_sx vss sg13_lv_nmos w=14u l=0.13u ng=4 m=1
Xd1m_rl1 vdd d1mn vss rppd w=2u l=3.8u m=1 b=0
Xd1m_rl2 vdd d1mp vss rppd w=2u l=3.8u m=1 b=0
* latch d1s: transparent while clkp is high
Xd1s_tl d1s_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xd1s_ck1 d1s_st clkp d1s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd1s_ck2 d1s_sx clkn d1s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd1s_tr1 qn d1mp d1s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xd1s_tr2 qp d1mn d1s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xd1s_cx1 qn qp d1s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xd1s_cx2 qp qn d1s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xd1s_rl1 vdd qn vss rppd w=2u l=3.9u m=1 b=0
Xd1s_rl2 vdd qp vss rppd w=2u l=3.9u m=1 b=0
* latch d2m: transparent while clkn is high
Xd2m_tl d2m_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xd2m_ck1 d2m_st clkn d2m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd2m_ck2 d2m_sx clkp d2m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd2m_tr1 d2mn qp d2m_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xd2m_tr2 d2mp qn d2m_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xd2m_cx1 d2mn d2mp d2m_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xd2m_cx2 d2mp d2mn d2m_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xd2m_rl1 vdd d2mn vss rppd w=2u l=3.9u m=1 b=0
Xd2m_rl2 vdd d2mp vss rppd w=2u l=3.9u m=1 b=0
* latch d2s: transparent while clkp is high
Xd2s_tl d2s_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xd2s_ck1 d2s_st clkp d2s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd2s_ck2 d2s_sx clkn d2s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xd2s_tr1 q3n d2mp d2s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xd2s_tr2 q3p d2mn d2s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xd2s_cx1 q3n q3p d2s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xd2s_cx2 q3p q3n d2s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xd2s_rl1 vdd q3n vss rppd w=2u l=3.9u m=1 b=0
Xd2s_rl2 vdd q3p vss rppd w=2u l=3.9u m=1 b=0
* latch e1m: transparent while clkp is high
Xe1m_tl e1m_t iref vss vss sg13_lv_nmos w=112u l=0.5u ng=28 m=1
Xe1m_ck1 e1m_st clkp e1m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe1m_ck2 e1m_sx clkn e1m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe1m_tr1 e1mn dp e1m_st vss sg13_lv_nmos w=20u l=0.18u ng=8 m=1
Xe1m_tr2 e1mp dn e1m_st vss sg13_lv_nmos w=20u l=0.18u ng=8 m=1
Xe1m_cx1 e1mn e1mp e1m_sx vss sg13_lv_nmos w=14u l=0.13u ng=4 m=1
Xe1m_cx2 e1mp e1mn e1m_sx vss sg13_lv_nmos w=14u l=0.13u ng=4 m=1
Xe1m_rl1 vdd e1mn vss rppd w=2u l=3.8u m=1 b=0
Xe1m_rl2 vdd e1mp vss rppd w=2u l=3.8u m=1 b=0
* latch e1s: transparent while clkn is high
Xe1s_tl e1s_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xe1s_ck1 e1s_st clkn e1s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe1s_ck2 e1s_sx clkp e1s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe1s_tr1 q2n e1mp e1s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xe1s_tr2 q2p e1mn e1s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xe1s_cx1 q2n q2p e1s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xe1s_cx2 q2p q2n e1s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xe1s_rl1 vdd q2n vss rppd w=2u l=3.9u m=1 b=0
Xe1s_rl2 vdd q2p vss rppd w=2u l=3.9u m=1 b=0
* latch e2m: transparent while clkn is high
Xe2m_tl e2m_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xe2m_ck1 e2m_st clkn e2m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe2m_ck2 e2m_sx clkp e2m_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe2m_tr1 e2mn q2p e2m_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xe2m_tr2 e2mp q2n e2m_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xe2m_cx1 e2mn e2mp e2m_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xe2m_cx2 e2mp e2mn e2m_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xe2m_rl1 vdd e2mn vss rppd w=2u l=3.9u m=1 b=0
Xe2m_rl2 vdd e2mp vss rppd w=2u l=3.9u m=1 b=0
* latch e2s: transparent while clkp is high
Xe2s_tl e2s_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xe2s_ck1 e2s_st clkp e2s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe2s_ck2 e2s_sx clkn e2s_t vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xe2s_tr1 q4n e2mp e2s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xe2s_tr2 q4p e2mn e2s_st vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
Xe2s_cx1 q4n q4p e2s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xe2s_cx2 q4p q4n e2s_sx vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xe2s_rl1 e2top q4n vss rppd w=2u l=3.9u m=1 b=0
Xe2s_rl2 e2top q4p vss rppd w=2u l=3.9u m=1 b=0
* the edge word's level shift: one rppd carries e2s's tail current, lowering q4's common
* mode so it can drive the XORs' bottom pairs under the top pairs
Xshift vdd e2top vss rppd w=1.4u l=1u m=2 b=0
* xor xup: upp = (q3p xor q4p)
Xxup_tl xup_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xxup_b1 xup_x1 q4p xup_t vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxup_b2 xup_x2 q4n xup_t vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxup_a1 upp q3p xup_x1 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxup_a2 upn q3n xup_x1 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxup_a3 upn q3p xup_x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxup_a4 upp q3n xup_x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxup_rl1 vdd upn vss rppd w=2u l=3.9u m=1 b=0
Xxup_rl2 vdd upp vss rppd w=2u l=3.9u m=1 b=0
* xor xdn: dnp = (qp xor q4p)
Xxdn_tl xdn_t iref vss vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1
Xxdn_b1 xdn_x1 q4p xdn_t vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxdn_b2 xdn_x2 q4n xdn_t vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxdn_a1 dnp qp xdn_x1 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxdn_a2 dnn qn xdn_x1 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxdn_a3 dnn qp xdn_x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxdn_a4 dnp qn xdn_x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
Xxdn_rl1 vdd dnn vss rppd w=2u l=3.9u m=1 b=0
Xxdn_rl2 vdd dnp vss rppd w=2u l=3.9u m=1 b=0
.ends bbpd
