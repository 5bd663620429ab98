# CTLE hand analysis (milestone one)

Everything here is derived from our own sweeps of the kit models (`make ctle-hand`, which runs
`characterize.py`) and checked against the benches (`make ctle-spec`, datasheet in
`datasheet/`). Parameters: `params.json` (the one parameter set). Kit references: model files
under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/` (cornerMOSlv, cornerRES, cornerCAP and
their `_mismatch` sections), process documents in `libs.doc/doc/` (not retyped here).

## 1. Circuit and codes

```
          VDD ──┬──────────────────┬────────── (5 inverters for the trim complements)
               RL (rppd)          RL (rppd)
        outn ──┤                  ├── outp ──── offset DAC: bit k = 2^k units of Iu,
   inp ──┤ M_in1           M_in2 ├── inn        steered to outp (os_k=1) or outn (os_k=0)
         s1 ───┴── Rs0 ∥ gain-trim branches ──┴── s2
         │  bank, floating: s1 ─ C_k ─ sw_k ─ s2   │
         │           and     s2 ─ C_k ─ sw_k ─ s1   │
      M_tail1 (mirror of M_ref, iref pin)     M_tail2
```

* **CODE** (the statement's `make ctle CODE=n`) = peaking code 0..7 on pins pk2..pk0. Bit k
  connects `ratios[k]` = 1, 2, 4 cap_cmim units between the two source nodes in each
  orientation (top plate on s1, switch to s2, and its mirror image), each switch scaled with
  its capacitance. CODE 0 = no bank. Milestone one grounded the bank (12 x 12 um units, 218 fF,
  to VSS on each side); the layout re-centre (section 11) made it floating with 5.5 x 5.5 um
  units (46 fF) and 8 um of switch per unit.
* **GAIN** = gain-trim code 0..7 on g2..g0. Bit k shunts the base degeneration resistor Rs0
  (452 ohm) with a branch of 2 x rppd halves and a middle switch (13.3 k, 6.5 k, 3.3 k ohm incl.
  switch): higher GAIN, less degeneration, more DC gain. Default GAIN 0.
* **OS** = offset-trim code 0..31 on os4..os0, mid (untrimmed) code 16.
* Pins: vdd vss inp inn outp outn iref pk0..2 g0..2 os0..4 (`design.pins`). Digital pins are
  CMOS levels (0 / 1.2 V). iref = 100 uA into the block (bench: ideal current source from VDD,
  counted in the supply current).

Bench conditions (ideal elements only outside the block): input common mode 0.95 V (a
receiver's termination common mode), 20 fF per output (the next stage), supply 1.2 V.

## 2. sg13_lv_nmos from our sweeps

`make ctle-hand` (Vds = 0.45 V for the pair, 0.35 V for the tail; fT where |h21| = 1 in AC):

| case | W (um) | L (um) | Id (mA) | Vgs (V) | gm (mS) | gm/Id (1/V) | Vdsat (V) | gm ro | fT (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| density 2 uA/um | 120 | 0.25 | 0.240 | 0.344 | 4.75 | 19.81 | 0.125 | 18.1 | 4.5 |
| density 5 uA/um | 120 | 0.25 | 0.600 | 0.396 | 9.11 | 15.18 | 0.140 | 18.0 | 7.3 |
| density 10 uA/um | 120 | 0.25 | 1.200 | 0.448 | 14.49 | 12.07 | 0.162 | 18.3 | 10.6 |
| density 18.3 uA/um (pair) | 120 | 0.25 | 2.196 | 0.504 | 21.22 | 9.66 | 0.190 | 18.1 | 14.6 |
| density 30 uA/um | 120 | 0.25 | 3.600 | 0.560 | 28.37 | 7.88 | 0.222 | 17.1 | 18.6 |
| density 50 uA/um | 120 | 0.25 | 6.000 | 0.633 | 37.26 | 6.21 | 0.266 | 14.6 | 23.4 |
| pair at L = 0.13 um (rejected) | 120 | 0.13 | 2.200 | 0.576 | 23.90 | 10.86 | 0.182 | 15.8 | 28.9 |
| tail | 330 | 1.5 | 2.200 | 0.469 | 17.03 | 7.74 | 0.231 | 25.2 | 0.8 |

Passives: load rppd (w 10, l 13.5, m 2) 178.8 ohm simulated = 178.9 ohm from the kit formula
(rsh 260 ohm/sq, 35 ohm um per head); cmim unit 217.9 fF simulated = formula (1.5 fF/um^2 +
40 aF/um); bank switch per unit Ron = 26.7 ohm at Vgs = 1.2 V.

The pair at L = 0.25 um still has fT = 14.6 GHz, 5.8 x the 2.5 GHz peak: the device is not the
bandwidth limit, the output R C is (section 3). L = 0.25 um instead of 0.13 um is an offset choice
(section 5).

## 3. DC gain, zero and poles; peaking against Rs and Cs

Half circuit, source degeneration Z = Rs/2 ∥ C_bank (per side), output node RL ∥ C_out:

    A_DC  = gm RL / (1 + (gm + gmb) Rs/2)
    H(s)  = A_DC (1 + s/ωz) / (1 + s/ωp1) / (1 + s/ωp2)
    ωz    = 2 / (Rs C),   ωp1 = (1 + (gm + gmb) Rs/2) ωz,   ωp2 = 1 / (RL C_out)
    peaking ≤ 20 log10(1 + (gm + gmb) Rs/2), reached only if ωp1 << ωp2

With gm = 21.2 mS, gmb = 2.75 mS, Rs = 452 ohm (GAIN 0), RL = 178.9 ohm:
gm RL = 3.80 (11.6 dB), 1 + (gm+gmb) Rs/2 = 6.4, so A_DC = 0.59 (-4.6 dB) and the
asymptotic peaking is 16.1 dB. C_out = 20 fF load + 51 fF pair drain (junction + overlap,
from the op point) + 12 fF half the load rppd (90 aF/um^2) + 16 fF DAC switches = 120 fF:
fp2 = 7.4 GHz. At CODE 7, C = 7 x 218 fF = 1.53 pF per side: fz = 0.46 GHz, fp1 = 2.9 GHz. The peak sits between fp1 and fp2, where the gain has risen by
(fp1/fz) and then falls with fp2; the peaking shrinks as ωp1 approaches ωp2, which is why a
bigger bank raises peaking only slowly while it lowers the peak frequency.

The hand model (`characterize.hand_model`: the formula above with ro, gmb, Ron of the bank
switches and the source-node parasitic 230 fF = pair source junction + tail drain) against the
simulated typical, GAIN 0:

| CODE | DC gain model (dB) | sim | peaking model (dB) | sim | f peak model (GHz) | sim |
|---|---|---|---|---|---|---|
| 0 | -5.18 | -4.25 | 5.05 | 3.17 | 11.39 | 8.95 |
| 1 | -5.18 | -4.25 | 8.07 | 5.63 | 7.77 | 6.79 |
| 2 | -5.18 | -4.25 | 9.66 | 7.10 | 6.56 | 5.91 |
| 3 | -5.18 | -4.25 | 10.65 | 8.10 | 5.81 | 5.27 |
| 4 | -5.18 | -4.25 | 11.33 | 8.83 | 5.28 | 4.80 |
| 5 | -5.18 | -4.25 | 11.83 | 9.39 | 4.88 | 4.48 |
| 6 | -5.18 | -4.25 | 12.21 | 9.83 | 4.55 | 4.18 |
| 7 | -5.18 | -4.25 | 12.51 | 10.19 | 4.27 | 4.00 |

The model places the peak within 7 % and the DC gain within 1 dB, but overestimates peaking by
2-3 dB: it has no Cgs (at high frequency the gate drives the degenerated source node through
Cgs, so the effective Vgs, and gm, fall) and takes gm, ro at one op point. Design decisions were
therefore made on the model's trends and confirmed by the benches (the numbers that count are
the simulated ones). The parasitic 230 fF on the source nodes is why CODE 0 still peaks
3.2 dB at 9 GHz.

**Peaking against Rs and Cs** (sweeps made while sizing, typical unless noted; CODE 7):

| variant (first four: pair 80/0.25 um, 2 mA, RL 200 ohm, 2.6 dB gain trim) | Rs (ohm) | Cu (fF) | peaking GAIN 0 / GAIN 7 (dB) | f peak (GHz) | worst corner |
|---|---|---|---|---|---|
| Rs 316, Cu 11 x 11 um | 316 | 183 | 6.8 / 4.8 | 4.2 | ss_bcs_bcs_125C: 5.5 / 3.8 dB |
| Rs 316, Cu 13 x 13 um | 316 | 256 | 7.4 / 5.5 | 3.6 | |
| Rs 316, Cu 15 x 15 um | 316 | 340 | 7.8 / 5.9 | 3.0 | ss_wcs_wcs_125C: 2.5 GHz |
| Rs 400, Cu 13 x 13 um | 400 | 256 | 8.7 / 6.3 | 3.6 | |
| chosen: pair 120/0.25, 2.2 mA, RL 179, Cu 12 x 12, 2 x bank switch, 1.1 dB gain trim | 452 | 218 | 10.2 / 9.0 | 4.0 | ff_wcs_bcs_125C: 7.4 dB; ff_wcs_wcs_125C: 3.1 GHz |

More Rs raises peaking (1 + gm Rs/2) but lowers A_DC; more C lowers the peak frequency; the bank
switch Ron in series with the cap (27 ohm per unit, Ron C = 5.8 ps) costs about 0.3 dB (doubling
the switch width gave +0.25 dB). The gain trim was kept to a 1.1 dB range (0.14-0.18 dB per step)
so that peaking stays >= 6 dB with margin at every GAIN code.

## 4. Headroom at 1.2 V over corners

    V_S  = V_ICM - Vgs,pair          tail needs V_S >= Vdsat,tail
    V_OUT,CM = VDD - I RL           pair needs V_OUT - V_S >= Vdsat,pair

Typical: Vgs 0.50 V, V_S 0.40 V against Vdsat,tail 0.23 V (170 mV margin); V_OUT,CM 0.81 V,
pair Vds 0.41 V against Vdsat 0.19 V (220 mV). Over the 135 corners (op point at CODE 0 and 7):

| device | Vds - Vdsat typical (mV) | worst (mV) | worst corner |
|---|---|---|---|
| tail | 170 | 76 | ss_wcs_typ_125C (slow and hot: Vgs of the pair up) |
| input pair | 220 | 47 | ff_wcs_typ_125C (high RL: output CM down to 0.75 V) |
| reference diode | 237 | 127 | ff_typ_typ_125C |
| DAC unit | 427 | 351 | ss_wcs_typ_125C |

Source node 0.34-0.47 V, output common mode 0.75-0.86 V. The pair's 47 mV at the worst corner is
the static margin; a large output swing (more than about 100 mVpp per side at that corner) takes
it towards triode. The spec row "supply" asks >= 20 mV static margin for every biased device.

## 5. Input-referred offset budget

Kit mismatch (sg13g2_moslv_mismatch.lib, resistors_mod_mismatch.lib): nmos Avt = 3.9 mV um with
agauss on W (4 nm) and **L (2 nm absolute)**, factuo 0.5 % um; rppd 1.5 % sheet-resistance
mismatch per sqrt(um^2) (we measured 1.73 % um including w/l terms: 0.386 % for 2 x 10 um).

* **Pair**: sigma(dVt) = sqrt(2) 3.9 mV um / sqrt(120 x 0.25 um^2) = 1.01 mV. At L = 0.13 um the
  absolute 2 nm L mismatch dominates (it does not shrink with W): MC gave 2.9 mV for 80/0.13,
  2.1 mV for 80/0.18, 1.2 mV for 80/0.25. Hence L = 0.25 um.
* **Tails**: with split tails the difference current d flows through Rs, and the pair currents
  are equal when Vin = Rs d / 2. sigma(d/I) = sqrt(2) (gm/Id)_tail sigma(Vt) =
  sqrt(2) x 7.74 x 3.9 mV / sqrt(330 x 1.5) = 0.19 %; d = 4.2 uA; Vos = 452 x 4.2 uA / 2 = 0.95 mV.
  Degeneration makes the tails matter: Vos grows with Rs.
* **Loads**: sigma(dR/R) = sqrt(2) x 1.73 % um / sqrt(10 x 13.5 x 2 um^2) = 0.149 %, output
  offset I RL x 0.149 % = 0.59 mV, input-referred / A_DC (0.61) = 0.96 mV.

| group | hand (mV) | MC, that group's mismatch only, N=200 (mV) |
|---|---|---|
| input pair | 1.01 (Vt only) | 1.14 |
| tails and reference | 0.95 | 1.24 |
| loads | 0.96 | 0.85 |
| offset DAC and switches | ~0.05 | 0.05 |
| degeneration, bank, switches | 0 (common to both sides) | 0.001 |
| root-sum-square | 1.70 | 1.89 |

Full Monte Carlo, N = 400, seed 1: 1.84 mV (typical), 1.83 mV (ss_wcs_wcs_125C), 1.88 mV
(ff_bcs_bcs_m40C) against the 3 mV limit. The sigma is taken about zero (rms), so a systematic
offset counts as well.

## 6. Offset trim: range, step, and the DAC's own mismatch

Current steering at the output: bit k sinks 2^k unit currents Iu from outp or outn. One code
step moves Iu from one output to the other:

    step (input-referred) = 2 Iu RL / A_DC,     range = +-31 Iu RL / A_DC = +-15.5 steps

Iu mirrors iref through W/L = 0.7/6 against the reference 15/1.5: 1.17 uA by W/L, 1.33 uA
simulated (the long-L unit carries more current than W/L says; only the scale changes).
Step = 2 x 1.33 uA x 179 ohm / 0.61 = 0.745 mV simulated (0.69-0.83 mV over the corners);
range +-11.5 mV = 6 sigma of the untrimmed offset, so no sample needs an end code.
Quantisation leaves sigma = step / sqrt(12) = 0.215 mV (limit 0.5 mV).

The DAC's own mismatch: unit sigma(Vt) = 3.9 / sqrt(0.7 x 6) = 1.9 mV at gm/Id ~ 20 gives
sigma(Iu)/Iu ~ 4 %. The worst transition is mid-scale (01111 -> 10000), where the error is
sigma(I_16 - sum I_lower) ~ 4 % x Iu x sqrt(31) = 0.22 Iu, i.e. 0.11 of a step: it widens one
step by 11 % (sigma), far inside the quantisation budget. The calibration routine never assumes
a linear DAC: it sweeps all 32 codes per sample and picks the smallest |Vout,diff|, so DNL
only matters through the widest gap. Predicted trimmed sigma 0.22 mV; MC N = 400: 0.214 mV
typical, 0.240 mV ss_wcs_wcs_125C, 0.195 mV ff_bcs_bcs_m40C; picked codes 10..23.

## 7. PSRR

The loads tie both outputs to VDD, so supply ripple appears almost fully (-0.05 dB) at the
output common mode; only asymmetry turns it differential. At DC that is mismatch: 60.5 dB PSRR
(worst of 8 draws, typical). At high frequency the trim DAC dominates even in a matched netlist:
at OS code 16 one output carries the 16 conducting MSB switches and the other the 15 lower ones
(and code 0 puts all 31 on one side), so the output capacitances differ and the common-mode
ripple converts to differential: -25 dB at 9 GHz (OS 16), -23 dB (OS 0), -32 dB (OS 31),
measured with mismatch off. Dummy switches balancing the DAC's output capacitance would remove
it; not needed for a spec row, noted for the layout.

## 8. Channel for the eye

Data rate 5 Gb/s, so the Nyquist frequency 2.5 GHz is the statement's peak-frequency figure.
Channel: one behavioural RC pole, buffered by ideal VCVS (so the CTLE's input capacitance does
not change it), with 10 dB loss at 2.5 GHz: fc = 2.5 GHz / sqrt(10^(10/10) - 1) = 0.833 GHz.
PRBS7, 400 mVppd, 0.2 UI edges. A single pole is the CTLE's natural match (its zero cancels the
pole); eye opening without / with CTLE is in the datasheet.

## 9. Area estimate

Footprints (design.area_breakdown_um2): MIM units on a 15 um pitch (12 um plate + 3 um routing
channel), 14 units in a 4 x 4 array with a dummy ring (6 x 6) = 8100 um^2, x 1.25 for the ring
wiring; devices (contacted pitch L + 0.62 um, W/ng + 1 um) and resistors (+1 um, +2 um) x 2 for
wiring, guard rings and taps: 7129 um^2 -> total 0.0172 mm^2 against 0.02 mm^2. The bank is
half the area; the layout (next issue) measures the real figure.

## 10. Specification fixed at milestone one

No limit is revised: every statement figure is kept. The table (`spec.json`) makes each row
precise where the statement leaves a choice, always in the stricter direction:

| row | statement | our limit and why |
|---|---|---|
| supply | 1.2 V | all benches at 1.2 V; >= 20 mV Vds - Vdsat static margin for every biased device in all 135 corners (section 4) |
| current | <= 5 mA | I(VDD) including the 100 uA reference, any code, every corner |
| peaking | >= 6 dB at top code | at CODE 7 and at every GAIN code (the gain trim lowers peaking), every corner |
| peak frequency | >= 2.5 GHz | at every CODE with >= 1 dB of peaking, every GAIN code, every corner |
| monotonic | gain monotonic in code | peaking rises >= 0.1 dB per CODE step; DC gain rises >= 0.05 dB per GAIN step; the bank code step: 1/f_zero (f where the gain has risen 1 dB) is linear in the switched capacitance, so each step must stay within +-0.25 LSB of the fitted line (measured <= 0.12 LSB; one unit 50 % off gives 0.5) |
| offset | sigma <= 3 mV untrimmed, <= 0.5 mV after trim | rms about zero over the kit mismatch MC at typical and two extreme corners; no sample trimmed at a DAC end code |
| bank ratio | extracted <= 0.5 % | unchanged; measured on the bank layout (issue 3) after extraction |
| area | <= 0.02 mm^2 | unchanged; estimate now (section 9), measured on the layout (section 11) |

## 11. Re-centred for the layout (issue 9)

Sections 1-9 are milestone one's analysis; this section records what the layout changed and
why. No limit of section 10 moved. `make ctle-hand` reprints every number below; the
post-layout figures are in `layout/signoff.md` (generated by `make signoff`).

**What the first layout showed.** Drawn as two rows around one routing channel, the
extracted block peaked at 1.63 GHz (typical) against the schematic's 4.0 GHz, and peaking
fell from CODE 3 to CODE 4. A capacitance-only extraction of an intermediate stack showed
where it went: each source node carried 310 fF of wiring, 110 fF of it between s1 and s2
(the tails' long drain tracks side by side), and each output 78 fF (the outputs' routes side
by side). The bank path was the other half: the grounded bank's MSB reached its switch
through narrow L-routes with single vias, so its series resistance did not scale with its
capacitance, and the MSB step lost its peaking.

**Floating bank.** A capacitance C_f between s1 and s2 carries 2 v sC_f when s1 and s2 move
by +-v, so in the differential half circuit it is 2 C_f per side: the grounded bank's
2 x 7 x 218 fF = 3.05 pF of MIM gives the same zero as 0.76 pF floating, a quarter of the
MIM. Each bit is drawn in both orientations (top plate on s1 with its switch to s2, and the
mirror image), so both sources see the same bottom-plate and switch parasitics. Per side the
bit is 4 r_k Cu behind Ron/(4 r_k): the same R C per unit as a grounded bank. The switch's
source now sits on the other source node (0.34-0.47 V, section 4), so its overdrive is
about 0.8 V - Vt(body) instead of 1.2 V - Vt: 230 ohm for 8 um per unit at 0.4 V
(`make ctle-hand`, passives), 10.6 ps with the 46 fF unit, a corner at 15 GHz.

**Unit.** The library's 5 um unit fails TM1.b (the strips of neighbouring columns share a
channel row); 5.5 um is the smallest square that the capacitor-array generator draws
rule-clean for integer ratios (`cmim_u5`; non-unit ratios need `cmim_u1`'s 7 um). 46.3 fF per
unit, 1.30 pF per side at CODE 7 (against milestone one's 1.53 pF): the zero moves up, the
peak frequency rises and the peaking falls, which the peaking margin affords.

**Load.** RL from 179 to 114 ohm (load rppd l 13.5 -> 8.5 um): the output pole
1 / (2 pi RL C_out) sets the peak frequency, and the layout adds output capacitance. Taken in
two steps: 128 ohm (l 9.5 um) from the sweep below, then 114 ohm when the extracted view of
the drawn stack peaked at 2.52 GHz at ss/wcs/wcs/125 C (1 % margin): on that same extracted
view l = 8.5 um gave 2.70 GHz and l = 8.0 um 2.76 GHz (peaking 8.8 and 9.0 dB). The DC gain
falls (-8 dB at CODE 7, no row holds it) while the peaking rises, because the peak is less
attenuated by the output pole; the output common mode rises, which widens the pair's
headroom.

Schematic sweep over the post-layout corners (typical, ss/wcs/wcs/125 C, ff/bcs/bcs/-40 C,
sf and fs at typical R, C, 27 C; gain codes 0 and 7; `make ctle-hand`):

| outputs (fF each) | sources to vss (fF each) | s1-s2 (fF) | bank R x m (ohm) | f peak min (GHz) | peaking min (dB) | peaking step min (dB) |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 4.00 | 9.20 | 0.30 |
| 50 | 0 | 0 | 0 | 3.32 | 8.71 | 0.34 |
| 0 | 80 | 0 | 0 | 3.90 | 9.32 | 0.27 |
| 0 | 0 | 40 | 0 | 3.90 | 9.32 | 0.27 |
| 0 | 0 | 0 | 200 | 3.82 | 8.83 | 0.32 |
| 50 | 80 | 40 | 200 | 3.03 | 8.66 | 0.30 |
| 80 | 120 | 110 | 0 | 2.83 | 8.97 | 0.26 |

**Parasitic budget.** From the table: 50 fF on each output, 120 fF on each source node of
which at most 40 fF between s1 and s2, and a bank path of at most 200 ohm times the
capacitor's unit count (so that R C per unit is the same for every bit, and no bit's step
shrinks) together leave the worst corner at 3.03 GHz, 21 % over the 2.5 GHz limit; the
10 % aim leaves room for the rest of the wiring. The outputs matter most (50 fF alone costs
17 % of the peak frequency), so the layout gives them the shortest routes. `layout/signoff.md`
holds the extracted values against this budget (`layout/parasitics.py`).

**Code step after extraction.** The first extractions of the stack put the bank's code step
at 0.41 LSB against the schematic's 0.04, although lumped parasitics on the schematic
(outputs, sources, s1-s2, bank path) leave it under 0.05 (`make ctle-hand`). The cause is
the bottom plates' coupling to each other: an off bit's bottom plate floats, so a coupling
C_c to an on bit's (tied to the other source) puts C_u C_c / (C_u + C_c) in parallel with
the bank only while the two bits differ, and the bits stop adding up. Removing those
couplings from the extracted netlist gave 0.05 LSB; turning them into couplings to VSS gave
0.15. So the layout keeps them small: VSS lines between the bottom-plate bus lines (the
capacitor-array generator's `shield="bottom"`), and each bit's two bottom-plate tracks and
risers side by side (those two always switch together): 0.41 -> 0.18 LSB on the bank.

**Floorplan.** One vertical axis; bottom up: the bank (it draws Metal4 and Metal5 of its own,
so no trunk crosses it), the tails facing it across a shared routing band, the degeneration,
the pair facing the degeneration (sources and drains into one band), the offset DAC, the loads
facing it. The fast nets run in vertical Metal5 trunks, mirror images about the axis: s1/s2
on the pair's source escapes down to the tails and the bank, outn/outp at the loads' escapes,
31 um apart, from the pair's band up to the DAC and the loads. No fast-net track is wider
than the widest block (`drill/gen/floorplan/stack.py`, tested).

**Electromigration.** The kit's limits are read from its process specification
(`drill.tech.em`: Metal2-5 2 mA/um above 0.3 um width, 0.4 mA per Via1-4 cut, 11 years at
105 C). The wiring is sized for the specification's 5 mA supply limit: 2.5 mA per side on
s1, s2, outp and outn (1.25 um of Metal3/4/5, 7 cuts per landing), 5 mA on vdd and vss
(2.5 um). Escapes are drawn 20 % wider than that (1.5 um on the pair's and loads' drains
and sources). The sign-off checks every top-level track, trunk, riser and via landing of
these nets against the limits (a riser carries what its block declares through that port,
shared by the port's escapes); a planted 1 um escape on s1 fails it.

**Wiring resistance (the RC view).** Signed off on a capacitance-only extraction, the block
lost its peak frequency once the whole block was extracted with its wiring resistance
(kpex 2.5D RC, TICER 1 ps, MIM black-boxed): 2.195 GHz at ss/wcs/wcs/125 C (typical
2.52 GHz) where the CC view said 2.70 (3.25). Shorting one group of nets' resistance at a
time in that netlist: the source nets s1/s2 2.41 GHz, outputs, inputs or supplies each one
AC grid step (2.246 GHz). Half circuit: the bank is C_b = 1.30 pF per side at CODE 7
behind a wiring resistance R_w, so the degeneration at high frequency is Rs/2 ∥ (R_w +
1/(s C_b)): R_w puts a floor under it, the high-frequency gain is gm RL / (1 + gm R_w)
instead of gm RL, and the bank stops shunting Rs above 1/(2 pi R_w C_b), 6.1 GHz for 20 ohm,
next to the peak. The effective resistances of the drawn block (`layout/parasitics.py`,
`resistance`: each group of terminals shorted, worst side): pair sources to the bank's top
plates 22.7 ohm, to the degeneration 18.3, to the tails 14.2; pair drains to the loads 15.0,
to the pin 5.4; input pin to the pair's gates 12.0.

**Resistance budget.** The lumped sweep (`make ctle-hand`, `characterize.resistance_sweep`):
a resistance on each of the pair's terminals of the schematic (source to its source node,
drain to its output node, input pin to gate), on top of the capacitance budget's wiring
(50 fF per output, 80 fF per source, 40 fF s1-s2, bank 200 ohm x m), worst of the five
post-layout corners:

| source path (ohm each) | drain to output (ohm each) | input to gates (ohm each) | f peak min (GHz) | peaking min (dB) |
|---|---|---|---|---|
| 0 | 0 | 0 | 3.25 | 8.91 |
| 5 | 0 | 0 | 3.17 | 8.60 |
| 10 | 0 | 0 | 3.10 | 8.30 |
| 20 | 0 | 0 | 2.96 | 7.73 |
| 0 | 10 | 0 | 3.25 | 8.84 |
| 0 | 20 | 0 | 3.17 | 8.76 |
| 0 | 0 | 10 | 3.17 | 8.93 |
| 0 | 0 | 20 | 3.03 | 8.92 |
| 10 | 10 | 10 | 2.96 | 8.24 |

(The AC grid is 100 points per decade, 2.3 % steps.) The source path costs most, in peak
frequency and in peaking (0.3 dB per 5 ohm), as the half circuit says; the inputs next (the
gate charges through the pin's wiring); the outputs least (the pair's drain sits behind a
few ohms of a 114 ohm load). Budget: 10 ohm on each path (`parasitics.R_BUDGET`: source to
the bank, the degeneration and the tail; drain to the load and the pin; pin to the gates),
together 9 % of the worst corner's peak frequency, the share of the 10 % aim beside the
capacitance budget's. `layout/signoff.md` holds the extracted values against it.

**What the layout changed.** The source nets' tracks and trunks 1.5 -> 3 um (twice their
current's need): pair to plates 22.7 -> 17.3 ohm, to the tails 14.2 -> 9.5 ohm (kpex
`--mode R` of the whole block, 35 s, iterated with `parasitics.resistance`), 6 um of height
(0.0195 -> 0.0199 mm2). The bank's source columns (1 um of Metal2 through the array, from
the switch row to the top-plate bus lines) 2.295 um: pair to plates 17.3 -> 14.2 ohm. That
width puts the bank's vss column between them exactly under the tails' vss riser from above
(2.5 um left the two cut arrays 0.2 um apart on one track: V3.b), and each column's first um
over its leg stays 1 um wide (a wider line needs 0.24 um, not 0.21, to the next source leg
passing under it over more than 1 um of run: M2.e). What remains of the bank path is inside
the capacitor-array generator (a TopMetal1 strip per unit, one TopVia1 column, a Metal4
channel track per column up to the Metal3 bus): a change to the shared generator, not made
here. The outputs' 15 ohm is in the load block and its escapes (3 um output trunks gave
13.7 ohm for another 6 um of height, over the area limit): the sweep's cheaper path, left.

**Load: the re-centre that closes it, and why it is not taken.** Layout alone cannot close
it at ss: the CC view, with no wiring resistance at all, is 2.70 GHz. A lower RL moves the
output pole and, with it, the peak up. On the old layout's RC view at ss/wcs/wcs/125 C with
only the load rppd's length changed in the netlist (CODE 7, gain codes 0 and 7):

| load l (um) | RL (ohm) | f peak (GHz) | peaking (dB) | DC gain CODE 7 (dB) |
|---|---|---|---|---|
| 8.5 | 114 | 2.195 | 7.93 | -7.69 |
| 7.0 | 96 | 2.407 | 8.27 | -9.06 |
| 6.0 | 82 | 2.579 | 8.51 | -10.13 |
| 5.5 | 75 | 2.701 | 8.63 | -10.72 |
| 5.0 | 68.5 | 2.828 | 8.75 | -11.36 |

l = 5.0 um with the wider source routing would leave the 10 % margin, and no spec row
holds the DC gain, but the stage then attenuates at every frequency at CODE 7 (peak gain
-1.5 dB at ss): on the schematic the PRBS7 eye through the 10 dB channel with the CTLE at
CODE 7 fell from 161 mV to 98 mV, under the channel's own 100.5 mV, and the eye check (the
CTLE must open the eye 1.5 times) fails. The eye needs gm RL at the Nyquist frequency, the
peak frequency needs RL C_out small: with C_out what the drawn outputs carry (75 fF against
the 50 fF budget) and gm capped by the 5 mA limit, no RL meets both (l 8.0 um would keep
the eye at about 1.5 times and gain one grid step). The block keeps RL = 114 ohm; the peak
frequency at ss/wcs/wcs/125 C on the RC view is an open figure (`signoff/open-figures.toml`)
until the bank's own path and the outputs' capacitance come down (the generator's top-plate
route in TopMetal1, the outputs' routes shorter), or the architecture changes (a second
gain stage, which the current limit leaves little room for).

**Measured with the wiring resistance** (`make signoff`, `layout/signoff.md`; RC view at
typical and ss/wcs/wcs/125 C, CODE 7 the lowest): peak frequency 2.64 GHz at typical (CC view
3.25; 5.6 % margin) and 2.246 GHz at ss/wcs/wcs/125 C (CC 2.70): under the limit, an open
figure. Peaking 8.70 / 8.37 dB (CC 9.28 / 8.89), steps and bank code step within their
limits, supply current 4.44 / 4.38 mA. The same RC view at the corners the sign-off runs
on the CC view (CODE 7, every gain code; a one-off run of `report.run_corners` on
`build/ctle/signoff/ctle_pex_rc.spice`): ff/bcs/bcs/-40 C 2.96 GHz, sf and fs 2.64 GHz
(peaking 8.67 / 8.68 / 8.73 dB): ss/wcs/wcs/125 C is the only corner under the limit. Effective resistances against the budget: pair to
plates 14.2 ohm, to the degeneration 17.0, to the tails 9.5; drains to loads 15.0, to the
pin 5.4; input to gates 12.0 (budget 10 each).
