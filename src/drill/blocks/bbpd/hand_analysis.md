# BBPD hand analysis (milestone one, issue 13)

Numbers come from our own runs of the kit models: `make bbpd-hand` (runs `characterize.py`:
the block's operating point with the data sampler held at its metastable point, and the
real capacitances of `sg13_lv_nmos` from AC), and are checked against the benches
(`make bbpd-spec`, datasheet in `datasheet/`). Parameters: `params.json`. Kit references:
the model files under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/` (not retyped here).

## 1. Circuit

Full-rate Alexander phase detector, four CML master-slave flip-flops and two CML XORs:

```
 dp/dn ─┬─ d1m ─ d1s ─┬───────────── qp/qn = q1 = D(n)          (rising edge)
        │  (FF d1)    └─ d2m ─ d2s ── q3 = D(n-1)                (rising edge)
        └─ e1m ─ e1s ─── e2m ─ e2s ── q4 = E(n-1/2)              (falling, retimed rising)
                                     up = q3 xor q4 (clock late), dn = q1 xor q4 (clock early)
```

* Latch: tail from the mirror (reference diode on `iref`), clock pair (transparent side,
  hold side), tracking pair, cross-coupled regenerative pair, two rppd loads. Master latches
  of rising-edge flip-flops are transparent while `clkn` is high.
* XOR: Gilbert cell; q4 drives the bottom pair, q1/q3 the top pairs. The bottom pair needs a
  lower common mode than the top: the last edge latch (e2s) takes its loads from one rppd
  (`shift`, 165 ohm; 117 ohm after round 2, s.9) that carries its tail current, which puts q4 about 0.08 V lower; the
  XOR's bottom devices then switch fully with their drains about 0.1 V above their sources.
* The two samplers (d1m, e1m; the only latches on the line) have larger tracking pairs for
  offset and twice the tail current at a correspondingly lower load.
* Pins: `vdd vss dp dn clkp clkn upp upn dnp dnn qp qn iref`; iref = 100 uA into the block.

## 2. Input levels and headroom (1.2 V)

Three stacked devices and a load: tail (Vds about 0.15-0.25 V), clock pair, tracking or
cross pair, rppd. With dp/dn at 1.0 V common mode the tracking pair's sources sit near
0.45 V; the clock pair below them needs its gates at 0.8 V common mode. So:

* dp/dn: 1.0 V common mode, 300 mVppd differential (a CTLE output level), 0.2 UI edges;
* clkp/clkn: 0.8 V common mode, 600 mVppd differential (300 mV per side): the off clock
  device then carries under 10 % of the tail (operating point: 47 uA of 0.96 mA);
* internal CML levels: 0.5 mA x 750 ohm = 0.37 V per side (latches), 1 mA x 620 ohm
  = 0.58 V (samplers). Round 2 (s.9, *Round 2*) keeps these levels at more current:
  0.7 mA x 540 ohm (latches, XORs), 1.17 x the samplers' current at 528 ohm.

The tails sit at 0.14-0.24 V, below the PSP Vdsat of 0.25 V: the mirror gives 0.85-0.96 mA
instead of 1.2 mA (samplers) and about 0.45 instead of 0.5 mA (latches). Accepted: the
stack has no room for more; the current and every level are measured at every corner.

## 3. Supply current

Tails 8 x 0.5 mA (six latches, two XORs) + 2 x 1.2 mA (samplers) + 0.1 mA reference =
6.5 mA nominal; measured 5.4-5.9 mA (tails in the knee, section 2). Limit 8 mA: kept.
Round 2 (s.9): 8 x 0.7 + 2 x 1.4 + 0.1 = 8.5 mA by the mirror ratios; the tails sit in their
knee as before (about 85 %), measured 6.8 / 7.3 / 7.6 mA at ss-wcs-125 C / tt / ff-bcs-m40 C
(short form); full form worst 7.85 mA at ff-bcs-125 C (datasheet), 0.15 mA under the limit. Limit 8 mA: kept.

## 4. Regeneration time constant

At the metastable point (dp = dn, sampler holding) the differential half circuit has
G = 1/R + gds - gm (negative) and the output node's C:

    tau = C_node / (gm - 1/R - gds)

The OSDI instance capacitances leave out overlap and fringe parts (the reported Cgg of a
16 um device is 6 fF, its AC gate current says 20 fF), so C comes from AC per um of width:
Cgg 1.35 fF/um, Cdd 0.66 fF/um, Cgd 0.46 fF/um (L = 0.13 um, tt). The node carries the
cross device's drain, the other cross device's gate with its Cgd twice more (the outputs
move in opposite directions), the tracking pair's drain and the slave's tracking gate:

| corner | R (ohm) | gm cross (mS) | gm R | C_node (fF) | tau hand (ps) |
|---|---|---|---|---|---|
| tt 27 C | 618 | 3.56 | 2.20 | 55 | 31.6 |
| ss wcs 125 C | 618 | 2.85 | 1.76 | 53 | 50.9 |
| ff bcs -40 C | 618 | 4.04 | 2.50 | 58 | 26.0 |

(R at its typical value; wcs adds 10 %, which raises gm R and shortens tau a little.)
Limit: tau <= 55 ps at every corner (the worst hand value plus 10 %). Measured (full
form): 29.7-54.1 ps; the slowest corner is ss with LOW rppd resistance at 125 C (54.1 ps,
met by 0.9 ps; it read 55.0 ps while the bench's fit still ran into the clock's next
transition, s.9): gm R falls with R, which the table above, at typical R, does not show. A faster latch is
not available in this stack: tau scales as C/gm of the cross pair times 1/(1 - 1/(gm R)),
and gm R = (I R / 2)(gm/Id) is capped by the swing the 1.2 V stack allows (section 2);
scaling the current scales C and gm together. In a static hold test (clock frozen, a 2 mV
initial imbalance) with every tracking device shrunk to 2 um (no offset budget left) tau
still only fell to 25 ps.

## 5. Metastability window (5 mV input)

Half a UI after the sampling edge the output is A_track * v_in * exp(T/2 / tau), with the
tracking gain A_track = gm_track R = 2.34 (tt). A settled input resolves to 90 % of the
full level (0.58 V) only above

    v_min = 0.9 * V_full * exp(-T/(2 tau)) / A_track = 9.5 mV (tt), 36 mV (ss 125 C), 4.5 mV (ff -40 C).

A 5 mV input is below v_min at tt and ss: it does not resolve within half a UI at any
clock phase, so the window (span of phase where it fails) is the whole UI; at ff it is
2 v_min / (slope of the 5 mV edge) = 0.18 UI. The PD needs a window well inside its
+-0.05 UI lock tolerance: limit 0.05 UI, expected to FAIL (open figure). What would fix it:
a preamplifier before each sampler (gain about 4) or a sampler with a separate regeneration
current; both change the architecture the issue fixes, so they wait for a decision.

### 5a. Review after milestone one (layout session): does a change fix it? (no limit changed)

*Definition.* The bench (`benches.latch_job`) applies a 5 mV differential transition
(-5 to +5 mV) to the data sampler, moves its sampling edge across it in bisection, reads
d1m's output half a UI after the edge and calls it resolved at 90 % of the full level
(the same latch's output for the full data swing at that corner). That is the issue's
"span of clock phase over which a 5 mV input fails to resolve to a full CML level within
half a UI"; the window is reported infinite when no phase resolves. Kept as it is.

*Sizing.* `make bbpd-hand` (`characterize --what-if`) recomputes section 4 and 5's
numbers for one change of the sampler at a time, at tt and at the slowest corner
(ss, low rppd, 125 C):

| what-if | tau tt / ss-bcs-125 (ps) | v_min tt / ss-bcs-125 (mV) |
|---|---|---|
| as drawn (cross 12 um, track 20/0.18, load 4.5 um) | 31.6 / 46.6 | 9.5 / 30.6 |
| cross pair 8 um | 39.2 / 69.8 | 16.7 / 59.5 |
| cross pair 6 um (ng 2) | 48.5 / 119.8 | 26.7 / 105 |
| tracking pair 10 um, L 0.13 | 27.6 / 40.4 | 7.3 / 26.5 (offset 4.8 mV: no budget left) |
| load 6 um (R +30 %) | 29.4 / 38.6 | 7.5 / 19.6 (swing 0.72 V: tracking pair into triode) |
| tail x 1.5, load 3 um | 33.6 / 63.1 | 12.5 / 58.6 |

A smaller cross pair loses more gm than C (gm R falls towards 1); more current at the
same swing scales C and gm together; a larger load helps most but takes the swing past
what the 1.2 V stack holds (section 2). No sizing brings v_min to 5 mV at tt, let alone
at ss/125 C, where resolving 5 mV in 100 ps needs a loop gain A_track exp(T/2 tau) of
0.9 x 0.54 V / 5 mV = 97, i.e. tau <= 25 ps against 39 ps at best.

*Preamplifier.* A CML preamp in front of both samplers would need a gain of 6 at ss/125 C
(30.6 / 5 mV). At 1.2 V one CML stage gives gm R = (I R / 2)(gm/Id) of about 2 for the
same swing reason, so two stages, each about 1 mA per side for the 5 GHz bandwidth of the
sampler's input load: about 4 mA more against the 2.1-2.6 mA of supply margin (section 3,
8 mA limit), and the sensitivity, offset and lock benches all change. That is an
architecture change outside this layout session; it waits for a decision (issue 13).

So the design and the limit stay; the window stays open at every corner
(signoff/open-figures.toml), and the layout below is of the circuit as designed.

*Decision (lead, after the layout session): no architecture change in this release.* The
preamplifier the window needs (gain 6 at ss/125 C, two CML stages, about 4 mA) does not fit
the 2.1-2.6 mA left under the 8 mA supply limit, and it would move the sensitivity, offset
and lock figures that the block now meets. The sampler stays as drawn; the metastability
rows stay on the open-figures list with their measured values (infinite: no phase resolves
a 5 mV input in half a UI). Tau at ss/bcs/125 C, the other schematic row left open, now
reads 54.1 ps (met by 0.9 ps) with the tau bench corrected in s.9, not with a change of the
circuit. Revisit with a preamp or a separately biased regeneration pair in the next
release.

## 6. Offsets, sensitivity and the lock point

* Offset (Pelgrom, AVt = 3.9 mV um for lv nmos from the kit's mismatch library): tracking
  pair 20/0.18 um: 3.9 sqrt(2)/sqrt(3.6) = 2.9 mV; cross pair 12/0.13 um: 4.4 mV divided
  by A_track = 1.9 mV; total about 3.5 mV per sampler. Limit 5 mV: kept.
* Sensitivity: the tracking phase lasts half a UI with tau_track = R C_node = 34 ps, so 5 %
  of the previous decision (0.58 V) is left at the next edge: about 13 mV referred to the
  input after a run of opposite bits. Inputs above about 15 mV are decided correctly; 20 mV
  limit: kept (it needs the fast tracking of the 12 um cross pair: with 24 um the tracking
  slowed and 20 mV failed at tt).
* Lock point. Each latch samples its input some time before its clock crossing (the
  tracking lag; "aperture offset", 0.02-0.05 UI here, datasheet), the same for data and
  edge samplers. The clock therefore locks that much late at the pins while the edge sampler
  sits on the transition and the data sampler on the eye centre. The lock point is judged
  where it matters, at the edge sampler's effective instant: clock lock point less the
  aperture offset (measured by the latch bench at the same corner). Mismatch moves it by
  the edge sampler's offset over the data slope (300 mV / 0.2 UI = 1.5 V/UI): 3.5 mV gives
  0.0023 UI, so 3 sigma adds under 0.01 UI. Limit +-0.05 UI: kept.
  Check (`python -m drill.blocks.bbpd.characterize --lock-seeds 0 4 5`, the PD itself under
  the mismatch draws of Monte Carlo samples 3 and 4 of seed 1, whose edge offsets were
  -4.25 and +7.25 mV): lock point +0.0439 UI without mismatch, +0.0475 and +0.0510 UI with
  them, i.e. shifts of 0.0035 and 0.0070 UI against 0.0028 and 0.0048 UI from the offset
  alone, both to the same side: the other latches' and the XORs' mismatch moves the lock
  too, about as much again. The spec row keeps the offset-based 3 sigma; with twice that
  spread the lock at 3 sigma would still sit within 0.02 UI.

## 7. Area

Device footprints (the CTLE's footprint model) times its routing factor of 2:
about 0.004 mm2 (`report.area_breakdown_um2`); limit 0.01 mm2: kept. The layout is not
part of this milestone (measured after layout: section 9).

## 8. Limits, proposed and ours

| figure | proposed (issue 13) | ours | why |
|---|---|---|---|
| supply | 1.2 V | 1.2 V; retimed data >= 200 mV | - |
| rate | 5 Gb/s, 5 GHz clock, every corner | same, qp/qn error-free | - |
| tau | stated from hand analysis | <= 55 ps | section 4 |
| metastability window | stated from hand analysis | <= 0.05 UI (expected to fail) | section 5 |
| sensitivity | <= 20 mV | <= 20 mV | - |
| offset sigma | <= 5 mV | <= 5 mV | - |
| PD characteristic | monotonic, lock +-0.05 UI, 3 sigma | same, lock at the sampler's effective instant | section 6 |
| current | <= 8 mA | <= 8 mA | - |
| area | <= 0.01 mm2 | <= 0.01 mm2 (estimate until the layout) | section 7 |

## 9. Layout and post-layout (after milestone one; no limit changed)

Measured by `make bbpd-signoff` (figures in `layout/signoff.md`, generated; the numbers below
are quoted from it). The circuit is the one of sections 1-8; only the layout changed.

*First layout (array per latch), for the record.* One `gen.mos_array` per latch with its loads
in a separate block, two tiers with their own bands joined by Metal5 trunks: kpex put 30-38 fF
of wiring on each latch output (three full-width Metal2 tracks per output across the array, an
escape, a band track spanning the loads' block and the next latch); tau 89 ps (tt) / 129 ps
(ss), retimed swing 37 mV, sensitivity 150 mV, PD characteristic not monotonic, lock error
0.33 UI, 0.0192 mm2.

*The latch cell (`drill.gen.cml_latch`).* One cell per latch, its two rppd loads directly
over the pairs (D R R D, heads on one supply track and one short track per output); the
tracking row (gates up, its input tracks just under the loads) and the cross row (mirrored)
face one channel holding both rows' drain tracks; the cross gates' tracks just below it; the
clock row and the folded tail underneath. Each output is one Metal3 line (`on` left of the
axis, `op` its mirror image) from its load track through the two drain tracks to its cross
gate track; a row's tracks span the row (and the lines landing on them), symmetrically about
the axis. Pairs are common-centroid (AABB BBAA with
the shared source at both row ends, so the end dummies sit on the source), one dummy per
row end, one ptap ring; complementary gate tracks have the dummies' vss track between them.
Only outputs, inputs, clocks, bias, supply and vss leave the cell. Two couplings found on the
way and removed: the complementary outputs' tracks side by side (3.5-7.7 fF between qp and qn
in the band, counted twice in the differential half circuit), and a slave's input escapes
beside its clock escapes (the clock edge then kicked the master's two outputs unequally, an
offset at every sampling instant that the 1 mV tau bench saw as a dip): the bias now has an
escape on each side between inputs and clocks.

*Floorplan.* The data half and the edge half are two tiers facing one routing band (no
trunk), mirror images about it; each master beside its slave, the XOR's loads after the last
flip-flop, the masters' outputs on the tracks nearest their tier, complementary tracks never
neighbours. Area (round 1) 104.4 x 111.4 um = 0.0116 mm2 (limit 0.01, open; round 2: 105.0 x 111.4 um = 0.0117): the samplers' 96 um tails
(two rows, 43.1 um tall cells) set both tiers' height and the band holds 28 tracks, the
supplies 4 um wide for the 8 mA limit.

*Parasitic budget per latch output* (`layout/parasitics.py`, reported in `layout/signoff.md`).
The sampler's tracking must leave under 8 % of the previous decision half a UI later (20 mV
input-referred after a run of opposite bits at A_track = 2.34: 20 x 2.34 / 580 = 0.081), so
R C <= 100 ps / 2.52 = 40 ps, C <= 64 fF at R = 618 ohm, of which about 55 fF are the devices'
(section 4): C_wire <= 9 fF on the samplers' outputs; tau at ss/125 C scales with the same C
(46.7 x (55 + C_wire) / 55 <= 55 ps gives the same 9 fF). The other latches drive full-swing
data: 10 fF. Extracted now (kpex CC, every capacitor of the net, couplings included):

| net | wiring (fF) | budget (fF) | was (array layout) |
|---|---|---|---|
| d1mp / d1mn (sampler) | 15.9 / 15.9 | 9 | 35 / 35 |
| d2mp / d2mn (master) | 13.3 / 13.2 | 10 | - |
| qp / qn (q1, slave to xdn and d2m) | 24.4 / 23.0 | 10 | 38 |
| q3, q4 (slaves to the XORs) | 24-25, 30-31 | 10 | - |

Standalone, the sampler cell puts 11.6-11.8 fF on each output (its own band included): the drain
strips' Metal1 beside the source strips over the fingers (about 5 fF to st and sx), 1.5 fF
between the outputs (the cross pair's gate-drain wiring) and the tracks; the master-slave
band track and the slave's input escape add about 4 fF. The budget is not met; the next
steps would be fewer, wider sampler fingers (ng is a circuit parameter), a direct
master-slave link inside a flip-flop cell instead of the band, and the slave outputs' fan-out
(the XOR's 20 um of top gates per input) placed beside them.

*What the extraction measured after round 1* (short form): tau 50.7 ps at tt and
44.7 ps at ff-bcs-m40 C (limit 55; schematic 33.6 / 29.7), not measurable at ss-wcs-125 C
(the output passes three times its edge value only as the hold phase ends; a fit of
ln|dv/dt| over the hold phase puts it near 58 ps; open), data error-free at every corner, PD
characteristic monotonic at tt and ff (reversal 0.04 / 0.02; not at ss), lock error 0.098 / 0.38 /
0.045 UI (limit 0.05: ff met, tt and ss open; 3 sigma 0.10 UI), retimed swing 141 / 96 / 156 mV (limit
200, open), sensitivity 150 mV (open: an isolated 20 mV bit after a run of opposite bits is
misdecided at every corner), offsets 3.4 / 2.4 mV and current 5.4-5.9 mA met, metastability
window infinite as on the schematic (s.5a). Each unmet figure is a row of
`signoff/open-figures.toml` with its measured value. Round 2 below.

*The tau bench.* It fits ln|v| from three times the tracked value at the clock edge up to
100 mV. Its window ran to half a UI after the edge, i.e. into the clock's next transition
(which starts 85 ps after the edge, when the sampler begins to return to tracking): on a slow
latch, whose output stays under 100 mV for the whole hold phase, the fit mixed that return
into the regeneration, and where too few samples were left it read `nan` (the extracted ff
corner of the first layout: the wiring slowed the sampler so that it hardly left three times
its edge value before the window closed). The window now ends where the hold phase does, and
the bench says why when it cannot measure (`tau_why`, printed in `layout/signoff.md`). On
the schematic this moves tau by at most 1 ps (33.6 / 46.2 / 29.7 ps at tt / ss-wcs-125 C /
ff-bcs-m40 C, worst 54.1 ps at ss-bcs-125 C, was 55.0). A fit of ln|dv/dt| over the hold
phase (insensitive to the offset the clock edge leaves) was tried and dropped: on the
schematic at 125 C the growth is not one exponential across the hold phase and that fit read
up to 62 ps where the established one reads 43 ps.

*Clock route.* Both samplers take each clock from one band track at the same x, the data
sampler's riser from below, the edge's from above; the mismatch is the two risers' Elmore
difference into the sampler's clock gates: 0.015 / 0.025 ps (clkp / clkn), 0.05 / 0.06 ps for
dp / dn (`layout/signoff.md`; was 1.16 ps through the Metal5 trunk).

### Round 2: the current re-proportioned (issue 13; no limit changed)

*Where round 1 left it.* The retimed words (the slaves' outputs q1, q3, q4, read 0.75 UI after
the edge) reached only 141 / 96 / 156 mV (tt / ss-wcs-125 C / ff-bcs-m40 C; limit 200), and the
lock error and PD shape follow them. A slave output node holds its own devices, its fan-out
and its wiring (C per um from s.4: Cgg 1.35, Cdd 0.66, Cgd 0.46 fF/um):

| part of q1's node | round 1 (fF) | round 2 (fF) |
|---|---|---|
| cross drain 8 x 0.66, other cross gate 8 x 1.35 with 2 x Cgd, tracking drain 5 x 0.66 | 26.8 | 26.8 |
| d2m's tracking gate 5 x 1.35 | 6.8 | 6.8 |
| xdn's top gates: 2 x 10 um x 1.35 (round 2: 2 x 6 um) | 27.0 | 16.2 |
| wiring (kpex) | 23.7 | 21.8 |
| total C / load R | 84 fF / 748 ohm | 72 fF / 540 ohm |
| R C | 63 ps | 39 ps |

So the wiring and the XOR's gates, not the latch itself, set the slaves' time constant. Two
changes act on it at the same internal level (I R kept, so every headroom of s.2 stands):

* every latch other than the samplers, and both XORs, at 1.4 x the tail (56 um / 14 fingers,
  0.7 mA by the mirror) with 0.72 x the load (rppd 2 x 3.9 um, 540 ohm): R C falls with R,
  the devices' C stays; the level shift that carries e2s's tail falls with it (117 ohm,
  rppd 1.4 x 1 um, two in parallel: the same 0.08 V drop);
* the XOR's input devices 6 um in 2 fingers (were 10 in 4): each slave output drives 12 um of
  XOR gate instead of 20. The XOR only averages (its output is the PD's mean); 0.35 mA through
  a 3 um finger at L = 0.13 um still switches fully on a 0.38 V swing (schematic figures below).

Hand estimate: q1's R C 63 -> 39 ps, i.e. from about 1.5 to 2.6 time constants within the
slave's 0.5 UI of tracking; the retimed word should reach the level the schematic had.

The samplers are scaled by 7/6 at the same level: tail 112 um / 28 fingers, cross pair 14 um,
load 2 x 3.8 um (528 ohm). gm R of the cross pair stays (gm and 1/R scale together at the same
gm/Id), the cross pair's share of the node's C (35 fF of 55, s.4) scales by 7/6, the rest
(tracking drains, the slave's gate, 16 fF of wiring) does not: tracking R C 618 x 71 = 43.9 ps
-> 528 x 77 = 40.6 ps (-7 %), regeneration tau x 0.93 on the extracted view. Supply current:
8 x 0.7 + 2 x 1.4 + 0.1 = 8.5 mA by the mirror ratios; with the tails in their knee (s.2)
about 85 % of that is drawn (measured below).

*Measured* (`make bbpd-signoff`, short form, `layout/signoff.md`; schematic -> extracted):

| figure (limit) | tt | ss-wcs-125 C | ff-bcs-m40 C |
|---|---|---|---|
| retimed swing (>= 200 mV) | 300 -> 249 | 302 -> 205 | 276 -> 248 |
| tau (<= 55 ps) | 32.3 -> 48.3 | 44.8 -> not measurable | 28.5 -> 42.3 |
| sensitivity (<= 20 mV) | 10 -> 150 | 20 -> 150 | 10 -> 150 |
| PD reversal (<= 0.05) | 0.003 -> 0.022 | 0.002 -> 0.065 | 0.002 -> 0.010 |
| lock error (<= 0.05 UI) | 0.014 -> 0.027 | 0.002 -> 0.042 | 0.014 -> 0.027 |
| current (<= 8 mA) | 7.29 -> 7.30 | 6.73 -> 6.73 | 7.57 -> 7.56 |

Lock at 3 sigma 0.032 UI extracted (MC N = 6; offsets 2.6 / 2.8 mV). Met now: the retimed
swing at all three corners, the lock error at tt and ss, the 3-sigma lock. Still open: the
sensitivity, tau at ss-wcs-125 C, the PD's shape at ss-wcs-125 C, the area (0.0117 mm2: the
samplers' cells are 1.8 um wider), the metastability window (decided, s.5a).

*Why the sensitivity did not move.* A diagnosis at tt with a 20 mV PRBS (the sampler's output
probed at its sampling edge; extraction with the latches already re-proportioned, the samplers still as in round 1): a run of 0s tracks to -121 mV against -73 mV on
the schematic, and an isolated 1 after five 0s reaches -35 mV against +22 mV. With 47 mV of
tracked signal (A_track 2.34 x 20 mV) that is a residue of the previous decision of about 80 mV
against 25 mV: exp(-t / R C) three times larger, i.e. t / R C lower by ln 3 = 1.1, an effective
tracking R C about 1.5 x the schematic's, more than the 16 fF of wiring over 55 fF of devices
(1.3 x) explains (the extracted junctions and the coupling of the outputs to each other and to
st / sx count too). Taking the residue under the signal at 20 mV needs R C down by about a
third: at the same C that is 1.5 x the samplers' current, about 0.9 mA more, which the 8 mA limit
(7.6 mA drawn at ff) does not hold. The 7/6 scaling took the residue down by under 10 %. The
fix is on the sampler's output node: its 16 fF of wiring (budget 9 fF, unchanged: the hand
model underestimates this node, so the budget is not relaxed for the lower R).

*Tried and dropped.* The level shift moved to the edge tier (tiers 96.5 um wide, 0.0107 mm2):
its risers met the reference's in the band at the same x (Via3 width and spacing, 30 DRC
errors), and 0.0107 would still exceed the 0.01 limit; it stays in the data tier.

*What would close the area* (not done in round 2). In `layout/layout.png` the right 30 um of
the data tier hold only the XOR's loads (11.5 x 8.1 um), the reference (7.3 x 7.4 um) and the
level shift (9.1 x 5.2 um) in a tier 41-43 um tall; the XOR cells (28.8 um) leave 12 um of
height unused. An XOR cell with its two loads over its top quad (as `gen.cml_latch` does for
the latches), and the reference and the shift in the room that leaves, would make the data
tier its five cells: 68.6 um of cells and four gaps, about 74 x 111 um = 0.0083 mm2.

*The schematic after round 2* (`make bbpd-spec`, full form, 45 corners, MC N = 100 seed 1;
datasheet regenerated from it). Every row as before except one: the PD characteristic is no
longer within 0.05 of monotonic at three low-resistance corners at 125 C (reversal 0.057 /
0.073 / 0.063 at tt / ss / sf with bcs rppd; lock error there at most 0.028 UI, met). At
ss-bcs-125 C the XORs' averages are small and one-sided (-11 ... +35 mV over -0.4 ... +0.4 UI,
against -76 ... +90 mV at ss-wcs-125 C): the lower rppd (bcs) lowers every level, and the
XOR's stack (tail, bottom pair on the shifted q4, the 6 um top pair at 0.35 mA per side)
leaves its bottom pair with too little drain-source voltage at 125 C. Measured what-ifs at
that corner: XOR inputs back to 10 um / 4 fingers 0.058, the level shift back to 165 ohm
0.059, both 0.057: the XOR's devices and the shift are not the whole cause (the latches' lower
R at bcs lowers the words' level too); not signed off. Open rows in
`signoff/open-figures.toml`; the next step is the XOR's headroom and the words' level at bcs/125 C,
measured at those corners and after extraction.
Tau on the schematic after round 2: 32.3 / 44.8 / 28.5 ps at tt / ss-wcs-125 C / ff-bcs-m40 C,
53.8 ps at ss-bcs-125 C, but not measurable at ff-bcs-125 C and fs-typ-125 C (was 47.9 and
45.9 ps): the sampler hardly regenerates within the hold phase there. Not the samplers'
7/6 scaling: a what-if with the samplers as in round 1 (schematic, both corners) still reads
no tau, so the cause lies in the other change (the latches and XORs at 1.4x current and
0.72x load, the 6 um XOR inputs), which changes nothing on the sampler's own node but its
neighbours (the slave's clock and tracking pair kick, the shared clock load): not yet found.
Open rows.
