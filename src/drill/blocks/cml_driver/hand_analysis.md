# CML driver hand analysis (milestone one, issue 12)

Sizes: `params.json` (the one parameter set). Model constants from the kit's model files
(`cornerMOSlv`, `cornerRES` and their `_mismatch` sections under
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/`) and the sweeps noted in
`../shared/sg13g2-toolchain.md`; they are not retyped here. Numbers marked *sim* come from
the benches of this block (`make driver CODE=n CORNER=c`, `make driver-spec`).

## 1. Circuit and codes

```
                 VDD ─────┬─────────────┬──────────── (2 x 50 ohm rppd back-terminations)
                        Rbt            Rbt
               outn ─────┤             ├───── outp
   gmp ─┤ Mmain_p        Mmain_n ├─ gmn        gpp ─┤ Mpost_p (drain outp)  Mpost_n ├─ gpn
        └──── sm ────┘                                └────────── sp ──────────┘
          Mtail: 180 units (9 mA)              legs k = 0..2: 10, 20, 40 units, each
                                               through a switch gated by de_k (CMOS)

 dp/dn ─► [latch m1 | latch s1] = FF1 ─ q1 = d[n] ─► pre-driver (48 units, 180 ohm) ─► gmp/gmn
          18 u, 613 ohm  32 u, 401 ohm                                                   │
                  gm ─► [latch m2 | latch s2] = FF2 ─ q2 = d[n-1] ─► pre-driver (12 units, 799 ohm) ─► gpp/gpn
                        12 u, 923 ohm each
 clkp/clkn: masters track while clkn is high, slaves while clkp is high (capture on the
 rising clkp edge); every tail is a multiple of one 50 uA unit device (10/0.5 um) mirrored
 from the iref pin (100 uA into 2 units).
```

* Output: `outp - outn = (Rbt ∥ Rline) (Im s[n] - Ip s[n-1])`, s = ±1. The main tap steers
  Im into outn for d[n] = 1; the post tap steers Ip into outp for d[n-1] = 1, i.e. it
  subtracts the delayed bit.
* **CODE** = de-emphasis code 0..7 on de2..de0 (binary legs, 1:2:4 x 10 units). CODE 0:
  post tap off. The post pair and its pre-driver keep running at CODE 0 (their current is
  in every supply figure).
* Pins in order: `vdd vss dp dn clkp clkn outp outn iref de0 de1 de2` (`design.PINS`).

## 2. Input levels (every bench, stated in the datasheet)

| input | level |
|---|---|
| dp/dn | CML, each side 0.9 V low / 1.2 V high (CM 1.05 V, 0.6 Vppd differential), edges 20 % UI, bit k in [k, k+1) UI |
| clkp/clkn | CML 5 GHz, trapezoid, each side 0.8 / 1.2 V (CM 1.0 V, 0.8 Vppd differential), edges 15 % of the period, rising clkp crossing at mid-bit |
| de2..de0 | CMOS 0 / 1.2 V |
| iref | 100 uA into the pin from VDD (ideal source, counted in the supply current) |

Load per side: 150 fF pad at the pin, a lossless 50 ohm line (100 ps) and 50 ohm to VDD at
the far end.

## 3. Swing and back-termination

The far end sees `Vppd = 2 Im (Rbt ∥ 50)` for a long run. The rppd back-termination
(w 10, l 1.74 um): kit formula `2 x 35/w + Rsh l/(w + 6 nm)` = 7 + 45.2 = 52.2 ohm typical;
Rsh 234 / 286 ohm/sq at bcs / wcs gives 47.7 / 56.7 ohm. The conducting switch's drain
resistance (a few kohm at 9 mA, L = 0.13 um) sits in parallel and pulls the side that carries
the current down, most at fast/cold corners. The first sweep with l = 1.7 um measured 42.3 ..
55.4 ohm: 0.2 ohm under the limit at ff/bcs/-40 C while 2.1 ohm inside it at ss/wcs/125 C,
so the window was off centre by about 2 %; l = 1.74 um centres it: *sim* (full sweep) 50.6 ..
51.8 ohm typical, 42.9 ohm at ff/bcs/-40 C, 56.5 ohm at ss/wcs/125 C, every Monte Carlo sample
44.8 .. 52.5 ohm. The limit is confirmed, with thin margins at both ends (0.4 and 1.0 ohm);
a longer output pair (higher drain resistance) would narrow the spread. Since the benches
start from a logic state (section 6) the operating point has one output device fully on and
the other off, as when the driver runs, instead of both half on: *sim* (full sweep) 44.6 ohm
worst low (ff/bcs/125 C), 46.4 ohm at ff/bcs/-40 C, 56.6 ohm worst high (ss/wcs/125 C),
Monte Carlo 46.9 .. 52.6 ohm.

400 mVppd at the bcs back-termination needs Im >= 0.4 / (2 x 23.5 ohm) = 8.5 mA with ideal
steering; the pair (120 um, driven with 0.48 V per side) leaves about 3 % in the off device,
so Im = 180 units = 9 mA. *sim*: 473 mVppd typical, 415 mVppd worst (ss/bcs/125 C; now 464 / 405 mVppd at ss/bcs/-40 C; limit
400 mVppd confirmed).

## 4. De-emphasis

Ideal steering: `DE = 20 log10((Im + Ip)/(Im - Ip)) = 20 log10((1 + y)/(1 - y))`, y = Ip/Im.
Adding the post current (rather than taking it from the main tap) keeps the steps nearly
equal in dB, since the function is close to 17.4 y: with a constant total current the top
step grows to 1.15-1.25 dB at 6 dB and the window between ">= 6 dB" and "<= 1.2 dB per step"
closes. 6 dB needs y = 1/3 ideally.

The transition bit is measured at its centre, so finite edges cost it amplitude: with an
equivalent single pole τ, the bit centre (half a UI after the crossing) reaches
`1 - 0.5 exp(-UI/(2τ))` of the step; for |DE(0)| <= 0.5 dB τ must stay under 45 ps.
The post tap arrives at the same edge but its pre-driver is lighter, and the measured DE
rises about 0.95 of the ideal per code (*sim* typical, CODE 7: 7.50 dB for 7.94 dB ideal).
The first legs were 11, 22, 44 units (y7 = 77/180 = 0.43; *sim* full sweep DE(7) 7.50 dB
typical, 6.94 dB worst at ss/bcs/125 C, largest step 1.18 dB). An odd leg cannot be drawn
with half its fingers each way round (the library's PRIM.orient rule on the bias array), so
the legs are now **10, 20, 40 units**: y7 = 70/180 = 0.39, ideal DE(7) = 7.13 dB, ideal step
0.89-0.97 dB (the largest step, the first, shrinks from 1.05 to 0.96 dB ideal: more room under
1.2 dB), at the cost of 0.8 dB at the top code, which the slow corner's 6.9 dB left.
*sim* (full sweep, the sizes of section 5): DE(7) = 6.94 dB typical, 6.72 dB worst
(ff/bcs/125 C); steps 0.88 .. 1.05 dB (smallest ff/wcs/125 C, largest ss/bcs/125 C); CODE 0
within ±0.488 dB (ff/wcs/27 C): that margin stays thin (0.012 dB), the steps' widened.
Round 2 (section 5, `make driver-spec`, full sweep): CODE 0 within ±0.404 dB (ff/wcs/27 C,
0.096 dB margin), DE(7) 6.75 dB worst (ff/wcs/-40 C), steps 0.88 .. 1.03 dB.
Limits (CODE 0 within ±0.5 dB, CODE 7 >= 6 dB, steps 0.1 .. 1.2 dB) confirmed.

## 5. Flip-flops, pre-drivers and headroom

Latch (tail 18 units = 0.9 mA, rppd 613 ohm, 0.55 V per side): the output node carries its
own pair and cross-coupled drains and the next stage's gates, about 50 fF: τ = 31 ps. The
first designs with 250-600 uA latches (R 0.6-1.3 kohm, 0.3-0.4 V) measured transition bits
1.2-2 dB below the steady bits at CODE 0 (τ 70-90 ps), and the full sweep showed the hot
corners losing 1.5-2.5 dB of de-emphasis with 0.41 V latches: the pre-driver then no longer
limits, and every stage's slower edge reaches the output. With 0.55 V the pre-driver switches
fully at ss/125 C.

**The latches since the extraction (section 9).** The four latches were alike; the extracted
view says they do not matter alike: FF1's slave output q1 (into the main pre-driver's 24 um
pair and FF2's master) costs 3.7 dB of the CODE 0 loss at typical, FF1's master output m1
1.3 dB, the whole post path (m2, q2, gp) at most 0.15 dB. So the current moved to where the
edges count: FF1's slave runs **26 units (1.3 mA) into 423 ohm** (rppd w 1.5, l 2.18 um,
0.55 V per side, a resistor string of its own) with its clock pair, tracking and cross pairs
twice as wide (32 / 16 / 16 um: at ss/125 C the 8 um pair no longer steered 1.8 mA with the
master's swing in a what-if, its tail went into triode and q1's swing fell to 0.28 V); FF1's
master keeps 0.9 mA into 613 ohm; FF2's latches run **12 units (0.6 mA) into 923 ohm** (l 3.3
um, 0.55 V). FF1's slave +0.4 mA, FF2 -0.6 mA. Twice the current in FF1's slave (two 613
ohm loads in parallel) measured better still on the extracted view (CODE 0 -1.45 dB at
typical), but drove the schematic's CODE 0 over +0.5 dB at five cold corners (0.51-0.60 dB
at tt/ff/fs/ss -40 C: the faster edge overshoots through the 120 um pair's gate-drain
capacitance); 1.44x keeps the worst of those at 0.46 dB. A first drawing of the 1.44x slave
as three 1225 ohm resistors in parallel (the master two of them, one string per flip-flop)
put 52 fF and 14 fF of p-n coupling on m1 and 85 fF on q1 (CODE 0 -4.8 dB): a latch load
is one short resistor.

The clock pair is 16 um so that the latch tail keeps >= 40 mV of
Vds - Vdsat at ss/125 C. Main pre-driver: 2.4 mA into 180 ohm (0.43 V per side) on the
120 um pair's gate (about 60 fF plus Miller and its own drains, about 110 fF): τ = 20 ps; a
larger swing (0.5 V) drove the cold fast corners' transition bit above the steady one at
CODE 0 (gate-drain feed-through of the 120 um pair). Post pre-driver 0.8 mA into 600 ohm on
the 50 um post pair (round 2: 0.6 mA into 799 ohm, below).

**Round 2: re-tapered for the compact latches (issue 12, section 9).** With each latch one
compact cell (`gen.cml_latch`) the wiring that set the edges shrank (q1 69 -> 27 fF, m1 41 ->
23 fF per side) and the what-ifs on that extraction moved the loss elsewhere: at typical
no wiring on gm is worth +0.34 dB of CODE 0, on q1 +0.12 dB, on m1 +0.01 dB; at ss/bcs/125 C
q1 +0.41 dB, gm +0.47 dB, and with no wiring on any fast net the slow corner still sits at
-0.70 dB against the schematic's -0.05 dB; the tails' drains (sm 268 fF, pm_s 157 fF of
wiring) are worth under 0.1 dB. Emulated on the extracted view (the extracted netlist with
one stage's tail multiplier and load length edited; ss/bcs/125 C, CODE 0 from -1.58 dB):
FF1's slave at 1.8 mA / 305 ohm -1.09 dB; at 1.3 mA with a 0.65 V swing -1.45 dB; a 3.6 mA
main pre-driver -1.48 dB; a 12 um pre-driver pair -1.73 dB, a 36 um one -1.77 dB; FF1's slave
at 0.47 V -1.88 dB. So FF1's slave's current and swing are the lever, the pre-driver's current
a smaller one, and its pair stays 24 um. Derived changes:

* **FF2's master samples gm instead of q1.** gm is q1 one buffer later (same polarity: gmp
  high when q1p is high) and settles about 0.3 UI after the rising clkp edge, while m2 tracks
  from 0.5 to 1 UI after it (m2 is opaque while s1 is transparent: no race). q1 then carries
  only the pre-driver's pair and FF2's band track is off it. *sim* (schematic, the 9 worst
  corners) CODE 0 worst +0.436 dB (was +0.488).
* **FF1's slave 32 units (1.6 mA) into 401 ohm** (l 2.05 um): 0.64 V per side instead of
  0.55 V. τ(q1) = 401 ohm x (about 35 fF of devices + 27 fF wiring) = 25 ps (was 423 ohm x
  (35 + 8 + 69) fF = 47 ps). The larger swing drives the pre-driver's 24 um pair hard at
  every corner (√2 Vov of that pair at ss/125 C is about 0.35 V), so its output edge depends
  less on the corner: the schematic's CODE 0 spread over the 9 corners narrows. Cost: q1's
  low level 0.56 V; the slave's input pair and tail keep Vds - Vdsat >= 20 mV (swing bench).
* **Post pre-driver 12 units (0.6 mA) into 799 ohm** (l 2.82 um, 0.48 V): the post path's
  edges cost no CODE 0 (the legs are off), and a slower post edge measured *better* CODE 7 on
  the extracted view (the post tap's transition no longer leads the slower main one).
* Current: +0.3 (s1) -0.2 (post pre-driver) = +0.1 mA over round 1.

Candidates measured on the way (schematic worst CODE 0 over the 9 corners / extracted-view
emulation CODE 0 at tt, ss/bcs/125 C, ff/bcs/-40 C, dB): main pre-driver 3 mA into 144 ohm
+0.41 / -0.57 -1.53 -0.45 (0.6 mA over the limit alone); its swing 0.36 V at 2.4 mA +0.25
dB but 386 mVppd at ss/bcs/125 C (limit 400); pre-driver 3 mA with FF2 at 0.3 mA into 1846
ohm, post pre-driver 0.6 mA, FF1's slave 1.6 mA / 401 ohm: +0.34 / -0.34 -0.99 -0.19, and
drawn and extracted (-0.38 / -1.04 / -0.22 dB) it **closed the PRBS eye at CODE 7 after the
channel** (0 mV against 48 mV at CODE 0; schematic 83 mV gain): FF2 at 0.3 mA (τ about 80 ps
with its wiring) no longer tracks a new bit within its half period; FF2 at 0.45 mA still
left 5 mV of gain, at 0.6 mA 70 mV. So FF2 keeps 0.6 mA, the pre-driver 2.4 mA, and the
chosen sizes measure (emulated) -0.56 / -1.15 / -0.45 dB; drawn and extracted: section 9.

Stack at the output (typical): out low 1.2 - 0.31 = 0.89 V (CODE 7 transition); the pair's
source sits at gate high (1.2 V) minus Vgs at 9 mA ≈ 0.39 V; the main tail (180 x 10/0.5 um)
keeps 0.17 V over Vdsat, the pair 0.23 V. Every tail and conducting output device is checked
by the swing bench over the whole pattern (Vds - Vdsat >= 20 mV).

## 6. The limits: confirmed, one revised

| figure | issue's proposal | ours | why |
|---|---|---|---|
| supply | 1.2 V | 1.2 V, every biased device saturated | confirmed |
| rate | 5 Gb/s NRZ | far-end eye at CODE 0 >= 0.7 UI | confirmed; made measurable |
| swing | >= 400 mVppd at CODE 0 | same | confirmed (section 3) |
| de-emphasis | 0 .. >= 6 dB, 8 monotonic codes, steps <= 1.2 dB | CODE 0 within ±0.5 dB, CODE 7 >= 6 dB, steps 0.1 .. 1.2 dB | confirmed (section 4) |
| termination | 50 ohm ±15 % at every RES corner | same, every corner and MC sample | confirmed (section 3) |
| **supply current** | **<= 16 mA** | **<= 21 mA** | **revised**, below |
| saturation | output CM keeps every device saturated | output stage Vds - Vdsat >= 20 mV | confirmed |
| area | <= 0.02 mm2 | same | confirmed (estimate 0.0115 mm2, section 8) |
| eye | best code opens the eye CODE 0 leaves closed or smaller; link bench | best code's eye after the channel >= CODE 0's + 50 mV; CTLE-output eye >= 50 mV | ours: a margin over noise of the eye routine (2 % phase steps) |
| mismatch | offset / DCD under Monte Carlo | offset σ <= 5 mV, DCD <= 0.05 UI per sample | ours (section 7) |

**Supply current, revised from 16 mA to 21 mA.** The output stage alone draws
`Im (1 + y7)` = 9 mA x 1.43 = 12.9 mA at CODE 7: Im is fixed by the swing at the bcs
back-termination (section 3) and y7 by 6 dB after the edge loss (section 4); with the ideal
y = 1/3 it would still be 12.0 mA. Sixteen milliamps then leave 3-4 mA for two full-rate
flip-flops and two pre-drivers, against 6.8 mA that section 5 needs for time constants under
45 ps (4 latches x 0.9 mA, pre-drivers 2.4 + 0.8 mA) with resistive loads (no inductors in
this library). Sum with the 100 uA reference: 19.75 mA nominal with the first sizes; with
the sizes of section 5 (legs 10/20/40, FF1's slave 1.3 mA, FF2's latches 0.6 mA) **19.2 mA
nominal at CODE 7**, which 21 mA covers with 9 % for the mirrors' spread and the fast corners.
*sim* (full sweep, benches started from a logic state, below): 19.4 mA typical, 20.9 mA
worst (ff/bcs/125 C, 0.10 mA margin), Monte Carlo (N = 100) 20.8 mA worst (ff/bcs/-40 C);
round 2 (section 5: FF1's slave +0.3 mA, the post pre-driver -0.2 mA) 19.5 mA typical, 20.98 mA
worst (ff/bcs/125 C, 0.023 mA margin), Monte Carlo 20.9 mA worst (ff/bcs/-40 C);
every corner within 21 mA.

**The supply-current rows of the first sign-off were the bench's start, not the circuit
(measured, issue 12).** The transient mean reached 21.5 mA at ff/bcs/-40 C and passed 21 mA at
seven fast corners while the operating point stayed near 19.5 mA. Every tail's gate is the
iref node, held only by the 2-unit reference diode: C(iref) = 395 unit gates (10 x 0.5 um)
plus their Cgd, about 16-20 pF, over gm of the diode, about 1 mS: tau = 16-20 ns. The benches
started every transient from the operating point with the clock's own t = 0 levels (clkp
low): the slave latches then hold from no history, and the operating point ngspice finds for
a transient leaves them part-resolved (q1 = +0.16 V, q2 = -0.15 V differential at ff/bcs/-40
C against +-0.5 V running), the main pair half-steered and its common source sm at 0.383 V
against 0.426 V running. The first bits steer the stage, sm steps up 43 mV, and the 180-unit
main tail's Cgd (and the latch tails') carry that step into iref: +4 mV over the supply-
current window (1.6 .. 4.8 ns), every tail about 5 % high, decaying with the 16 ns tau. The
circuit never holds such a state when it runs; the bench put it there. **Fix:** every
transient now starts with both clocks high (a step on clkp that falls to the clock's low level
over one clock edge, `benches.clock_sources`): every latch tracks at the operating point, the
flip-flops hold the first data bit at full level, the output stage stands steered and sm at
its running level. Measured on the first sizes at ff/bcs/-40 C, CODE 7, the same transient
(`benches.start_state_job`, the kick2 what-if of this section):

| start | iref at t = 0 | iref, mean over the window | sm at t = 0 / running | supply current (window) |
|---|---|---|---|---|
| clock's own t = 0 levels (before) | 348.41 mV | 352.38 mV (+4.0 mV) | 0.383 / 0.426 V | 21.47 mA |
| both clocks high (now) | 348.41 mV | 346.02 mV (-2.4 mV) | 0.435 / 0.436 V | 19.63 mA |

What stays is real and smaller: with a logic start, the warm-up's single bits (0 1 0 1 1 0
0 1) pull iref down by 8 mV at ff/bcs/-40 C (340.2 mV at the end of the warm-up), because
the main pair's common source dips at every crossing and a pattern of many crossings lowers
sm's mean; the window then starts 2.4 mV low, recovering with the 16 ns tau (the window
current is about 1 % low against the operating point, which the figure also holds:
current_max_a is the larger of the transient mean and the CODE 7 operating point). So the
tail currents depend on the pattern's transition density by up to ~7 % at the fast cold
corner over tens of ns. A MIM capacitor on iref scales that by C(iref) / (C(iref) + C);
measured with an ideal capacitor on iref in the bench (what-if, these sizes, ff/bcs/-40 C,
CODE 7): the warm-up dip 8.1 mV with none, 6.5 mV with 5 pF (3300 um2 of cmim, a sixth of the
area limit, already exceeded), 4.3 mV with 18 pF; the window current 19.25 / 19.33 / 19.47 mA.
Not drawn: the stiffer answer is a per-stage reference (the main tail,
whose drain does the kicking, on a gate of its own with a diode of proportionate current), a
change of the bias scheme for the next revision. The 16 mA figure is printed beside ours in
`spec.json` and every spec check.

## 7. Mismatch figures (ours; the issue names the bench, not a limit)

* Far-end differential offset: the output pairs are switched fully, so offset comes from the
  termination and leg currents: σ(ΔR/R) of the 10 x 1.74 um rppd pair and the tail's current
  mismatch are well under 1 %, i.e. under 2 mV of a 460 mVppd swing; limit **σ <= 5 mV**.
* Duty-cycle distortion (half the difference of the mean high and low pulse widths of a 1010
  pattern at the far end): latch and pre-driver offsets (σ ≈ 3.9 mV·um / sqrt(WL) per
  device, 8 um x 0.13 um pairs: 12 mV) shift the crossing by offset / slope, with slopes of
  about 0.4 V per 50 ps: 1.5 ps per σ; limit **<= 0.05 UI (10 ps) in every sample**.
  *sim* (N = 100, seed 1; round 2 with the compact-latch sizes: 0.022 / 0.025 UI at typical /
  ss/bcs/125 C, offset σ 0.6 .. 0.8 mV): 0.021 UI worst at typical but 0.046 UI at ss/bcs/125 C, about three
  times the estimate per σ: the slower hot edges and the post tap's own mismatch count too.
  Offset σ 0.6 .. 0.9 mV.

## 8. Area estimate

The CTLE's footprint model (`design.area_breakdown_um2`, device footprints x routing factor
2): 0.0114 mm2, most of it the main tail (180 units) and the 120 um pair. The drawn block
(issue 12, `layout/signoff.md`) measured 167.6 x 192.4 um = 0.0323 mm2 with the 384-unit
tail array in four rows (90 x 69 um); in two rows (174 x 36 um, as wide as the MOS tier above
it) it measures 174.5 x 159.4 um = **0.0278 mm2**, every extracted figure within 0.01 dB /
0.01 UI of the four-row drawing. Still over the 0.02 mm2 limit (an open-figures row): each
block's loads inside its own guard ring, the routing bands sized for 20 mA of vdd and vss at
the kit's Metal4 limit (two 13 um tracks the block's full width) and the MOS tier's blocks
side by side on one axis take the rest. Round 2 (compact latch cells, each with its own tail
folded in two rows under its loads; the bias array without the latch tails, 143 x 32 um):
170.7 x 167.2 um = **0.0285 mm2**: the tier is as tall as the latch cells (55-56 um) and
wider by their rings.

## 9. After extraction (issue 12 layout; measured, `make driver-signoff`)

The layout (`layout/`, report `layout/signoff.md`) is DRC-clean, LVS-matched on both tools,
clean under the library's own rules (every tail leg now an even unit count, section 4) and
under the kit's electromigration limits. The extracted view (kpex CC: every wiring
capacitance, couplings included, no wiring resistance) keeps the swing, termination, current
and headroom of the schematic; de-emphasis does not survive the wiring.

**The first layout** measured CODE 0 at -4.94 dB (typical), -6.04 dB (ss/bcs/125 C) and
-3.74 dB (ff/bcs/-40 C), CODE 7 at 0.77 / 0.44 / 2.05 dB and a far-end eye of 0.36 UI at
CODE 0: wiring of 36-39 fF on the master-latch outputs, 58-65 fF on q1/q2, 70-80 fF on
gm/gp against the 50 fF (latch) and 110 fF (pre-driver) of device load section 5 sized for.

**Where the loss sits** (what-ifs on that extracted view: the same netlist with the wiring
capacitors of one net scaled, every capacitor touching the net; typical corner, CODE 0):

| wiring removed | CODE 0 (dB) |
|---|---|
| none (as extracted) | -4.94 |
| m1 (FF1's master outputs) | -3.64 |
| **q1** (FF1's slave outputs: main pre-driver, FF2's master) | **-1.26** |
| m2 / q2 / gp (the post path), each | -4.88 / -4.75 / -4.75 |
| gm (main pair's gates) | -4.69 |
| only the gm-gp couplings | -4.78 |
| half of every fast net's | -2.16 |
| every fast net's | -0.80 (ss/bcs/125 C: -1.53, ff/bcs/-40 C: -0.63) |

q1 alone is worth 3.7 dB of the 4.1 dB the fast nets cost, m1 1.3 dB (the two overlap); the
post path and the main pair's gates hardly count (the post tap's timing moves CODE 0 only through its coupling). And even
with no wiring on any fast net the slow corner misses ±0.5 dB: the latches' internal nodes
(12-20 fF on each latch's a/b/s nodes) and the tails' drains (140-190 fF each: the bias block's
tracks, coupled 43-48 fF pairwise) slow them as well. What dominated q1 (65 fF per side):
vss 11-12 fF, the clock it ran beside 8.4-9.2 fF (the latch rows' gate tracks and the block's
escapes put q1p next to clkp, q1n next to clkn), substrate 7.5-9, m1 4-7, gm 6-7 (the
pre-driver's input escape beside its own output's), q1's other side 4.5. gm (76-80 fF):
substrate 12-16, gp 13 (the output rows' gate tracks side by side), pm_s 6-7, q1 6-7.

**What changed.** By design (section 5): FF1's slave at 1.44x current into 423 ohm with
twice-wide devices, FF2 lighter. By layout: FF1's outputs escape at the block's ends beside
vss and the clocks in its centre between two vdd escapes; the latch rows' gate tracks put
the clocks outermost and vss between the p and n outputs; the pre-driver's inputs escape
apart from its outputs; FF1's master and slave loads in strings of their own size; the tail
array in two rows (section 8: area, no figure moved).

**Measured now** (`make driver-signoff`, kpex CC, the same benches as the schematic's):

| corner | CODE 0 (dB) first layout / now | CODE 7 (dB) first / now | steps (dB) now | swing (mVppd) first / now | far-end eye CODE 0 (UI) first / now |
|---|---|---|---|---|---|
| tt/typ/27 C | -4.94 / -2.40 | 0.77 / 3.14 | 0.54 .. 0.96 | 474 / 468 | 0.36 / 0.64 |
| ss/bcs/125 C | -6.04 / -3.84 | 0.44 / 2.09 | 0.57 .. 1.05 | 398 / 401 | - |
| ff/bcs/-40 C | -3.74 / -1.66 | 2.05 / 3.81 | 0.55 .. 0.93 | 468 / 461 | - |

Met now on the extracted view: the code steps at every corner (they were 1.29 / 1.57 dB over
and -0.24 dB under), the swing at ss/bcs/125 C (401 mV), the supply current and termination.
Still open: CODE 0, CODE 7 and the far-end eye (0.64 UI against 0.7).

Wiring per side now (`layout/signoff.md`, fast-net table): m1 41 fF, q1 69 fF (p-n 5 fF, was
11-15 fF in the two-string drafts), m2 40 fF, q2 57 fF, gm 77-80 fF, gp 70-71 fF; q1's
clock coupling fell from 8.4-9.2 fF to 4.5 fF; what stays on q1 is vss 13 fF and substrate
11 fF (the escapes and the resistor string), gm 7 fF, its other side 5 fF.

**Parasitic budget.** The what-ifs again, on the extracted view of these sizes (typical
corner, CODE 0; each net's wiring capacitors scaled; drawn with the tail array in four rows,
whose fast nets carry the same wiring to 0.1 fF as the final two-row drawing, which measures
CODE 0 within 0.01 dB of it):

| wiring kept | typical | ss/bcs/125 C | ff/bcs/-40 C |
|---|---|---|---|
| all, as extracted | -2.41 | -3.85 | -1.66 |
| half of every fast net's | -1.04 | -2.35 | -0.80 |
| none on any fast net | -0.33 | -1.08 | -0.22 |
| all but q1 | -0.86 | -2.10 | -0.67 |
| half of q1's | -1.42 | -3.01 | -1.05 |
| all but m1 | -1.66 | -2.99 | -1.21 |
| all but gm | -2.29 | -3.86 | -1.51 |
| all but the post path (m2, q2, gp) | -2.36 | -3.83 | -1.66 |

Cost per fF at typical: q1 0.022 dB, m1 0.018 dB, gm 0.0016 dB; the whole post path 0.05 dB.
With no fast-net wiring CODE 0 sits at -0.33 dB, so all six nets together may cost 0.17 dB:
**q1 <= 2 fF, m1 <= 3 fF, gm <= 30 fF per side** (about 0.04 dB each), the post path at what
it has (m2 <= 40, q2 <= 60, gp <= 75 fF: 0.05 dB together). `layout/parasitics.py` holds the
extraction against it in the sign-off report. q1 and m1 are over it by twenty times: a latch
output cannot be wired in 2-3 fF (the latch's own cross-coupled drains and gates, its load's
contacts and one escape are more). And the slow corner misses by 0.6 dB with no fast-net
wiring at all: the latches' internal nodes and the tails' drains count there too.

**What it needs.** Not a route: the latch time constant. The measured sensitivities say FF1's
two latches must take their wiring (40-70 fF) with the time constant the schematic had
without it, i.e. about half their load resistance at the same swing, twice their current
(FF1 +1.8 mA over the first sizes; +1.4 mA over these) while the schematic's cold corners,
whose CODE 0 already sits at +0.46 dB, need their edge overshoot taken down (a smaller main
pair's gate-drain capacitance, or the main pre-driver's swing) so the faster latch does not
take them over +0.5 dB as the twice-current slave did (0.51-0.60 dB). Within 21 mA that
current has to come from the output stage's swing margin, which at ss/bcs/125 C is 1 mV;
or a stage less between FF1 and the output pair (FF1's slave driving the main pair through
a larger pre-driver merged with it). Tried and dropped in this round: the twice-current slave
(36 units, 307 ohm) with the main pre-driver slowed to make up for its overshoot (2.0 mA into
216 ohm, same swing) and FF2 at 0.5 mA: the schematic's CODE 0 still reached 0.57 dB at
ff/wcs/27 C and 0.56 dB at ss/wcs/-40 C. Both are the next design round; the unmet figures are
rows of signoff/open-figures.toml with these measured values.

Link bench on both extracted views (typical, PRBS7, the short search over de-emphasis and
peaking codes 0 and 7; `drill driver link --driver build/cml_driver/signoff/cml_driver_pex.spice
--ctle build/ctle/signoff/ctle_pex.spice`, the CTLE's view from `drill ctle signoff` on this
branch): the best pair is now DE 0 / peaking 7 at 78 mV / 0.64 UI at the CTLE output (DE 7 /
peaking 7 65 mV / 0.62 UI, DE 7 / peaking 0 49 mV; limit >= 50 mV). On the first extraction
DE 7 / peaking 7 opened 73 mV / 0.73 UI and DE 0 / peaking 7 only 14 mV: the driver's own
edges no longer need the post tap to make up for them, as on its schematic (DE 0 / peaking 7,
189 mV / 0.82 UI with the CTLE's extraction).

**Round 2 (issue 12, branch driver-pex2): compact latches and a re-taper.** Every latch is now
one `gen.cml_latch` cell (the phase detector's generator): its loads over its tracking and cross
pairs, each output one short Metal3 channel, its own tail (unit fingers from the iref line)
folded under it, so the tail's drain and the clock pair's sources stay inside the cell. The MOS
tier reads drv_m1 drv_s1 | drv_pre | drv_m2 drv_s2 | drv_out: FF1's master, slave and the main
pre-driver abut in data order (m1 and q1 one short band track each), FF2's master samples the
pre-driver's output gm (section 5) so q1 feeds nothing else, and iref climbs a trunk to band 2
for the latch tails. The pre-driver's inputs escape at its left end, facing FF1's slave.

With the round-1 sizes the compact drawing measured (`drill driver signoff`, kpex CC) CODE 0
-0.73 / -1.58 / -0.62 dB (tt / ss/bcs/125 C / ff/bcs/-40 C; was -2.40 / -3.84 / -1.66), CODE 7
5.25 / 4.85 / 5.46 dB and a far-end eye of 0.93 UI (was 0.64): wiring per side q1 27 fF (was
69), m1 23 fF (41), m2 23 fF, q2 38 fF, gm 78 fF, gp 71 fF. What-ifs on that view (each net's
wiring capacitors scaled to zero, CODE 0 in dB):

| wiring removed | typical | ss/bcs/125 C | ff/bcs/-40 C |
|---|---|---|---|
| none (as extracted) | -0.73 | -1.58 | -0.62 |
| q1 | -0.61 | -1.17 | -0.45 |
| m1 | -0.74 | -1.32 | -0.56 |
| gm | -0.39 | -1.11 | -0.23 |
| gp | -0.72 | -1.42 | -0.51 |
| every fast net's | -0.14 | -0.70 | -0.09 |
| the main tail's drain sm (268 fF) | -0.72 | -1.55 | -0.62 |
| the pre-driver's tail drain pm_s (157 fF) | -0.75 | -1.48 | -0.55 |
| the four output-stage and pre-driver tail drains | -0.71 | -1.58 | -0.59 |

gm is now the largest (0.0044 dB per fF at typical), q1 next (0.0045 dB per fF over its 27 fF),
m1 hardly counts (its latch tracks a held master: 0.01 dB); the tails' drains do not count.
**Budget, re-derived:** with no fast-net wiring CODE 0 sits at -0.14 dB at typical, so the
fast nets may cost 0.36 dB there: **gm <= 40 fF** (0.17 dB), **q1 <= 20 fF** (0.09 dB),
**m1 <= 25 fF** (0.01 dB), the post path at what it has (m2 <= 40, q2 <= 60, gp <= 75 fF,
about 0.05 dB together): -0.46 dB at typical. At ss/bcs/125 C no budget closes it: with no
fast-net wiring at all the slow corner is at -0.70 dB (schematic -0.05 dB), the drawn devices
and the latches' internal nodes; that corner needs the circuit (section 5, round 2).

The re-taper of section 5 (FF1's slave 1.6 mA into 401 ohm, post pre-driver 0.6 mA into
799 ohm, FF2 sampling gm) then measured, drawn and extracted (`make driver-signoff`):

| corner | CODE 0 (dB) round 1 / compact / re-tapered | CODE 7 (dB) round 1 / now | far-end eye CODE 0 (UI) round 1 / now | swing (mVppd) now |
|---|---|---|---|---|
| tt/typ/27 C | -2.40 / -0.73 / **-0.61** | 3.14 / 5.53 | 0.64 / **0.94** | 471 |
| ss/bcs/125 C | -3.84 / -1.58 / **-1.10** | 2.09 / 5.23 | - | 415 |
| ff/bcs/-40 C | -1.66 / -0.62 / **-0.43** | 3.81 / 5.63 | - | 462 |

(the signed magnitude: the transition bit under the steady bit.) Met now after extraction:
CODE 0 at ff/bcs/-40 C and the far-end eye (0.94 UI; CODE 7's eye after the channel 70 mV
over CODE 0's, limit 50 mV), beside every figure met before. Still open: CODE 0 at typical
(0.11 dB over) and at ss/bcs/125 C (0.60 dB over), CODE 7 at all three (0.37-0.78 dB under).
A first re-taper with FF2 at 0.3 mA (its current given to a 3 mA main pre-driver) measured
CODE 0 -0.38 / -1.04 / -0.22 dB drawn and extracted but closed CODE 7's PRBS eye after the
channel (FF2 too slow to track a new bit in its half period: section 5), so it was dropped.

**Next steps.** (1) gm: the output block's two gate-track rows span its 66 um and sit beside
gp's (13 fF gm-gp); a main pair drawn in a block of its own, with the pre-driver's loads over
it, or gp's tracks moved away, takes gm towards 40 fF (about +0.15 dB at typical, +0.2 dB at
ss by the what-ifs). (2) The slow corner wants more current in FF1's slave (1.8 mA instead of 1.3 mA took it from
-1.58 to -1.09 dB emulated on the round-1 sizes; 1.6 mA with a 3 mA pre-driver -0.99 dB), which
the 21 mA limit (20.98 mA worst now) leaves only if the bias is re-planned (the reference's
0.2 mA, section 6's per-stage reference) or the output stage's current falls with a larger
back-termination margin.
(3) CODE 7 needs the post tap's 6.1-6.3 dB over CODE 0 plus CODE 0 near 0 dB; the extracted
post tap leads the slower main edge, so a post path matched in delay to the main one (a
post pre-driver sized like the main, at the post pair's smaller gate) is the circuit to try.
