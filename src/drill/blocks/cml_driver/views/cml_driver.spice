* cml_driver: 5 Gb/s CML driver, two-tap de-emphasis. Rendered from params.json by
* drill.blocks.cml_driver.netlist (simulation form); do not edit.
.subckt cml_driver vdd vss dp dn clkp clkn outp outn iref de0 de1 de2
* bias: reference diode fed by the iref pin; every tail is a multiple of the unit device
Xref iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=2
* FF1 retimes the data (captures on the clkp rising edge): q1 = d[n]
* latch m1: tracks dp/dn while clkn is high, holds while clkp is high
Xm1_tail m1_s iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=18
Xm1_ckt m1_a clkn m1_s vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xm1_ckh m1_b clkp m1_s vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xm1_inp m1n dp m1_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm1_inn m1p dn m1_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm1_hp m1n m1p m1_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm1_hn m1p m1n m1_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm1_rp vdd m1p vss rppd w=1u l=2.1u m=1 b=0
Xm1_rn vdd m1n vss rppd w=1u l=2.1u m=1 b=0
* latch s1: tracks m1p/m1n while clkp is high, holds while clkn is high
Xs1_tail s1_s iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=32
Xs1_ckt s1_a clkp s1_s vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
Xs1_ckh s1_b clkn s1_s vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
Xs1_inp q1n m1p s1_a vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xs1_inn q1p m1n s1_a vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xs1_hp q1n q1p s1_b vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xs1_hn q1p q1n s1_b vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xs1_rp vdd q1p vss rppd w=1.5u l=2.05u m=1 b=0
Xs1_rn vdd q1n vss rppd w=1.5u l=2.05u m=1 b=0
* FF2 delays the main pre-driver's output (gm = q1, one buffer later) by one UI: q2 = d[n-1];
* q1 then loads only the main pre-driver
* latch m2: tracks gmp/gmn while clkn is high, holds while clkp is high
Xm2_tail m2_s iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=12
Xm2_ckt m2_a clkn m2_s vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xm2_ckh m2_b clkp m2_s vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xm2_inp m2n gmp m2_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm2_inn m2p gmn m2_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm2_hp m2n m2p m2_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm2_hn m2p m2n m2_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xm2_rp vdd m2p vss rppd w=1u l=3.3u m=1 b=0
Xm2_rn vdd m2n vss rppd w=1u l=3.3u m=1 b=0
* latch s2: tracks m2p/m2n while clkp is high, holds while clkn is high
Xs2_tail s2_s iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=12
Xs2_ckt s2_a clkp s2_s vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xs2_ckh s2_b clkn s2_s vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xs2_inp q2n m2p s2_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xs2_inn q2p m2n s2_a vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xs2_hp q2n q2p s2_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xs2_hn q2p q2n s2_b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xs2_rp vdd q2p vss rppd w=1u l=3.3u m=1 b=0
Xs2_rn vdd q2n vss rppd w=1u l=3.3u m=1 b=0
* pre-drivers: CML buffers sized for the output pairs' gate load
Xpm_tail pm_s iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=48
Xpm_inp gmn q1p pm_s vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
Xpm_inn gmp q1n pm_s vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
Xpm_rp vdd gmp vss rppd w=4u l=2.5u m=1 b=0
Xpm_rn vdd gmn vss rppd w=4u l=2.5u m=1 b=0
Xpp_tail pp_s iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=12
Xpp_inp gpn q2p pp_s vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xpp_inn gpp q2n pp_s vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xpp_rp vdd gpp vss rppd w=1u l=2.82u m=1 b=0
Xpp_rn vdd gpn vss rppd w=1u l=2.82u m=1 b=0
* main tap: d[n] = 1 pulls outn down (outp - outn > 0)
Xmtail sm iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=180
Xmainp outn gmp sm vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1
Xmainn outp gmn sm vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1
* post tap subtracts the delayed bit: d[n-1] = 1 pulls outp down; leg k on when de_k = 1
Xptail0 pl0 iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=10
Xpsw0 sp de0 pl0 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Xptail1 pl1 iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=20
Xpsw1 sp de1 pl1 vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
Xptail2 pl2 iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=40
Xpsw2 sp de2 pl2 vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1
Xpostp outp gpp sp vss sg13_lv_nmos w=50u l=0.13u ng=10 m=1
Xpostn outn gpn sp vss sg13_lv_nmos w=50u l=0.13u ng=10 m=1
* on-chip back-terminations to vdd
Xrtp vdd outp vss rppd w=10u l=1.74u m=1 b=0
Xrtn vdd outn vss rppd w=10u l=1.74u m=1 b=0
.ends cml_driver
