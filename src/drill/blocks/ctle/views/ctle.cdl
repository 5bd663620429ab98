* ctle: source-degenerated sg13_lv_nmos pair, rppd loads, 3-bit cap_cmim peaking bank,
* 3-bit rppd gain trim, 5-bit current-steering offset trim. Rendered from params.json by
* drill.blocks.ctle.netlist (LVS/CDL form); do not edit.
.subckt ctle vdd vss inp inn outp outn iref pk0 pk1 pk2 g0 g1 g2 os0 os1 os2 os3 os4
* bias: reference diode fed by the iref pin, mirrored into the two tails and the trim DAC
Mref iref iref vss sub! sg13_lv_nmos w=15u l=1.5u ng=4 m=1
Mtail1 s1 iref vss sub! sg13_lv_nmos w=330u l=1.5u ng=88 m=1
Mtail2 s2 iref vss sub! sg13_lv_nmos w=330u l=1.5u ng=88 m=1
* input pair and loads (outp is the drain of the inn device: outp-outn = +A (inp-inn))
Min1 outn inp s1 sub! sg13_lv_nmos w=120u l=0.25u ng=24 m=1
Min2 outp inn s2 sub! sg13_lv_nmos w=120u l=0.25u ng=24 m=1
Rload1 vdd outn 113.9 $SUB=sub! $[rppd] w=10u l=8.5u b=0 m=2
Rload2 vdd outp 113.9 $SUB=sub! $[rppd] w=10u l=8.5u b=0 m=2
* degeneration: base resistor and the gain trim (branch k: two halves and a middle switch)
Rrs0 s1 s2 452.3 $SUB=sub! $[rppd] w=4u l=6.7u b=0 m=1
Rrg0a s1 rg0a 6563 $SUB=sub! $[rppd] w=0.5u l=12.5u b=0 m=1
Mswg0 rg0a g0 rg0b sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Rrg0b rg0b s2 6563 $SUB=sub! $[rppd] w=0.5u l=12.5u b=0 m=1
Rrg1a s1 rg1a 3274 $SUB=sub! $[rppd] w=0.5u l=6.1u b=0 m=1
Mswg1 rg1a g1 rg1b sub! sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Rrg1b rg1b s2 3274 $SUB=sub! $[rppd] w=0.5u l=6.1u b=0 m=1
Rrg2a s1 rg2a 1630 $SUB=sub! $[rppd] w=0.5u l=2.9u b=0 m=1
Mswg2 rg2a g2 rg2b sub! sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Rrg2b rg2b s2 1630 $SUB=sub! $[rppd] w=0.5u l=2.9u b=0 m=1
* peaking bank, floating between the sources: bit k is ratios[k] cap_cmim units from s1
* to cb{k}_1, switched onto s2, and its mirror image from s2 to cb{k}_2 switched onto s1
* (a floating C is 2C per side in the differential half circuit: a quarter of the MIM of
* a grounded bank; hand_analysis.md section 3)
Cpk0_1 s1 cb0_1 cap_cmim w=5.5u l=5.5u m=1
Mswpk0_1 cb0_1 pk0 s2 sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Cpk0_2 s2 cb0_2 cap_cmim w=5.5u l=5.5u m=1
Mswpk0_2 cb0_2 pk0 s1 sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=1
Cpk1_1 s1 cb1_1 cap_cmim w=5.5u l=5.5u m=2
Mswpk1_1 cb1_1 pk1 s2 sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=2
Cpk1_2 s2 cb1_2 cap_cmim w=5.5u l=5.5u m=2
Mswpk1_2 cb1_2 pk1 s1 sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=2
Cpk2_1 s1 cb2_1 cap_cmim w=5.5u l=5.5u m=4
Mswpk2_1 cb2_1 pk2 s2 sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=4
Cpk2_2 s2 cb2_2 cap_cmim w=5.5u l=5.5u m=4
Mswpk2_2 cb2_2 pk2 s1 sub! sg13_lv_nmos w=8u l=0.13u ng=2 m=4
* offset trim: bit k sinks 2^k unit currents from outp (os_k=1) or outn (os_k=0)
Mdac0 dn0 iref vss sub! sg13_lv_nmos w=0.7u l=6u ng=2 m=1
Mswp0 outp os0 dn0 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Mswn0 outn osb0 dn0 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Minvp0 osb0 os0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Minvn0 osb0 os0 vss sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mdac1 dn1 iref vss sub! sg13_lv_nmos w=0.7u l=6u ng=2 m=2
Mswp1 outp os1 dn1 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Mswn1 outn osb1 dn1 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Minvp1 osb1 os1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Minvn1 osb1 os1 vss sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mdac2 dn2 iref vss sub! sg13_lv_nmos w=0.7u l=6u ng=2 m=4
Mswp2 outp os2 dn2 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=4
Mswn2 outn osb2 dn2 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=4
Minvp2 osb2 os2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Minvn2 osb2 os2 vss sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mdac3 dn3 iref vss sub! sg13_lv_nmos w=0.7u l=6u ng=2 m=8
Mswp3 outp os3 dn3 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=8
Mswn3 outn osb3 dn3 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=8
Minvp3 osb3 os3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Minvn3 osb3 os3 vss sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mdac4 dn4 iref vss sub! sg13_lv_nmos w=0.7u l=6u ng=2 m=16
Mswp4 outp os4 dn4 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=16
Mswn4 outn osb4 dn4 sub! sg13_lv_nmos w=1u l=0.13u ng=1 m=16
Minvp4 osb4 os4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Minvn4 osb4 os4 vss sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends ctle
