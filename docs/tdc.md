# TDC: phase-scaled Vernier time-to-digital converter

The loop's phase detector: REF's rising edge (START) runs a five-stage phase-regulator ring; RRD
strobes the ring's taps and captures its Gray rotation counter; the last stage step, the residue
r, is launched into an eight-stage Vernier line. Ideas from "Design of a phase-scaled Vernier TDC"
(sections 3.2 to 3.5, 5.2, 5.5) and "A Wide-Range, High-Resolution, Compact, CMOS Time to Digital
Converter" (sections 3.1, 4). The code definition is in `docs/design.md` ("TDC: code
definition", frozen); the measured figures are in the datasheet's results table (bench `tdc`,
`signoff sim signoff/adpll.toml tdc --corner <c>`) and the figures below it.

## Circuit (spice/)

| file | what |
|---|---|
| `tdc_ring.sp` | START buffer (2 inverters), five identical NAND-structured stages (stage 1's second input is START, the others' tied high: the balanced NAND); pull-up two series 2-fin pmos, pull-down 1-fin input nmos over a 2-fin nmos; 0.60 fF tap capacitor |
| `sa_arbiter.sp` | StrongARM sense amplifier (local 2-fin complement of d, 2-fin input pair and tail, 2-fin cross-coupled pairs, precharge of sense nodes and pair drains) and an SR latch of two OAI21 gates whose `hold` input freezes it |
| `tdc_rot.sp` | four master-slave toggle flops in a ripple: slave Q_k = Gray bit g_k; master node a_k = next binary bit, buffered (an_k) and inverted into flop k+1's clock; START low clears |
| `tdc_launch.sp` | RRD buffer; per tap: 1-fin inverter (the tap's only load), 2-fin true copy pt (the coarse arbiter's input), transmission-gate polarity mux, transmission-gate XNOR select `XNOR(qm_c, qm_c+1)` for tap c+2, NAND3 with the arm, one of five parallel pull-ups on the slow line, which one reset device (the arm's complement) holds low; 7-stage replica of the ring stage (first stage NAND'd with fine_en), the same buffer, gates, NAND3 and merge to the fast line; hold buffer from replica stage 3 |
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
  new one (2.9 LSB off). The arbiters' latches are now frozen from replica stage 3 (about RRD + 3.4
  t_s, and two inverters) until RRD falls. A decision made later is discarded; the latch keeps what
  it held, and the select decodes the same value, so the launched tap is c+2 of the reported c
  whatever the resolution time. Only a tap at the strobe is still unresolved then, and for it either
  value is a right coarse call: the Vernier window holds r on both sides of a boundary. The select
  then has until tap c+2's second toggle (at least RRD + 6 t_s), less the hold buffer and the XNOR;
  the bench prints that margin (`select_margin_ps`).
- **Arm.** Replica stage 4 (RRD + 3.6 to 3.8 t_s: the replica runs a little faster than the ring)
  enables the tap NAND3s, after tap c+2's first toggle and before its second; the arbiters' settling
  glitches and the previous conversion's select are blocked.
- **One merge for every tap.** The taps' NAND3s pull the slow line up through five parallel
  pull-ups; one reset device, driven by the arm's complement, holds it low until the arm. A
  series NAND5 there gives each tap its own launch delay: a falling input charges the stack nodes
  above it with the output, so the delay grows with the input's depth in the stack, the (c,
  parity) offsets run monotone in the launched tap, and that spread is most of the uncalibrated
  INL and a part of the window. The line floats low from the arm to the launch (up to about four
  stage delays, leakage only) and stays high after the launch until RRD falls. The fast line has
  the same merge, the replica's NAND3 on one pull-up and four held off.
- **Slow line held after the launch.** The line stays high until RRD falls; before, it fell one
  rotation after the launch. A Vernier arbiter whose slow edge comes during its regeneration (a
  decided 0) then parks its sense node part-way with the input pair's path cut, and the decision
  can reverse nanoseconds later (see "Not done here").
- **Tap buffers.** Each tap drives one 1-fin inverter only; pb taps are loaded equally (a dummy on
  pb1..pb4 stands for the counter on pb5); replica stages carry the same inverter.
- **Margin m and the window.** The coarse arbiters decide 10 to 15 ps after the strobe (later for
  a falling tap: the sense amplifier still integrates its input while it regenerates), so r, from
  the last counted tap's crossing to RRD, runs from about -15 to +14 ps at tt, not 0 to t_s. The
  Vernier's window is [-Δ, 8Δ) of f = 0..8 (f = 0 and f = 8 are codes: the coarse boundaries keep
  the advance inside it). The replica's tap capacitors, below the ring's, centre the advance
  r + m, less the Vernier arbiters' balance point, in it; m scales with t_s. The centre does not
  scale quite as t_s: the coarse arbiters' aperture grows faster than a stage delay toward ss, so
  at ss the advance sits low in the window and at ff high. The capacitors are set for the largest
  least margin over the corners, counted in the launch/replica σ of each corner (σ from each
  device's threshold sensitivity on the ring, replica, tap and fast paths, `avt1/sqrt(nfin)` a
  device, summed in quadrature). The bench prints the least distance to either end
  (`window_low_ps`, `window_high_ps`).
- **Fine step.** With junction capacitance on every device the 0.10 fF trim on the slow pair's
  middle node gave Δ = 6.9 ps at tt, which would be about 10 ps at ss. Without it the 1-fin slow
  pair against the 2-fin fast pair, both loaded by an arbiter, gives a Δ that keeps more than 15%
  from both limits (3 and 9 ps) at ss and at ff.

## Bench `tdc` (bench/tdc.tcl, runs in tcl/tdcchar.tcl)

- **Stimulus.** REF and RRD: 20 ps PWL sources through `{100*rscale}` into BUFx2; REF's net carries
  one INVx1 more (the retimer's input), RRD's one INVx1 (the counter's capture); fine_en from an
  INVx1; outputs loaded by `{0.5f*cscale}` each; the TDC has its own supply source. Gear of order 2,
  step at most 3 ps, current tolerance 10 pA (at -40 °C the default 1 pA took 8.8 Newton
  iterations a step against 3.9, for leads within 0.4 ps; at tt the same to 1e-6 ps).
- **One deck a conversion.** Every conversion starts from rest, REF's edge 100 ps after the supply
  ramp, so none loads the next (in one deck the held code of one conversion moved the next one's
  tap crossings by up to 4 ps, and two conversions placing one fine transition disagreed by
  1.4 ps). Up to four ngspice processes run at once, each in its own folder, one thread each.
- **Pre-run, the longest conversion.** One loop-like conversion at the end of the long range
  (below), REF high 2 ns and low 2 ns as at word 8: t_s from the line through the ring's toggles
  12 on (the toggles that the codes of rotation 1 on launch, C + 7), the stage spread, the first
  rotation's constant (toggles 7..11, launched by C = 0..4, against that line), Δ from the
  Vernier's stage nodes, `K_cf = t_s/Δ`, the strobe delay, the sources' skew and the power over
  the 4 ns REF period; its code is read at REF's fall. Before the strobe every deck runs alike, so
  its buffered taps' crossings give every coarse boundary (the input at which a crossing meets
  the strobe) and its counter's Gray bits every count's edge, exactly.
- **Placement.** One conversion at each coarse boundary and each counter edge (the capture
  arbiters on the Gray bits), at the input where the edge leads the strobe by the arbiter's
  balance lead, in batches of four in order of input, each placed from the balances bracketed so
  far (`tdcmeas::next_leads`). The search starts at a lead of -0.385 t_s for a rising tap and
  -0.73 t_s for a falling one (the balances met at tt and ff), a counter edge at the coarse
  arbiters' balance of its direction (the same cell), ±0.4 ps; while one-sided it steps 0.6 ps,
  doubling with each conversion; then it bisects; a bracket under 0.8 ps gets its conversion
  0.25 ps above the decided-1 end, so that it decodes the step above its boundary where the
  boundaries' balances differ a little. Every conversion adds to the brackets each edge of the
  pre-run within 30 ps of its input, with the input less that edge's x0 as the edge lead and the
  arbiter's decision (the input frame: a conversion's own tap crossing after its strobe is moved
  by the arbiter's kickback, about 0.3 ps, of opposite sign for a rising and a falling tap); only
  pairs within 0.45 t_s of the starting lead count. A second pass repeats the edges whose nearest
  conversion is more than 1 ps from the balance; a coarse step that no conversion decoded gets one
  at its middle. The conversions at the boundaries are the coarse steps' conversions: one a step.
  `boundary_place_ps` and `counter_place_ps` are the worst distance of an edge's nearest
  conversion from its balance, plus the bracket's half width (`tdcmeas::place_max`; 99 when a
  balance stays unbracketed).
- **Codes read at the sample.** The codes are read at REF's fall, 450 ps × the corner's scale after
  RRD: a Vernier arbiter whose decision is against its latch's power-up state writes it about
  20 ps after the slow edge reaches its stage, about 380 ps after RRD at tt and C = 0. A code
  not at a logic level then is converted again with REF high until the logic's own sample (2 ns
  after REF's rise); still unresolved, it is a wrong code (`unresolved`).
- **Fine transitions from saved node times.** Each conversion writes the rising edges of the slow
  and fast lines at stages 1..8. The edge lead at stage 1 moves one for one with the input inside a
  coarse step (0.1 ps over a step at tt); the later stages' leads do not: a stage loses more lead
  while the edges are far apart, so that at tt a conversion at the top of a step put stage 8's
  transition 2.5 ps earlier than one at its bottom (a transition located from two conversions
  disagreed by 3.1 ps, `fine_loc_lsb` 0.27). The transition of stage j is where its lead meets
  the Vernier arbiters' balance (bracketed over all conversions, `tdcmeas::balance`): the stage-1
  lead at which that happens is read from all conversions' pairs of stage-1 and stage-j leads
  (`tdcmeas::lead_at`), and each conversion places it in its own step by its stage-1 lead
  (`tdcmeas::fine_locate`; the same conversions then agree within 0.6 ps). A transition counts
  only inside its conversion's coarse step; one met from two conversions is averaged and their
  disagreement bounds its location (`fine_loc_lsb`, with the balance's bracket).
- **Row figures (V2).** The row's transfer is one line: `D = C K_cf + f - (P = 0 ? off_r0 : 0)`
  with `K_cf` and the first rotation's constant from the pre-run, none fitted on the judged
  conversions. `fine_step_ps` is the inverse least-squares slope of its transitions,
  `inl_lsb` their largest distance from that line, `range_ps` the input up to which no conversion
  is wrong or unread and no transition falls more than a step, within 0 to 550 ps.
- **Long inputs (L4).** RRD is the retimer's second flop: at word 8 the input reaches 2 T at 2 GHz
  plus the retimer's clock-to-rrd (bench `clocking`: 41.8, 59.4 and 30.2 ps at tt, ss and ff;
  `range_long_target_ps`). The sweep runs to the slowest corner's, 1059.4 ps, plus 5 ps at every
  corner. Past 550 ps one coarse boundary in `long_stride` gets a conversion (the cost at ff) and
  every counter edge one, by corner (`long_stride`; ss: every sixth boundary and the counter
  edges; tt and ff: the longest conversion only), so that the bench keeps near 8 CPU-minutes;
  `TDC_LONG_STRIDE=1` sweeps every step. `range_long_ps`, `inl_long_lsb` (the
  row's line) and `inl_long_cal_lsb` over that range; the calibration spans it.
- **Calibrated figures (the project's own).** The code-density calibration of the logic
  (`tdcmeas::calibrate_eqs`: Δ from each step's transitions, `K_cf` from each (c, parity) met a
  rotation apart, ten offsets and the first rotation's) gives `kcf_cal`, `fine_step_cal_ps` and
  `inl_cal_lsb`, and the presets `$SIGNOFF_DIR/tdc_cal_<corner>.txt`.
- **Every conversion checked.** Its calibrated code must lie within 1.5 LSB of the calibrated line
  at its measured input (a launch against the wrong coarse code is K_cf - 1, about 3.6 LSB, off),
  and each fine bit must agree with its own stage's lead against the Vernier balance (a lead
  within the balance's bracket, or 0.5 ps, reads either way; `tdcmeas::fine_disagree`).
  `wrong_codes` counts the conversions that fail either or stay unresolved, `fine_flips` those
  with a fine bit against its lead, `boundary_errors` the wrong ones up to 550 ps.
- **Timing figures.** `t_arb_ps` (strobe to the last coarse arbiter change), `hold_ps` (strobe to
  the freeze), `select_margin_ps` (last select change to the launch), `done_ns` (REF to the last
  output change up to 550 ps), `done_long_ns` (over all), `finish_margin_ps` (REF's fall at
  2 ns, less the logic's 41 ps of setup and clock uncertainty, less the latest finish:
  `tdcmeas::finish_margin`), `fine_min`/`fine_max` (f met), `cpu_min`.
- **Files.** `tdc/conversions_<corner>.txt` (raw bits, read back by `tdcmeas::read_conversions`),
  `tdc/decoded_<corner>.txt`, `tdc_cal_<corner>.txt`. `tests/cases/tdc_bench_tt.txt` and
  `tdc_bench_tt_cal.txt` are one tt run's, decoded alike by Tcl and `rtl/tdc_decode.sv`.

## Characterisation for the model and loop benches (`tdcchar::measure dir`)

A probe first: one conversion from rest that records every buffered tap's crossing until REF
falls (twice as long if the ring has not reached step 15); its crossings give each coarse
boundary (the input at which a crossing meets the strobe node; the coarse arbiters count a rising
tap about 0.42 t_s and a falling tap about 0.70 t_s after it arrives, so after the first rotation
the steps alternate narrow and wide, about 15 and 33 ps at tt) and the stage delay. Then one deck
of conversions, one in the middle of each coarse step 2 and 5 to 15 (every (c, parity) after the
first rotation and the first rotation's); a step that none met is placed again with the balance
that the conversions themselves showed, twice at most. REF stays high at least 1.1 times the
probe's settling time. The decks use a 10 pA current tolerance (at -40 C the default doubled the
Newton iterations). From their saved node times as above: t_s (ring toggles), Δ and
`K_cf` (calibration), the ten offsets (dict keys `c0p0` .. `c4p1`) and `off_r0`, and the model's
`t_start_ps` (coarse boundaries: `C = floor((t - T_START)/t_s)`) and `m_fast_ps`
(`f = floor((t - C t_s - T_START + m)/Δ)`), `t_done_ps` and `cpu_min`.

## Not done here
- **Late reversals of the Vernier latches (review T1).** A decided 0 near the balance can reverse
  0.65 to 3.45 ns after its decision at ss (about 1 ns at tt, none within 4.3 ns at ff), before
  the logic samples the code at REF's fall; bench `tdc` reads earlier and does not see it. Holding
  the eight latches from the end stage's fast output through ten inverters stopped it at ss but
  froze three top-stage bits before they resolved at ff (three wrong codes): not kept. A longer
  hold delay, or letting the lines fall one rotation after the launch again, is the next step.
- **Window margin (R6)** against 3σ of mismatch: with the launch made uniform the window's
  margins are still below 3σ of the launch/replica mismatch, at every corner on at least one
  side (σ by device sensitivity), and the mismatch run (`tdc_mc`) has seeds that overrun the
  window's top end by a little under 2 ps. The replica stages do not carry a ring tap's full load
  (no arbiter input), so the replica runs at 0.905 and 0.950 of seven stage delays at ss and ff
  and m moves with the corner. The coarse
  arbiters' late, rise/fall-unequal aperture takes about a fifth of t_s of the window, and the
  centre moves with the corner (low at ss, high at ff), which the replica's capacitors cannot
  follow. A coarse arbiter with equal aperture for both edges, a replica that tracks the
  arbiters' aperture, or two-fin input devices in the ring and replica stages (the largest terms
  of σ) are the remedies.
- **Bench cost (V1):** a conversion from rest costs 8 to 16 CPU-s under a loaded machine (the
  supply ramp and the 450 ps after RRD are most of it), so one conversion a coarse step and a
  counter edge lands near the 8 CPU-minutes aimed at, and above it at ss and ff (31 boundaries
  under 550 ps at ff); `cpu_min`.
- **Long inputs (L4):** past 550 ps ss converts one boundary in six and every counter edge, tt
  and ff the longest input only (`long_conversions`); `TDC_LONG_STRIDE=1` sweeps every step
  (about 20 CPU-minutes more at ff).
- **Counter edges:** the capture arbiters' balance is bracketed from two to five edges a
  direction, so `counter_place_ps` stays above 1 ps (unbracketed for the falling edges at ss).
- No PNG plot: no plotting package is installed on this machine.

## Mismatch run (`tdc_mc`)

bench/tdc_mc.tcl; threshold offsets from tcl/mismatch.tcl, figures from `tdcchar::mc_figures`.

- **Offsets.** For seed s (1 .. the corner's `mc_samples`) the deck's hierarchy is expanded so
  that every instance path has its own subcircuit copy, and every device, the kit cells' too,
  gets `delvtrand` drawn from a Gaussian of sigma `avt1/sqrt(nfin)` (SplitMix64 and Box-Muller,
  in a fixed walk order): the same seed gives the same chip on every machine.
- **Calibration of the chip.** One loop-like conversion (RRD 550 ps after REF, REF high for
  the span and the hold) gives this chip's t_s, Δ, `K_cf = t_s/Δ`, the first rotation's
  constant and the predicted coarse boundaries, as the bench `tdc` pre-run does; none is fitted
  on the judged sweep.
- **Conversions as in bench `tdc`.** One deck a conversion, from rest (REF 100 ps after the
  supply ramp), current tolerance 10 pA, codes read at REF's fall 450 ps × the corner's scale
  after RRD (`tdcchar::convert`); a code still resolving then is converted again with REF high to
  the logic's sample (2 ns after REF), and once more 2 ps earlier.
- **Judged sweep.** One conversion a coarse step from 0 to 550 ps, between the predicted
  boundaries moved by the coarse arbiters' balance (a constant in the bench per corner and
  crossing direction, from bench `tdc`'s bracketed boundaries: a tap is still counted when it
  crosses some ps after the strobe, later for a falling tap); its place in the step moves by the golden ratio from step to step, so that each Vernier
  arbiter meets edge leads on both sides of its own balance. A step that no conversion reached
  gets one more conversion; a gap left after that fails the sample.
- **Transitions.** From each conversion's saved stage-node times by bench `tdc`'s rule (stage
  j's transition where the stage-1 lead reaches the value at which stage j's lead meets the
  balance, read from all the sample's conversions), but with each Vernier arbiter's own balance:
  the pooled one held inside the bracket of that arbiter's own decisions, for mismatch gives each
  arbiter its own. A step's ends come from its conversion's tap crossings nearest the strobe and
  the coarse balance constant, held inside the bracket that the sample's coarse decisions give;
  the step ends decide which extrapolated transitions count, so an error in that constant moves
  the INL a little as well as the window margins.
- **INL.** The row's line `D = C K_cf + f - (P = 0 ? off_r0 : 0)` through the transitions inside
  0 .. 551 ps, the largest distance from the least-squares line, in fine steps; the bench prints
  the worst sample (`inl_lsb`) and each sample's line.
- **Window margins.** Each step's advance at its ends against the Vernier window
  [-Δ, 8Δ): low = step start - t(f = 1) + Δ, high = t(f = 8) + Δ - step end; the least over
  the steps and samples (`window_low_min_ps`, `window_high_min_ps`). They carry the error of
  the coarse balance constant one for one.
- **Cost.** Seeds run in four workers, each its own folder and one ngspice at a time; `cpu_min`
  sums them. `TDC_MC_SAMPLES` sets fewer seeds while designing (the row always uses the corner's).
