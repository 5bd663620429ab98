* ctle: source-degenerated sg13_lv_nmos pair, rppd loads, 3-bit cap_cmim peaking bank,
* 3-bit rppd gain trim, 5-bit current-steering offset trim. Rendered from params.json by
* drill.blocks.ctle.netlist (simulation form); do not edit.
.subckt ctle vdd vss inp inn outp outn iref pk0 pk1 pk2 g0 g1 g2 os0 os1 os2 os3 os4
* bias: reference diode fed by the iref pin, mirrored into the two tails and the trim DAC
Xref iref iref vss vss sg13_lv_nmos w=15u l=1.5u ng=4 m=1
Xtail1 s1 iref vss vss sg13_lv_nmos w=330u l=1.5u ng=88 m=1
Xtail2 s2 iref vss vss sg13_lv_nmos w=330u l=1.5u ng=88 m=1
* input pair and loads (outp is the drain of the inn device: outp-outn = +A (inp-inn))
Xin1 outn inp s1 vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1
Xin2 outp inn s2 vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1
Xload1 vdd outn vss rppd w=10u l=8.5u m=2 b=0
Xload2 vdd outp vss rppd w=10u l=8.5u m=2 b=0
* degeneration: base resistor and the gain trim (branch k: two halves and a middle switch)
Xrs0 s1 s2 vss rppd w=4u l=6.7u m=1 b=0
Xrg0a s1 rg0a vss rppd w=0.5u l=12.5u m=1 b=0
Xswg0 rg0a g0 rg0b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrg0b rg0b s2 vss rppd w=0.5u l=12.5u m=1 b=0
Xrg1a s1 rg1a vss rppd w=0.5u l=6.1u m=1 b=0
Xswg1 rg1a g1 rg1b vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xrg1b rg1b s2 vss rppd w=0.5u l=6.1u m=1 b=0
Xrg2a s1 rg2a vss rppd w=0.5u l=2.9u m=1 b=0
Xswg2 rg2a g2 rg2b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xrg2b rg2b s2 vss rppd w=0.5u l=2.9u m=1 b=0
* peaking bank, floating between the sources: bit k is ratios[k] cap_cmim units from s1
* to cb{k}_1, switched onto s2, and its mirror image from s2 to cb{k}_2 switched onto s1
* (a floating C is 2C per side in the differential half circuit: a quarter of the MIM of
* a grounded bank; hand_analysis.md section 3)
Xpk0_1 s1 cb0_1 cap_cmim w=5.5u l=5.5u m=1
Xswpk0_1 cb0_1 pk0 s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xpk0_2 s2 cb0_2 cap_cmim w=5.5u l=5.5u m=1
Xswpk0_2 cb0_2 pk0 s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Xpk1_1 s1 cb1_1 cap_cmim w=5.5u l=5.5u m=2
Xswpk1_1 cb1_1 pk1 s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=2
Xpk1_2 s2 cb1_2 cap_cmim w=5.5u l=5.5u m=2
Xswpk1_2 cb1_2 pk1 s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=2
Xpk2_1 s1 cb2_1 cap_cmim w=5.5u l=5.5u m=4
Xswpk2_1 cb2_1 pk2 s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=4
Xpk2_2 s2 cb2_2 cap_cmim w=5.5u l=5.5u m=4
Xswpk2_2 cb2_2 pk2 s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=4
* offset trim: bit k sinks 2^k unit currents from outp (os_k=1) or outn (os_k=0)
Xdac0 dn0 iref vss vss sg13_lv_nmos w=0.7u l=6u ng=2 m=1
Xswp0 outp os0 dn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xswn0 outn osb0 dn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xinvp0 osb0 os0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xinvn0 osb0 os0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xdac1 dn1 iref vss vss sg13_lv_nmos w=0.7u l=6u ng=2 m=2
Xswp1 outp os1 dn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xswn1 outn osb1 dn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xinvp1 osb1 os1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xinvn1 osb1 os1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xdac2 dn2 iref vss vss sg13_lv_nmos w=0.7u l=6u ng=2 m=4
Xswp2 outp os2 dn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
Xswn2 outn osb2 dn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
Xinvp2 osb2 os2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xinvn2 osb2 os2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xdac3 dn3 iref vss vss sg13_lv_nmos w=0.7u l=6u ng=2 m=8
Xswp3 outp os3 dn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
Xswn3 outn osb3 dn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8
Xinvp3 osb3 os3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xinvn3 osb3 os3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xdac4 dn4 iref vss vss sg13_lv_nmos w=0.7u l=6u ng=2 m=16
Xswp4 outp os4 dn4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
Xswn4 outn osb4 dn4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16
Xinvp4 osb4 os4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xinvn4 osb4 os4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends ctle
