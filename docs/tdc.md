# TDC: phase-scaled Vernier time-to-digital converter

The loop's phase detector: REF's rising edge (START) runs a five-stage phase-regulator ring; RRD
strobes the ring's taps and captures its Gray rotation counter; the last stage step, the residue
r, is launched into an eight-stage Vernier line. Ideas from "Design of a phase-scaled Vernier TDC"
(sections 3.2 to 3.5, 5.2, 5.5) and "A Wide-Range, High-Resolution, Compact, CMOS Time to Digital
Converter" (sections 3.1, 4). The code definition is in `docs/design.md` ("TDC: code
definition", frozen); the measured figures are in the README's results table (bench `tdc`,
`signoff sim signoff/adpll.toml tdc --corner <c>`) and the figures below it.

## Circuit (spice/)

| file | what |
|---|---|
| `tdc_ring.sp` | START buffer (2 inverters), five identical NAND-structured stages (stage 1's second input is START, the others' tied high: the balanced NAND); pull-up two series 2-fin pmos, pull-down 1-fin input nmos over a 2-fin nmos; 0.60 fF tap capacitor |
| `sa_arbiter.sp` | StrongARM sense amplifier (local 2-fin complement of d, 2-fin input pair and tail, 2-fin cross-coupled pairs, precharge of sense nodes and pair drains) and an SR latch of two OAI21 gates whose `hold` input freezes it |
| `tdc_rot.sp` | four master-slave toggle flops in a ripple: slave Q_k = Gray bit g_k; master node a_k = next binary bit, buffered (an_k) and inverted into flop k+1's clock; START low clears |
| `tdc_launch.sp` | RRD buffer; per tap: 1-fin inverter (the tap's only load), 2-fin true copy pt (the coarse arbiter's input), transmission-gate polarity mux, transmission-gate XNOR select `XNOR(qm_c, qm_c+1)` for tap c+2, NAND3 with the arm; NAND5 to the slow line; 7-stage replica of the ring stage (first stage NAND'd with fine_en), the same buffer, gates, NAND3 and NAND5 to the fast line; hold buffer from replica stage 3 |
| `vernier_stage.sp` | slow pair (1-fin inverters), fast pair (2-fin): the fin ratio alone sets Δ |
| `vernier.sp` (parent) | 8 stages, 8 arbiters (d = slow, ck = fast, hold low), one end stage as load |
| `tdc.sp` (parent) | ring, 5 coarse arbiters on pt1..pt5 (held by the launch), launch, counter, 4 capture arbiters on g3..g0, Vernier |

Why it is built so:
- **Select from the wavefront.** In an odd inverting ring p_k = p_(k+1) only between tap k's toggle
  and tap k+1's, so `XNOR(qm_c, qm_(c+1))` marks c with no parity term, and a metastable boundary
  arbiter moves it by one stage only.
- **Frozen coarse arbiters (late resolution).** The launch decodes the coarse arbiters while they
  may still be resolving: at ss a boundary arbiter settled 233 ps after the strobe, after tap c+2's
  second toggle, so the slow line started from the old select's tap while the held code showed the
  new one (2.9 LSB off). The arbiters' latches are now frozen from replica stage 3 (RRD + 3 t_s
  and two inverters) until RRD falls. A decision made later is discarded; the latch keeps what it
  held, and the select decodes the same value, so the launched tap is c+2 of the reported c
  whatever the resolution time. Only a tap at the strobe is still unresolved at RRD + 3 t_s, and
  for it either value is a right coarse call: the Vernier window holds r on both sides of a
  boundary. The select then has until tap c+2's second toggle (at least RRD + 6 t_s), less the
  hold buffer and the XNOR; the bench prints that margin (`select_margin_ps`).
- **Arm.** Replica stage 4 (RRD + 4 t_s) enables the tap NAND3s, after tap c+2's first toggle and
  before its second; the arbiters' settling glitches and the previous conversion's select are
  blocked.
- **Tap buffers.** Each tap drives one 1-fin inverter only; pb taps are loaded equally (a dummy on
  pb1..pb4 stands for the counter on pb5); replica stages carry the same inverter.
- **Margin m and the window.** The coarse arbiters decide 10 to 15 ps after the strobe (later for
  a falling tap: the sense amplifier still integrates its input while it regenerates), so r, from
  the last counted tap's crossing to RRD, runs from about -15 to +14 ps at tt, not 0 to t_s. The
  Vernier's window is [-Δ, 8Δ) of f = 0..8 (f = 0 and f = 8 are codes: the coarse boundaries keep
  the advance inside it). The replica's tap capacitors, 17% below the ring's, centre the advance
  r + m, less the Vernier arbiters' balance point, in it; m scales with t_s. The bench prints the
  least distance to either end (`window_low_ps`, `window_high_ps`).
- **Fine step.** With junction capacitance on every device the 0.10 fF trim on the slow pair's
  middle node gave Δ = 6.9 ps at tt, which would be about 10 ps at ss. Without it the 1-fin slow
  pair against the 2-fin fast pair, both loaded by an arbiter, gives a Δ that keeps more than 15%
  from both limits (3 and 9 ps) at ss and at ff.

## Bench `tdc` (bench/tdc.tcl, runs in tcl/tdcchar.tcl)

- **Stimulus.** REF and RRD: 20 ps PWL sources through `{100*rscale}` into BUFx2; REF's net carries
  one INVx1 more (the retimer's input), RRD's one INVx1 (the counter's capture); fine_en from an
  INVx1; outputs loaded by `{0.5f*cscale}` each; the TDC has its own supply source. Gear of order 2,
  step at most 3 ps, one ngspice process at a time.
- **Pre-run.** One loop-like conversion (REF high 2 ns, RRD at 550 ps): t_s from the line through
  the ring's toggles 12 on (the toggles that the codes of rotation 1 on launch, C + 7), the stage
  spread, the first rotation's constant (toggles 7..11, launched by C = 0..4, against that line),
  Δ from the Vernier's stage nodes, `K_cf = t_s/Δ`, the power over a 4 ns REF period, and the
  predicted coarse boundaries (a buffered tap crossing at the strobe).
- **Conversions.** "START to done only" (REF falls 360 ps × the corner's scale after RRD). Round 1:
  five probes a crossing direction at -18..+2 ps about predicted boundaries, one at the start, one
  past 550 ps; they give the coarse arbiters' balance point (strobe minus tap crossing) and the
  prediction's error. Round 2: every coarse boundary bisected by two conversions 0.6 ps to either
  side of that balance; rounds 3 and 4 (2 and 5 ps past it) only for a boundary still open. Each
  conversion is also one conversion of its coarse step. REF rests 300 ps × the corner's scale
  between conversions: with 160 ps the Vernier's slow line had not fallen back when the next RRD
  came, and the held code of one conversion moved the next one's tap crossings by up to 4 ps.
- **Fine transitions from saved node times.** Each conversion writes the rising edges of the slow
  and fast lines at stages 1..8: the edge lead at stage j moves one for one with the input inside a
  coarse step, so with the Vernier arbiters' balance point (bracketed over all conversions,
  `tdcmeas::balance`) it gives the input at which f rises to j, for every j, without a sweep.
  A transition counts only inside its conversion's coarse step; one met from two conversions is
  averaged and their disagreement bounds its location (`fine_loc_lsb`).
- **Row figures (V2).** The row's transfer is one line: `D = C K_cf + f - (P = 0 ? off_r0 : 0)`
  with `K_cf` and the first rotation's constant from the pre-run, none fitted on the judged
  conversions. `fine_step_ps` is the inverse least-squares slope of its transitions,
  `inl_lsb` their largest distance from that line, `range_ps` the input up to which no conversion
  saturates and no transition falls more than a step.
- **Calibrated figures (the project's own).** The code-density calibration of the logic
  (`tdcmeas::calibrate_eqs`: Δ from each step's transitions, `K_cf` from each (c, parity) met a
  rotation apart, ten offsets and the first rotation's) gives `kcf_cal`, `fine_step_cal_ps` and
  `inl_cal_lsb`, and the presets `$SIGNOFF_DIR/tdc_cal_<corner>.txt`.
- **Every conversion checked.** Its calibrated code must lie within 1.5 LSB of the calibrated line
  at its measured input (a launch against the wrong coarse code is K_cf - 1, about 3.6 LSB, off):
  `boundary_errors` counts the others; the range ends at the first. `bracket_max_ps` is the widest bracket
  of a bisected boundary, `boundaries_open` the boundaries left unbracketed.
- **Timing figures.** `t_arb_ps` (strobe to the last coarse arbiter change), `hold_ps` (strobe to
  the freeze), `select_margin_ps` (last select change to the launch), `done_ns` (REF to the last
  output change), `fine_min`/`fine_max` (f met), `cpu_min`.
- **Files.** `tdc/conversions_<corner>.txt` (raw bits, read back by `tdcmeas::read_conversions`),
  `tdc/decoded_<corner>.txt`, `tdc_cal_<corner>.txt`. `tests/cases/tdc_bench_tt.txt` and
  `tdc_bench_tt_cal.txt` are one tt run's, decoded alike by Tcl and `rtl/tdc_decode.sv`.

## Characterisation for the model and loop benches (`tdcchar::measure dir`)

One deck of conversions, one a coarse step from code 2 to 15 (every (c, parity) after the first
rotation and the first rotation's), placed from the corner's stage delay; a second deck only for a
(c, parity) the first missed. From their saved node times as above: t_s (ring toggles), Δ and
`K_cf` (calibration), the ten offsets (dict keys `c0p0` .. `c4p1`) and `off_r0`, and the model's
`t_start_ps` (coarse boundaries: `C = floor((t - T_START)/t_s)`) and `m_fast_ps`
(`f = floor((t - C t_s - T_START + m)/Δ)`), `t_done_ps` and `cpu_min`.

## Not done here
- **Window margin (R6)** against 3σ of mismatch: the mismatch bench (`tdc_mc`) is not built. The
  coarse arbiters' late, rise/fall-unequal aperture takes about 5 ps of the window; at tt the
  replica taps of 0.50 fF leave the top end short (`window_high_ps` below zero), about 0.485 fF
  would centre it. A faster, symmetric coarse arbiter or a ninth Vernier stage is the remedy.
- **Bench cost (V1):** two to four conversions a coarse boundary and gear integration put the bench
  above the 8 CPU-minutes aimed at (`cpu_min`); at ff a conversion costs about 2.4 times tt's.
  `TDC_ROUNDS` caps the bisection rounds by count.
- **Location of the fine transitions:** one transition located from two conversions disagrees
  by up to about 1.4 ps (`fine_loc_lsb` a little above 0.25 LSB): a conversion's tap and line
  timing still depends slightly on the one before it.
- **Long inputs (L4):** the sweep stops at 550 ps; RRD at word 8 comes near 1.1 ns.
- No PNG plot: no plotting package is installed on this machine.
