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
          Mtail: 180 units (9 mA)              legs k = 0..2: 11, 22, 44 units, each
                                               through a switch gated by de_k (CMOS)

 dp/dn ─► [latch m1 | latch s1] = FF1 ─ q1 = d[n] ─► pre-driver (48 units, 180 ohm) ─► gmp/gmn
                                 └─► [latch m2 | latch s2] = FF2 ─ q2 = d[n-1] ─► pre-driver (16 units, 600 ohm) ─► gpp/gpn
 clkp/clkn: masters track while clkn is high, slaves while clkp is high (capture on the
 rising clkp edge); every tail is a multiple of one 50 uA unit device (10/0.5 um) mirrored
 from the iref pin (100 uA into 2 units).
```

* Output: `outp - outn = (Rbt ∥ Rline) (Im s[n] - Ip s[n-1])`, s = ±1. The main tap steers
  Im into outn for d[n] = 1; the post tap steers Ip into outp for d[n-1] = 1, i.e. it
  subtracts the delayed bit.
* **CODE** = de-emphasis code 0..7 on de2..de0 (binary legs, 1:2:4 x 11 units). CODE 0:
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
a longer output pair (higher drain resistance) would narrow the spread.

400 mVppd at the bcs back-termination needs Im >= 0.4 / (2 x 23.5 ohm) = 8.5 mA with ideal
steering; the pair (120 um, driven with 0.48 V per side) leaves about 3 % in the off device,
so Im = 180 units = 9 mA. *sim*: 473 mVppd typical, 415 mVppd worst (ss/bcs/125 C; limit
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
So y7 = 77/180 = 0.43 (legs 11, 22, 44 units): *sim* (full sweep) DE(7) = 7.50 dB typical,
6.94 dB worst (ss/bcs/125 C); largest step 1.18 dB (sf/typ/-40 C); CODE 0 within ±0.497 dB
(ss/wcs/-40 C). Limits (CODE 0 within ±0.5 dB, CODE 7 >= 6 dB, steps 0.1 .. 1.2 dB) confirmed;
the step and CODE 0 margins are thin, a fourth bit or a non-binary leg set would widen them.

## 5. Flip-flops, pre-drivers and headroom

Latch (tail 18 units = 0.9 mA, rppd 613 ohm, 0.55 V per side): the output node carries its
own pair and cross-coupled drains and the next stage's gates, about 50 fF: τ = 31 ps. The
first designs with 250-600 uA latches (R 0.6-1.3 kohm, 0.3-0.4 V) measured transition bits
1.2-2 dB below the steady bits at CODE 0 (τ 70-90 ps), and the full sweep showed the hot
corners losing 1.5-2.5 dB of de-emphasis with 0.41 V latches: the pre-driver then no longer
limits, and every stage's slower edge reaches the output. With 0.55 V the pre-driver switches
fully at ss/125 C. The clock pair is 16 um so that the latch tail keeps >= 40 mV of
Vds - Vdsat at ss/125 C. Main pre-driver: 2.4 mA into 180 ohm (0.43 V per side) on the
120 um pair's gate (about 60 fF plus Miller and its own drains, about 110 fF): τ = 20 ps; a
larger swing (0.5 V) drove the cold fast corners' transition bit above the steady one at
CODE 0 (gate-drain feed-through of the 120 um pair). Post pre-driver 0.8 mA into 600 ohm on
the 50 um post pair.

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
this library). Sum with the 100 uA reference: 19.75 mA nominal, which 21 mA covers with 6 %
for the mirrors' spread. *sim*: 19.7 mA typical (transient mean over whole pattern periods);
the operating point stays near 19 mA at every corner, but the transient mean reaches 21.5 mA
at ff/bcs/-40 C and exceeds 21 mA at seven fast corners and in the Monte Carlo at ff/bcs/-40 C
(open-figures rows). **Why (measured, issue 12 layout work):** the excess is the bias node,
not a dynamic supply current. Every tail's gate is the iref node, held only by the 2-unit
reference diode: C(iref) = 395 unit gates (10 x 0.5 um) plus their Cgd, about 16-20 pF, over
gm of the diode, about 1 mS, gives tau = 16-20 ns. When the run pattern starts, the tail
drains (sm, the latch tails) step and their Cgd inject charge into that node: at ff/bcs/-40 C
v(iref) rises 5.6 mV (reference current 100 -> 109.6 uA, the main tail 9.0 -> 10.05 mA) and
decays with 15.5 ns (109.6 -> 107.8 uA over 3.2 ns), while the bench averages the supply
current over a 4.8 ns window right after it: 21.5 mA in the window against 19.5 mA at the
operating point; at tt the kick is 0.6 mV. So the figure overstates the steady current, and
the design has a slow, kickable bias node (a mismatch-free but pattern-dependent tail current
of up to 10 % at fast corners). Fix for the next revision: decouple iref (a MIM capacitor of
a few pF to vss, bringing the kick under 1 mV) or split the reference per stage, and
measure the current after the bias node settles (warm-up >= 5 tau). The 16 mA figure is printed beside ours in `spec.json` and every spec check.

## 7. Mismatch figures (ours; the issue names the bench, not a limit)

* Far-end differential offset: the output pairs are switched fully, so offset comes from the
  termination and leg currents: σ(ΔR/R) of the 10 x 1.74 um rppd pair and the tail's current
  mismatch are well under 1 %, i.e. under 2 mV of a 460 mVppd swing; limit **σ <= 5 mV**.
* Duty-cycle distortion (half the difference of the mean high and low pulse widths of a 1010
  pattern at the far end): latch and pre-driver offsets (σ ≈ 3.9 mV·um / sqrt(WL) per
  device, 8 um x 0.13 um pairs: 12 mV) shift the crossing by offset / slope, with slopes of
  about 0.4 V per 50 ps: 1.5 ps per σ; limit **<= 0.05 UI (10 ps) in every sample**.
  *sim* (N = 100, seed 1): 0.021 UI worst at typical but 0.046 UI at ss/bcs/125 C, about three
  times the estimate per σ: the slower hot edges and the post tap's own mismatch count too.
  Offset σ 0.6 .. 0.9 mV.

## 8. Area estimate

The CTLE's footprint model (`design.area_breakdown_um2`, device footprints x routing factor
2): 0.0115 mm2, most of it the main tail (180 units) and the 120 um pair. The layout is not
part of this milestone.

## 9. After extraction (issue 12 layout; measured, `make driver-signoff`)

The layout (`layout/`, report `layout/signoff.md`) is DRC-clean and LVS-matched, and the
extracted view keeps the swing, termination, current and headroom; de-emphasis and the
far-end eye do not survive the wiring. Measured on the kpex CC extraction, typical corner:
wiring on the master-latch outputs 36-39 fF, on the flip-flop outputs q1/q2 58-65 fF, on
the main pre-driver outputs gm 76-80 fF and on the post pre-driver outputs gp 70 fF, against
the 50 fF (latch) and 110 fF (pre-driver) of device load section 5 sized for. Lumped on the
schematic, 40 / 70 / 90 fF alone take CODE 0 from +0.25 to -2.2 dB; the extraction measures
-4.9 dB at CODE 0 and +0.8 dB at CODE 7 (limit >= 6 dB), and a far-end eye of 0.36 UI at
CODE 0 (limit 0.7 UI). The first floorplan (latch loads in their own tier, the latch outputs
on 100 um trunks, p and n tracks side by side with 10-31 fF between them, which counts twice)
measured -7.2 dB; loads inside their blocks and the differential tracks apart brought it to
-4.5 .. -4.9 dB (the last with the extraction in canonical form, check.pex.canonical: kpex
numbers nets anew each run, and at ff/bcs/-40 C the latches' operating point, and with it
two code steps and the supply current, moved by up to 0.8 dB and 1.1 mA between two
extractions of the same layout). The latch output (613 ohm) reaches tau = 613 ohm x (50 + 65) fF = 70 ps on q1
against the 45 ps of section 4: section 5 left no room for wiring.

What closes it is a design change, not a routing one: the latches and the pre-drivers need
about half their load resistance at the same swing (twice the current: +3.6 mA for the
four latches, over the 21 mA limit unless the output stage gives some back), or a stage
less between the flip-flop and the output pair. The unmet figures are rows of
signoff/open-figures.toml with their measured values.

Link bench on the extracted views (typical, PRBS7, short search over de-emphasis and
peaking codes 0 and 7; `drill driver link --driver build/cml_driver/signoff/cml_driver_pex.spice
--ctle build/ctle/signoff/ctle_pex.spice`): the pair DE 7 / peaking 7 opens 73 mV / 0.73 UI
at the CTLE output (limit >= 50 mV); DE 0 / peaking 7 only 14 mV. With the driver's
schematic and the CTLE's extraction the best pair is DE 0 / peaking 7 at 189 mV / 0.82 UI:
the post tap now mostly makes up for the driver's own slow edges.
