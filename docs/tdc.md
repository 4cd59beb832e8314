# TDC: phase-scaled Vernier time-to-digital converter

The loop's phase detector: REF's rising edge (START) runs a five-stage phase-regulator ring; RRD
strobes the ring's taps and captures its Gray rotation counter; the last stage step, the residue
r, is launched into an eight-stage Vernier line. Ideas from "Design of a phase-scaled Vernier TDC"
(sections 3.2 to 3.5, 5.2, 5.5) and "A Wide-Range, High-Resolution, Compact, CMOS Time to Digital
Converter" (sections 3.1, 4). All figures below are from the transistor schematic in the bench
`tdc` (`signoff sim signoff/adpll.toml tdc --corner <c>`); the run that made each is named.

## Code definition as built

The decode of docs/design.md ("TDC: code definition") holds as written: rest state of the taps
p1..p5 = 1 0 1 0 1; `m3..m0` the Gray code of P, the p5 toggles since START, captured at RRD's
rising edge; `qm_k` = p_k sampled at RRD (through the tap's two-inverter buffer, same sense);
parity of P = NOT qm5, P := P + 1 when it differs; `s_k = qm_k XOR rest_k XOR (P mod 2)`, c = ones
in s1..s4; C = 5P + c; `qr_i` = 1 while the slow edge still leads; f = ones in qr7..qr0;
`D = C*K_cf + f - off(c, P mod 2)`. What the circuit adds, and the logic must follow:

1. **First rotation.** The first rotation's offset applies to the codes with P = 0 (C = 0..4):
   `D = C*K_cf + f - off(c, 0) - off_first` when P = 0. Its measured size is small (see the
   calibration tables), but it is a separate constant.
2. **Zero of D.** The bench's calibration sets the offsets so that D is the input interval in fine
   steps (D = t/delta on the calibration's line, REF pin to RRD pin). Any constant added to all
   eleven offsets only moves the loop's lock point.
3. **qr0** is the first Vernier stage's arbiter, qr7 the last; f counts ones (bubbles count).
4. **Coarse mode.** With `fine_en` low neither Vernier line starts and the Vernier arbiters are not
   clocked: `qr7..qr0` keep the last fine conversion's values. The logic must ignore them and use
   C alone.
5. **Counter lag and span.** The ripple counter's Gray output follows a p5 toggle by 40 to 50 ps
   at tt, so near a p5 edge the captured count is often one short; the parity rule corrects it
   (tested at every p5 edge +-1 ps, R7). The lag stays below T_nor, so it is never two short.
   The count is right for P = 0..15 (checked on the ring and counter alone: ss to P = 12 in
   2 ns, ff to P = 15, T_nor 70 ps at ff); P reaches 8 at most by 550 ps + the strobe at ff.
   Beyond 15 the four bits read 31 - P (a five-bit Gray code without its top bit).
6. **Ring run.** The ring runs while START (REF) is high, i.e. 2 ns of the 4 ns REF period, not
   only until the conversion ends; START falling resets ring and counter. The outputs are held
   (SR latches) from the conversion's end until the next RRD.

## Circuit as built (spice/)

| file | what | devices |
|---|---|---|
| `tdc_ring.sp` | START buffer (2 inverters), five identical NAND-structured stages (stage 1's second input is START, the others' tied high: the balanced NAND); pull-up two series 2-fin pmos, pull-down 1-fin input nmos over a 2-fin nmos; 0.60 fF tap capacitor | 29 |
| `sa_arbiter.sp` | StrongARM sense amplifier (local 2-fin complement of d, 2-fin input pair and tail, 2-fin cross-coupled pairs, precharge of sense nodes and pair drains) and a NAND SR latch | 21 |
| `tdc_rot.sp` | four master-slave toggle flops in a ripple: slave Q_k = Gray bit g_k (toggles on its clock's rising edge); master node a_k (toggles on the falling edge) = next binary bit, buffered (an_k) and inverted into flop k+1's clock; START low clears | 54 |
| `tdc_launch.sp` | RRD buffer; per tap: 1-fin inverter (the tap's only load), 2-fin true copy pt (the coarse arbiter's input), transmission-gate polarity mux, transmission-gate XNOR select `XNOR(qm_c, qm_c+1)` for tap c+2, NAND3 with the arm; NAND5 to the slow line; 7-stage replica of the ring stage (first stage NAND'd with fine_en), the same buffer, gates, NAND3 and NAND5 to the fast line | 185 |
| `vernier_stage.sp` | slow pair (1-fin inverters, 0.10 fF on the middle node), fast pair (2-fin) | 8 |
| `vernier.sp` (parent) | 8 stages, 8 arbiters (d = slow, ck = fast), one end stage as load | |
| `tdc.sp` (parent) | ring, 5 coarse arbiters on pt1..pt5, launch, counter, 4 capture arbiters on g3..g0, Vernier | 697 in all |

Why the launch is built so:
- **Select from the wavefront.** In an odd inverting ring p_k = p_(k+1) only between tap k's toggle
  and tap k+1's, so `XNOR(qm_c, qm_(c+1))` marks c with no parity term; for every word the ring can
  produce it agrees with the thermometer count of the code definition, and a metastable boundary
  arbiter moves it by one stage only.
- **Arm.** Replica stage 4 (RRD + 4 t_s) enables the tap NAND3s: after tap c+2's first toggle
  (at most RRD + 2 t_s) and before its second (RRD + 6 t_s or later). The arbiters' settling
  glitches and the previous conversion's select are blocked; a late-resolving boundary arbiter has
  until about RRD + 6 t_s before the launch edge (R5).
- **Tap buffers.** A first cut loaded the taps with the arbiters and the mux directly; t_s rose
  10% after RRD (docs/failures.md). Each tap now drives one 1-fin inverter only; pb taps are
  loaded equally (a dummy on pb1..pb4 stands for the counter on pb5).
- **Margin m.** The replica's tap capacitors are 8% below the ring's, which puts the advance r + m
  inside the window [delta, 8 delta) for all ten (c, parity); m is a fraction of t_s and scales
  with it across corners.

## Timing budget, measured

Figures per corner from the bench `tdc` (schematic, final netlist): tt from
`TDC_NCONV=120 signoff sim signoff/adpll.toml tdc --corner tt` (124 conversions: 64 uniform, 60
boundary and p5-edge), ss and ff from `TDC_NCONV=110 ... --corner ss,ff`. t_s and its spread come
from the pre-run (REF high 2 ns, RRD at 550 ps, stage delays after the first pass), the rest from
the sweep. fine_min / fine_max: the smallest and largest f met (the window is f = 1..7).
ff did not run: its pre-run stopped on "timestep too small" at the REF source resistor's node
(80 ohm into the BUFx2 gate, 3 ps step); see docs/failures.md. The ring and counter alone ran
at ff (T_nor 70 ps, t_s 14 ps, counter right to P = 15).

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| t_s (ps) | 24 (34 / 17) | 21.5 | 31.6 | not run |
| stage spread, (max - min)/mean (%) | <= 5 | 4.0 | 0.9 | not run |
| fine step delta (ps) | 5.5 (7.9 / 3.9), 3..9 | 5.59 | 8.09 | not run |
| K_cf | t_s/delta | 3.85 | 3.90 | not run |
| range (ps) | >= 550 | 550 | 550 | not run |
| INL (LSB) | <= 2 | 0.79 | 0.54 | not run |
| boundary errors (R5, R6, R7) | 0 | 0 (60 cases) | 0 (40 cases) | not run |
| done after REF (ns) | <= 1.4 at ss | 0.848 | 0.955 | not run |
| f met, smallest / largest | 1 .. 7 | 1 / 7 | 1 / 7 | not run |
| worst arbiter settling seen (ps) | | 107 | 182 | not run |
| select decode after the last qm (ps) | | 22 | 30 | not run |
| 6 t_s - t_arb - 20 (ps) | >= 2 x decode | 2 (fails: 2 x 22) | -12 (fails) | not run |
| power (mW, REF period 4 ns, ring running 2 ns) | <= 1.5 | 0.043 | 0.031 | not run |
| CPU minutes of the bench | <= 10 aimed | 20.4 (124 conv.) | 21.5 (112 conv.) | not run |

## Bench `tdc` (bench/tdc.tcl)

- REF and RRD: 20 ps PWL sources through `{100*rscale}` into BUFx2; REF's net carries one INVx1
  more (the retimer's input), RRD's one INVx1 (the counter's capture); fine_en from an INVx1;
  outputs loaded by `{0.5f*cscale}` each. The TDC has its own supply source.
- Pre-run: one loop-like conversion (REF high 2 ns, RRD at 550 ps): t_s, stage spread, the
  buffered taps' toggles, power over a 4 ns REF period.
- Sweep, "START to done only" (REF falls 360 ps x the corner's time scale after RRD, rests 160 ps
  x scale): phase 1 a uniform sweep 0..550 ps; phase 2 each coarse boundary that phase 1 found
  +-3 ps (R5, R6) and each p5 edge +-1 ps as well (R7). 150 conversions in all by default
  (`TDC_NCONV` sets another count); two ngspice processes, trap, step at most 3 ps.
- The input interval of each conversion is taken from the 50% crossings at the TDC's ref and rrd
  pins; codes are sampled just before the next REF. Decode, calibration, transfer, INL:
  `tcl/tdcmeas.tcl`, tested in `tests/tdcmeas.test`. Calibration, as a code-density calibration
  would, from the fine code's transitions inside each coarse step: delta from their slope inside
  a step; K_cf from each (c, parity) met at two coarse codes a rotation pair apart; each offset
  as the mean residue of its transitions; the first rotation's offset as the P = 0 residue.
- Writes `$SIGNOFF_DIR/tdc_cal_<corner>.txt` (K_cf, delta, the ten offsets, the first rotation's
  offset: the logic's presets), `tdc/conversions_<corner>.txt` (raw bits, read back through
  `tdcmeas::read_conversions`) and `tdc/decoded_<corner>.txt`.
- Step: a 3 ps maximum step moves the ring's crossings by 0.1% against 1 ps (a systematic 0.1 ps a
  stage, checked on the tt pre-run); 6 ps failed to converge.

## What misses, and what is not done here
- **Window margin (R6).** At tt the fine count f spans 1..7: the advance r + m fills the usable
  window [delta, 8 delta) with under one step to spare at either end. The per-(c, parity) offsets
  still spread by 1.5 steps (8 ps) on top of K_cf = 3.85, so `8 delta >= t_s + 2m` holds only
  with m of a few ps, short of 3 sigma. Not run here: the mismatch bench (`tdc_mc`). Estimate:
  about 30 devices differ between the slow and the fast path (7 stages, buffers, gates), each
  stage's delay moves by about 0.5 ps at 10.6 mV (2 fins): sigma about 2.5 ps, 3 sigma about
  7.5 ps (1.3 steps) at tt. Remedies, not yet made: a ninth and tenth Vernier stage (the parent
  only), or equal tap-to-slow-line delays for both polarities (the offset spread).
- **Arbiter resolution.** The bench prints the worst settling of the coarse arbiters over all its
  conversions, boundary cases included (107 ps at tt): some boundary cases land within a small
  fraction of a ps of the balance point. With that figure the review's budget
  `6 t_s - t_arb - 20 ps` is 2 ps at tt, below twice the decode (22 ps); no conversion was wrong,
  because the select only has to settle before tap c+2's second toggle. The 1 ps-input resolution
  at ss (<= 40 ps) was not isolated on the final arbiter: the stand-alone sense amplifier with
  two-fin regeneration settled in 46 ps at tt on a 1 ps grid (not at ss).
- **t_s** is 21.5 ps at tt, below the 24 ps aimed at; K_cf follows it (3.85).
- **CPU.** 20 CPU-minutes at tt for 124 conversions, against 10 aimed at: about 700 BSIM-CMG
  devices at about 10 us an evaluation, and a step of at most 3 ps. The default of the bench is
  150 conversions.
- No PNG plot: no plotting package is installed on this machine.
