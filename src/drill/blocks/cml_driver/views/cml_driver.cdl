* cml_driver: 5 Gb/s CML driver, two-tap de-emphasis. Rendered from params.json by
* drill.blocks.cml_driver.netlist (LVS/CDL form); do not edit.
.subckt cml_driver vdd vss dp dn clkp clkn outp outn iref de0 de1 de2
* bias: reference diode fed by the iref pin; every tail is a multiple of the unit device
Mref iref iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=2
* FF1 retimes the data (captures on the clkp rising edge): q1 = d[n]
* latch m1: tracks dp/dn while clkn is high, holds while clkp is high
Mm1_tail m1_s iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=18
Mm1_ckt m1_a clkn m1_s sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Mm1_ckh m1_b clkp m1_s sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Mm1_inp m1n dp m1_a sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Mm1_inn m1p dn m1_a sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Mm1_hp m1n m1p m1_b sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Mm1_hn m1p m1n m1_b sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Rm1_rp vdd m1p 612.7 $SUB=sub! $[rppd] w=1u l=2.1u b=0 m=1
Rm1_rn vdd m1n 612.7 $SUB=sub! $[rppd] w=1u l=2.1u b=0 m=1
* latch s1: tracks m1p/m1n while clkp is high, holds while clkn is high
Ms1_tail s1_s iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=32
Ms1_ckt s1_a clkp s1_s sub! sg13_lv_nmos w=32u l=0.13u ng=8 m=1
Ms1_ckh s1_b clkn s1_s sub! sg13_lv_nmos w=32u l=0.13u ng=8 m=1
Ms1_inp q1n m1p s1_a sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Ms1_inn q1p m1n s1_a sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Ms1_hp q1n q1p s1_b sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Ms1_hn q1p q1n s1_b sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Rs1_rp vdd q1p 400.6 $SUB=sub! $[rppd] w=1.5u l=2.05u b=0 m=1
Rs1_rn vdd q1n 400.6 $SUB=sub! $[rppd] w=1.5u l=2.05u b=0 m=1
* FF2 delays the main pre-driver's output (gm = q1, one buffer later) by one UI: q2 = d[n-1];
* q1 then loads only the main pre-driver
* latch m2: tracks gmp/gmn while clkn is high, holds while clkp is high
Mm2_tail m2_s iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=12
Mm2_ckt m2_a clkn m2_s sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Mm2_ckh m2_b clkp m2_s sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Mm2_inp m2n gmp m2_a sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Mm2_inn m2p gmn m2_a sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Mm2_hp m2n m2p m2_b sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Mm2_hn m2p m2n m2_b sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Rm2_rp vdd m2p 922.9 $SUB=sub! $[rppd] w=1u l=3.3u b=0 m=1
Rm2_rn vdd m2n 922.9 $SUB=sub! $[rppd] w=1u l=3.3u b=0 m=1
* latch s2: tracks m2p/m2n while clkp is high, holds while clkn is high
Ms2_tail s2_s iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=12
Ms2_ckt s2_a clkp s2_s sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Ms2_ckh s2_b clkn s2_s sub! sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Ms2_inp q2n m2p s2_a sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Ms2_inn q2p m2n s2_a sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Ms2_hp q2n q2p s2_b sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Ms2_hn q2p q2n s2_b sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Rs2_rp vdd q2p 922.9 $SUB=sub! $[rppd] w=1u l=3.3u b=0 m=1
Rs2_rn vdd q2n 922.9 $SUB=sub! $[rppd] w=1u l=3.3u b=0 m=1
* pre-drivers: CML buffers sized for the output pairs' gate load
Mpm_tail pm_s iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=48
Mpm_inp gmn q1p pm_s sub! sg13_lv_nmos w=24u l=0.13u ng=4 m=1
Mpm_inn gmp q1n pm_s sub! sg13_lv_nmos w=24u l=0.13u ng=4 m=1
Rpm_rp vdd gmp 179.8 $SUB=sub! $[rppd] w=4u l=2.5u b=0 m=1
Rpm_rn vdd gmn 179.8 $SUB=sub! $[rppd] w=4u l=2.5u b=0 m=1
Mpp_tail pp_s iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=12
Mpp_inp gpn q2p pp_s sub! sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Mpp_inn gpp q2n pp_s sub! sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Rpp_rp vdd gpp 798.8 $SUB=sub! $[rppd] w=1u l=2.82u b=0 m=1
Rpp_rn vdd gpn 798.8 $SUB=sub! $[rppd] w=1u l=2.82u b=0 m=1
* main tap: d[n] = 1 pulls outn down (outp - outn > 0)
Mmtail sm iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=180
Mmainp outn gmp sm sub! sg13_lv_nmos w=120u l=0.13u ng=24 m=1
Mmainn outp gmn sm sub! sg13_lv_nmos w=120u l=0.13u ng=24 m=1
* post tap subtracts the delayed bit: d[n-1] = 1 pulls outp down; leg k on when de_k = 1
Mptail0 pl0 iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=10
Mpsw0 sp de0 pl0 sub! sg13_lv_nmos w=12u l=0.13u ng=2 m=1
Mptail1 pl1 iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=20
Mpsw1 sp de1 pl1 sub! sg13_lv_nmos w=24u l=0.13u ng=4 m=1
Mptail2 pl2 iref vss sub! sg13_lv_nmos w=10u l=0.5u ng=1 m=40
Mpsw2 sp de2 pl2 sub! sg13_lv_nmos w=48u l=0.13u ng=8 m=1
Mpostp outp gpp sp sub! sg13_lv_nmos w=50u l=0.13u ng=10 m=1
Mpostn outn gpn sp sub! sg13_lv_nmos w=50u l=0.13u ng=10 m=1
* on-chip back-terminations to vdd
Rrtp vdd outp 52.21 $SUB=sub! $[rppd] w=10u l=1.74u b=0 m=1
Rrtn vdd outn 52.21 $SUB=sub! $[rppd] w=10u l=1.74u b=0 m=1
.ends cml_driver
