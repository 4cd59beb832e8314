# Retimer, integer counter and output with duty-cycle corrector

Circuits as built (schematic, ASAP7 LVT, hand-written SPICE under `spice/`) and the benches that
judge them. Measured figures stand once, in the datasheet's results table (`docs/datasheet.md`), with the run that made
them; this page gives the circuits and the methods.

| block (files) | ports | does |
|---|---|---|
| retimer (`retimer.sp`) | `vdd vss ref ck rrd` | REF sampled on DCO rising edges by two static flops; `rrd` one DCO period after the edge that took REF |
| integer counter (`tspc_dff.sp` leaf, parent `dco_count.sp`) | `vdd vss ck rrd q4 q3 q2 q1 q0` | 5-bit synchronous count of DCO rising edges, captured on the first DCO falling edge after `rrd` rises |
| output (`edge_adjust`, `outbuf`, `dcc_detect`, `dcc_amp` leaves, parent `clkout.sp`) | `vdd vss vbn ck en out` | edge-adjust inverter, buffers to the 50 fF spine, RC duty detector and integrating amplifier |

## Retimer
Two static transmission-gate master-slave flops clocked on DCO rising edges, with a local clock
inverter pair (one inverter load on `ck`). The first flop samples REF; its master closes into a
latch while `ck` is high and must resolve an edge that fell near the DCO edge before `ck` falls,
when it opens again: the plan holds that under half a DCO period at the slow corner. The second
flop gives the sample one more DCO period, so `rrd` rises (falls) on the second DCO rising edge
after REF's rise (fall). A 6-fin inverter drives `rrd` into the TDC's 13 sense-amplifier clock
inputs and the rotation-counter capture (about 8 fF). Static flops were chosen over TSPC here: a
TSPC's last stage dips when it re-samples a 0, and `rrd` must not glitch. 38 devices.

## Integer counter
- `tspc_dff`: nine-device true single-phase clocked flop (p-latch, precharged n-stage, n-latch),
  an output inverter and a weak keeper (two 1-fin devices in series each way) on the last stage,
  so that it holds while its clock rests low. The n-latch pair is two fins: with one fin the
  latch node of the bit-0 toggle fell in about 55 ps at ff, longer than the high phase at the
  fast corner's top band, and bit 0 stuck. The precharged stage's pair is three fins so that its
  node falls before the stronger latch dips a held 1 below three quarters of vdd. 15 devices.
- `dco_count`: five count flops on `ck`; bit k toggles when bits k-1..0 are all 1
  (`d_k = q_k xor and(q_k-1..q_0)`, one kit AND and one kit XOR between flops); bit 0 feeds its
  own latch node back. A sixth flop delays `rrd` by one DCO edge; `en = rrd and not(rrd delayed)`
  is high from `rrd`'s rise to the next DCO rising edge, and the kit gate
  `gck = nor(ck, nand(rrd, not delayed))` is one clean low-phase pulse: five capture flops take the
  count on the first DCO falling edge after `rrd` rises and hold it (keepers) until the next
  capture. Next-state logic and the clock gate are kit cells (`AND2x2`, `AND3x1`, `AND4x1`,
  `XOR2xp5`, `NAND2xp5`, `NOR2xp33`), listed in the `clocking` bench's cells; a top-level deck that
  includes `dco_count.sp` needs them as well.
- Rating: the counter must count the fastest band the band search can visit at every corner
  (design review R3). The clocking bench runs it at 1.15 times each corner's top band, as the DCO
  bench measured it before the junction capacitance was added (6.26, 4.49 and 8.27 GHz at tt, ss
  and ff): 7.2, 5.2 and 9.5 GHz. The DCO bench also runs it from the real DCO at the top band.

## Output
- `edge_adjust`: an inverter whose pull-up is starved by a pmos and pull-down by an nmos, both on
  the one control `vc`: raising `vc` delays its rise and advances its fall. A 1-fin sense inverter
  on the output and two feedback stacks complete each swing: once the output has crossed, the
  stack on the side that `in` drives pulls it to the rail past the starving device. In each stack
  the device gated by the sense node sits next to the output and the one gated by `in` next to the
  rail, so the stack is off during the opposite edge and never fights it, and its inner node, held
  at the rail, is not shared with the output when `in` switches (with one device from the starved
  stack's inner node to the rail, that charge sharing moved each edge and `vc` ran to the rail).
  Without the stacks, at the low end of `vc` (2 GHz, 60% input) the starved fall did not reach
  vss within the cycle, each edge began where the last had stopped, and on mismatch seeds the
  corrector swung with a period near 5 ns instead of settling. `en` low holds its output high
  (spine low).
- `outbuf`: three inverters, 2 -> 8/7 -> 36/28 fins (pmos/nmos) into the 50 fF spine; the last
  stage's wider pmos gives the spine's rise and fall the same shape, so the RC average tracks the
  50%-crossing duty.
- `dcc_detect`: two RC sections (10 k, 50 fF each at tt) average the spine; a 50 k / 50 k divider
  with 40 fF gives vdd/2 with a like time constant.
- `dcc_amp`: two-stage Miller integrator. Stage 1: nmos pair of four 64-fin devices in series a
  side, pmos mirror of four 24-fin devices in series; stage 2: pmos common source (two 24-fin in
  series) with a mirrored nmos load; 150 fF Miller capacitor with 20 k in series (a zero for phase
  margin). Tails mirror the bias block's `vbn` through four 1-fin devices in series (about 4 uA at
  tt). Offset by sizing: about 1.7 mV sigma, 5 mV at 3 sigma (limit 7 mV); the mismatch run
  (`dcc_mc`, below) measures the duty that results. `en` low opens both tails and ties `vc` to
  vdd/2 through a 1-fin pmos (weakly: see Open).
- Loop: ck -> edge_adjust -> outbuf -> out (non-inverting); a spine duty above 50% lowers `vc`.

## Benches

| bench | runs (each from zero, `uic`, supplies up) | figures |
|---|---|---|
| `clocking` (`bench/clocking.tcl`) | retimer and counter at 1.15 x top band (6 ns) and at 4.0 GHz (9.5 ns); the retimer alone for its resolution (13 short runs) | `f_count_ghz`, `retimer_cq_ps`, `retimer_errors`, `count_errors`, `retimer_resolve_ps`, `retimer_half_period_frac`, `counter_power_mw`, `cpu_min` |
| `dcc` (`bench/dcc.tcl`) | clkout at 4.0 GHz (48 ns; 80 at ss) and 2.0 GHz (56 ns; 88 at ss), input duty 40, 50 and 60% | `duty_min_pct`, `duty_max_pct`, `duty_tail_pct`, `vc_min_v`, `vc_max_v`, `settle_ns`, `power_mw`, `cpu_min`; the six runs side by side on four workers (`bench/dcc.tcl run DIR NAME` a worker) |
| `dcc_mc` (`bench/dcc_mc.tcl`) | clkout over mismatch seeds 1..`mc_samples` at tt: per seed one run at 4.0 GHz (input duty 40 -> 50 -> 60%, 90.5 ns) and one at 2.0 GHz (60 -> 50 -> 40%, 108.4 ns) | `duty_min_pct`, `duty_max_pct`, `duty_tail_pct`, `unsettled_cases`, `cpu_min` |

- Clocks enter from a pulse source with 20 ps edges through {1k*rscale} and a kit `BUFx2`; REF at
  250 MHz the same way. `rrd` carries {8f*cscale} (the TDC's load); each captured bit drives a kit
  inverter; the spine is {50f*cscale}. `clkout`'s `vbn` comes from the bias block. The largest step
  is 2.5 ps (or T/60 in the clocking runs and T/100 in the duty runs where that is smaller): longer
  steps stopped on "timestep too small" at the clock input at ff.
- Count check: at every `ck` falling edge the running count must step by one (mod 32) and the
  captured word must equal the running count at the last capture edge.
- Retimer check: each REF edge gives one `rrd` edge, in the DCO period that starts on the second
  DCO rise after the rise that took REF. A REF edge within 5 ps of a DCO rise may be taken at that
  rise or the next (the aperture). `retimer_cq_ps` is the worst DCO-rise-to-`rrd` delay.
- Resolution: with the retimer alone at the fast rate, REF's source delay is bisected to 0.1 ps
  around the DCO edge at which the first flop's sample flips; REF is then placed 1 ps before and
  1 ps after that balance point, the sample must end high and low, and `retimer_resolve_ps` is the
  longer time from the DCO edge until the master's output stays within 10% of vdd of a rail (a
  master still between the rails at the DCO fall counts as half a period).
  `retimer_half_period_frac` is the larger of that and `retimer_cq_ps` over half the fast period.
- Duty: per-cycle duty at the spine's 50%-of-vdd crossings. The corrector's last approach is
  first order and at ss still moving at the end of a run, so the settled duty is the limit of
  three 2 ns window means 5 ns apart at the end of the run (`duty::extrapolate`): their last value
  when the last two agree within 0.05%, else `c + (c - b) r / (1 - r)` with `r = (c - b)/(b - a)`
  in (0, 1). A run that does neither, or whose limit lies more than 0.2% from its last window
  (`duty_tail_pct`), fails the bench: the limit is trusted only on a first-order tail (at 48 ns
  the ss 4 GHz, 60% run, still recovering from an undershoot, extrapolated 0.6% high). The windows are 5 ns, not 10 ns, apart because at ss the
  corrector first slews for about 15 ns after `en` rises (below), which three windows 10 ns apart
  reached into. `settle_ns` is the worst time from `en`'s rise until every 2 ns window stays within
  0.2% of the last. `vc_min_v` and `vc_max_v` are the edge adjuster's settled control over the
  runs: its room to the rails is the margin of the edge adjustment (design review S3).
- Mismatch run (`dcc_mc`): each seed gives every device of the deck, the kit buffers included, a
  threshold offset of sigma `avt1/sqrt(nfin)` (`tcl/mismatch.tcl`); both runs of a seed carry the
  same offsets. At most four runs go at once, each its own ngspice in its own folder. The input
  duty steps in one run (`duty::stepped_clock`, a PWL clock with 20 ps ramps, each step in the
  middle of a cycle), so a frequency needs one start-up instead of three. Each plateau is read as
  bench `dcc` reads a run: three 2 ns windows 5 ns apart at its end, `duty::extrapolate`, and the
  same 0.2% tail test. Plateaus from `en`: 36, 26 and 26 ns for 40, 50 and 60% at 4 GHz; 50, 30
  and 26 ns for 60, 50 and 40% at 2 GHz. Their lengths come from the seeds' own transients: on
  some seeds the control jumps higher when `en` rises, the spine has no edge for several ns and
  then undershoots; at 2 GHz the 60% case, the largest correction and the slowest to settle,
  comes first with twice the longest settling seen there, and the steps down to 50 and 40% settle
  as first-order tails. A plateau that still does not settle is read as the least and greatest
  2 ns mean over the span of the three windows
  (`duty::window_range`) and counted in `unsettled_cases`: a swing is judged by its extremes,
  never by its middle. The step is a hundredth of the period (2.5 ps at 4 GHz, 5 ps at 2 GHz).
  With the plateaus stepped 40 -> 50 -> 60% at both frequencies, the nominal devices (avt1 = 0,
  tt) read within 0.012% of bench `dcc`'s six separate runs; that comparison was made before the
  edge adjuster gained its feedback stacks and was not repeated after. The figures are the worst over
  seeds, frequencies and input duties.
- `tcl/duty.tcl` (tests in `tests/duty.test`, cases `tests/cases/duty_*`): per-cycle duty, window
  means, settling, extrapolation, a node's settling time, worst case, time average, word read-out,
  the count check, the stepped clock, a span's cycles and the swing of window means.
- Fault `dcc_divider_value` (`tests/faults/dcc_divider_value.patch`, applied by signoff to a copy):
  the detector divider's lower resistor written 56k instead of 50k. The corrector then holds the
  spine's average at 56/106 of vdd, about 2.8% of duty high, and row `duty_high_nominal` of bench
  `dcc` must fail (signoff reruns it at every corner).

## Gating
The `clocking` bench's figures reach `signoff/adpll.toml`'s goals through stretch rows (a goal
reads only figures that a check reports): count errors and retimer errors at most 0, clock-to-`rrd`
at most 111 ps (half the period of the slow corner's top band), and `retimer_half_period_frac` at
most 1, each the worst over the corners. The `dcc` bench's duty figures are the locked rows
`duty_low_nominal` and `duty_high_nominal`; the `dcc_mc` bench's are `duty_low` and `duty_high`
(tt only, over the mismatch run).

## Open
- Start-up at ss: while `en` is low, `vc` is held at vdd/2 only by a 1-fin pmos, and the first
  stage's output, left below vdd with the tails off, keeps the second stage's wide pmos conducting:
  `vc` rises to about 0.5 V before `en` rises and 0.55 V after; after
  `en` rises the spine has no edge for about 12 ns while `vc` slews down, and the approach then
  undershoots before its first-order tail, so the ss runs are 32 ns longer. Parking the
  first stage's output at vdd as well only moved the kick (that node's rise couples `vc` up in its
  turn) and left a slower ringing tail. A park of several fins on both sides of `vc`, and the
  amplifier's phase margin at ss, are the next changes.
- The counter's rating rests on the top bands measured before the junction change; the DCO
  resized after it tops out below those at every corner, so the rates keep about 15% or more of
  margin. The DCO bench's run of the counter from the real DCO at each corner's top band is the
  direct check.
