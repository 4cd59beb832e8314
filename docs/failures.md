# Design failures

Each design failure met while the blocks and the loop were designed, with what was seen (the run),
its cause and its fix. Runs are on the schematic unless a note names the model, an Icarus bench
or the timing script. "Open" marks a fault not yet fixed; where it has a row in
`signoff/pending`, the note names its key.

## Bias and DCO

### First sizing ran fast at both ends
- Seen: the first cut (9 fF band units, no fixed load) gave 7.16 GHz at the top band and 1.49 GHz
  at the bottom at tt: both about 16% fast.
- Cause: the off-state load of the banks (a switch junction in series with each capacitor, about
  the wire load of the inner node) was smaller than assumed, so the ring's own capacitance was
  lower than the tracking step calculation took.
- Fix: a fixed 22 fF in each half of the band bank (it sets the top band without changing the
  tracking step, which depends on the stage drive only) and the band unit raised to 11 fF.

### Off capacitors loaded the ring by their history
- Seen: at ss the preset codes (band 63, acq 23, trk 25) measured 3.980 GHz in a run of their own,
  where the same band and acquisition code had read 3.979 GHz at tracking 16 and 3.993 GHz at
  tracking 20 in the run that stepped to them: nine more units out had moved nothing.
- Cause: the banks were capacitors from the ring node to an inner plate that an nmos tied to vss.
  Off, the plate floats and follows the node; when the node falls, the plate goes below vss by up
  to the node swing times C/(C + C_plate), the off switch conducts backwards, and the plate's
  charge (so the unit's load) depends on where it was left: unit by unit, on the code history.
- Fix: the switch moved to the ring side (node - nmos - capacitor - vss) in the band and
  acquisition banks: off, every terminal stays between vss and vdd and the node sees only the
  junction; and the tracking unit became a 3-fin pmos varactor (gate on the node, source and drain
  on the line), one device a unit with no floating plate. The tracking step, which the inner
  plate's wire had diluted before, was then measured again: 4 fins gave 364 ppm at tt in a sizing
  deck and 3 fins 426 ppm in the bench at tt; 2 fins were kept (359 ppm tt, 171 ss, 396 ff). With
  the switch on the ring side the band unit became 24.5 fF and the fixed load 26 fF a half, and the
  acquisition unit 1.3 fF.

### Tracking step spreads more than the frequency across corners
- Seen: in the sizing decks the tracking unit's step at 4 GHz was 381 ppm at tt and 629 ppm at ss
  (1.65x), while the ring's free-running frequency fell only to 0.75x at ss.
- Cause: the step is the unit's switched capacitance over the ring's switched capacitance at 4 GHz,
  and that capacitance scales with the stage drive (slower and hotter at ss), while C is 10% larger
  (cscale = 1.1) at ss.
- Fix: the stack widened from 128 to 160 fins and the unit set to 0.245 fF, for ~295 ppm at tt, so
  that ss stays below 500 ppm. (A linear estimate then put the acquisition and tracking span at
  ~7% of the slowest band's period; the bench measured 18-25%: a node that follows a heavily
  loaded one is more sensitive, because its stage switches on a slow input ramp. Overlap is not
  short.) The tracking unit was later replaced by a varactor (below).

### d_source ignored its vectors
- Seen: the bench's first run never started the ring; en stayed low for the whole transient.
- Cause: XSPICE d_source misreads times written with an exponent (1.0e-10) or as "100ps": it kept
  only the first vector. Times written as plain decimals with a unit ("0.100000ns") are read.
- Fix: the bench writes every vector time as `%.6fns`.

### Singular matrix at the operating point
- Seen: "singular matrix: check node xi_acq4.n_m1_d" (inside a kit inverter) in the first
  operating-point iteration; ngspice went on by gmin stepping, but the bench's runner rightly
  treats the message as a failure. With `.option noopiter` the direct start was skipped, but gmin
  stepping then warned of the stopped ring's stack node (xd.xs1.ne) and a tracking line.
- Cause: the operating point of a stopped ring: with en low and the bias off, the stack nodes of
  the ring and the kit cells' internal nets have almost no conductance.
- Fix: no operating point: the transient starts from zero (`uic`) with en held low for 100 ps,
  so that the bias and the ring start up as they do on power-up; the ring runs from ~1.5 ns (tt).
  At ff that start did not converge at 46 ps (time step too small at the bias's en inverter, xb.enb,
  before en rose): the bench now starts the bias in its off state (`.ic` enb = vdd, vbp = vdd,
  vbn = 0), which is where en low holds it.

### Time step too small at the ring's first edge
- Seen: with a largest step of 11.7 ps or 15 ps (T/50 of the slow bands), the transient stopped at
  the ring's first rising edge after the bias start-up: "Timestep too small ... trouble with node
  xb.enb", with trap and with gear alike; 6, 8 and 10 ps ran.
- Cause: after a long quiet start-up at the largest step, the first fast edge of the heavily loaded
  ring does not converge from the predictor's guess.
- Fix: the bench's largest step is T/50 of the fastest point of a run but never above 8 ps.
- Seen again at ff (-40 C) with 8 ps: "trouble with node xb.enb" at 18.9 ns in the first run, at
  0.12 ns with a stronger en inverter; the first nanosecond ran with 2 ps (trap) and with gear.
- Fix: at ff the cap is 4 ps. The cause at the bias's en inverter was not found; the node is
  static there, which points at the solver's step control rather than the circuit.

### Band codes not monotonic at the carries
- Seen (bench dco, tt, with the bank lines driven through kit INVx1 as the logic drives them):
  band 16's lowest frequency below band 15's (1.713 against 1.755 GHz) and band 32's below band
  31's (2.145 against 2.329 GHz); the same two codes on ideal lines gave 1.970 and 2.011 GHz, in
  order.
- Cause: the large band switches' gate-to-channel capacitance couples the ring node's swing into
  the bank line, and an INVx1 (a few kilo-ohms) cannot hold a line of tens of fF against it: the
  gate of an on switch rides down with the node and that of an off one rides up, so the large bits
  switch less (and the off ones leak more) than the small bits, per unit.
- Fix (made later): `dco_band` holds both halves and a local driver per bit: a one-fin inverter
  on the line, then an inverter of 2^k fins that holds both halves' gates at the rails (equal gate
  R*C for bits 1-5). Bench dco at tt, ss and ff: every carry steps up (review L5); the logic's band
  search ends with a +-1 neighbour check.

### A fresh start at the preset codes reads lower than the stepped run predicts
- Seen: tt 3.9954 GHz at the preset (band 52, acq 15, trk 10) where the stepped run's points
  predict ~4.000 GHz; ss 3.9815 GHz at (62, 17, 7) where ~4.000 GHz was predicted (~23 tracking
  steps at ss). Review L6 then found the same codes up to 3 tracking steps apart after different
  histories (ss preset run).
- Cause: floating plates: with the switch on the ring side, an off bit's capacitor plate (between
  switch and capacitor) had no path but the off switch's leakage; its voltage, and so the switch's
  junction and channel load on the ring node, depended on where the plate was left (0 V after a
  start, near vdd - Vth after the bit was on) and drifted over tens of ns.
- Fix (made later): a plate clamp per bit (nmos from the plate to vss, gated by the line's
  complement from the local driver's first inverter: on exactly while the bit is off), in the band
  and acquisition banks. Bench dco now measures the memory directly (`memory_ppm`: the 4 GHz codes
  read again after tracking 20): under one tracking step at tt, ss and ff. At ss it is still about
  a quarter step, cause not isolated (open, `dco_memory_ss`).

### The transient stopped short of the last window
- Seen: ss, run bands_slow: "window 127.37 .. 138.903 ns is outside the data (.. 138.900 ns)".
- Cause: the bench wrote the stop time with four digits (`%.4e`), rounding it below the end of
  the last window.
- Fix: the stop time is written with nine digits and 5 ps past the last window.

### The junctions slowed the top band below the slow corner's need
- Seen: bench dco at tt, old netlist with junction areas on every device: top band 5.432 GHz
  (6.257 before), bottom 1.202 GHz; at the old ss/tt ratio the slow corner's top would be about
  3.9 GHz, under the 4.0 GHz row.
- Cause: the per-fin junction perimeter of the wide devices on the ring nodes: about 4 fF a node
  from the stage drains and about 10 fF on n2 and n4 from the band switches' drains, against a
  fixed load of 26 fF a half.
- Fix: the fixed load of each band half from 26 fF to 4 fF (the switches' junctions now do its
  work). Sizing decks, then bench dco at tt, ss and ff: rows `dco_low`, `dco_high` met.

### Supply pushing
- Seen: review L7, 2040 ppm/mV at 4 GHz (old bench); the new DCO, bench dco at tt (first full
  run): 2047 ppm/mV.
- Split (study decks of bias, DCO, line drivers and the ck load at the 4 GHz preset codes, +-10 mV,
  one part moved at a time): `docs/dco.md`, "Supply pushing". The ring's own part at held starving
  gate drives is most of it; the headers' and footers' drives add the rest; the line drivers take a
  little off (an earlier sizing deck at 3.74 GHz had read them as adding about 180 ppm/mV).
- Cause: the ring's stage current rises faster than its swing at 0.7 V; the bias's vbp and vbn
  follow the supply by about half of each millivolt.
- Fix: not made (open, `dco_pushing`). Even a supply-independent bias (held gate drives in the
  study) leaves about 60% of the pushing; a beta multiplier of stacked pairs reached slopes of 0.1
  to 0.4 mV a mV and needs a start-up; starving 30 mV deeper costs 5 to 7% of frequency, off the
  slow corner's top-band margin. A twofold cut needs a regulated ring supply, outside this block.

### The linear period model put the 4 GHz preset 6% low
- Seen: bench dco at tt (first full run of its characterisation): preset band 51, acq 18,
  tracking 32 (on its rail), 3.767 GHz.
- Cause: the period model fitted to the top band's single-bit points is not linear over the
  range: at band 51 an acquisition step adds 2.3 times the period it adds at the top band.
- Fix: the first run measures a ladder of bands (63 down to 31); the band is interpolated on the
  ladder, the acquisition code from the top band's step scaled by the period squared, and the
  second run picks the nearest of three acquisition codes. Rerun at tt: band 53, acq 17, trk 9,
  off the tracking rails.

### Periods read at ck scattered by 0.4 ps a cycle
- Seen: bench dco at tt, first full run, 4 GHz windows: cycle periods at ck moved by up to +-0.4%
  from cycle to cycle (6 ps step, noiseless deck); K_DCO read with a scatter of tens of percent.
- Cause: ck's edges (about 12 ps) span two or three time steps, so the linear interpolation of the
  crossing errs by a fraction of a step, differently each cycle.
- Fix: periods from the ring's tap node n1 (slower, rail-to-rail edges): 0.1 ps scatter at 5 ps
  steps (sizing deck, tt); the step cap set from the period estimate less 12%, so that no window
  gets fewer than 50 steps a cycle.

### Supply windows not settled
- Seen: bench dco at tt, second characterisation run: the +-10 mV windows drifted 1947 and
  -2773 ppm between their halves.
- Cause: after a supply step the ring jumps at once and the bias follows in about 0.7 ns.
- Fix: each supply is held for one more window that is left out of the figure.

### The jitter bench read its bias sensitivities against a drifting ring
- Seen: bench jitter, ss: Kp -1.54 GHz/V in one reading, -4.15 from the same data in another; the
  ring drifted 3000 to 6000 ppm over its settled windows.
- Cause: vbp settles for about 5 ns after the start (branch B's pmos diode at low current into
  the five headers' gates); a one-sided step against a linear base read that drift as
  sensitivity. A uic start with `.ic` on the bias side only also began with vbn at 0.24 V: the
  step sources' ring-side nodes started at 0 V and shared charge with the headers' and footers'
  gates.
- Fix: +-10 mV steps on each line, Kn and Kp by least squares on the mean vbn and vbp measured at
  the ring in every window; `.ic` on both sides of each step source.

### Frozen-point noise runs stepped gmin at every point
- Seen: bench jitter: singular-matrix warnings and gmin stepping for every DC solution of the
  frozen-point `.noise` decks, about 1.8 s a point.
- Cause: nodes held only through off devices at the frozen phases.
- Fix: a 1 Tohm shunt at every node (`rshunt`, its noise ten orders below the devices'): 30% less
  time; the warnings left are counted and printed by the bench.

### A settled window too short for the slowed ring
- Seen: bench jitter on the fault's copy (32-fin tracking unit): a window of four periods with its
  first cycle left out held two rising crossings of a 250 ps ring.
- Fix: windows of five periods, none left out (each step has its own gap).

### Ring noise samples paired with other kicks' decks
- Seen: bench jitter: the ring's noise decks hold one `.noise` a kick in kick order (nodes n1 to
  n5 at one phase, then the next phase), but the bench read them node by node, so each node's
  impulse sensitivity was weighted by another node's noise at another phase (found on reading
  bench/jitter.tcl and the deck of an ss run).
- Fix: sample m of ring node i reads the deck of kick m * 5 + i, and the bench stops if the decks
  and the kicks differ in number. Replayed on the files of an ss run: rj_rms_ps 3.808 to 3.783,
  white 1.301 to 1.222, flicker 0.139 to 0.170 ps; the row stays met.

### Four workers on a saturated machine
- Seen: benches jitter and dcc with their runs side by side on four workers, while 10 to 13 runs
  shared the 8 cores: jitter's wall time 9:52 and 10:19 against 10:57 one run after another.
- Cause: the side-by-side stages pay only where cores are free, as in the faults' reruns after
  every bench; the seven short code decks each spend the bias's 10 ns start (1.4 CPU-minutes more).
- Fix: none; kept for the faults' phase (jitter at ss about 5 minutes, dcc about 2:40, from each
  deck's CPU time).

### The DCO bench's windows came out short at ff, 125 °C, 0.665 V
- Seen: bench dco at the crossing `ff-hot` (`make crossings`): run `bands` stopped, "2 whole
  cycles after 2 settling in 10.85 .. 14.89 ns, need 3"; band 0 ran at 0.827 ns a cycle against
  an estimate of 0.565 ns.
- Cause: the window estimate's corner factor is the process's (ff: 0.70 to 0.78 of tt's
  period); the fast process at 125 °C and the low supply runs at about tt's speed. A bench fault:
  no circuit was wrong.
- Fix: a run whose windows come out short is made once more with the estimate scaled by 1.1
  times the largest ratio of measured to estimated period (`dcochar::window_scale`), kept for the
  bench's later runs. No second run at tt, ss or ff (bench dco, `docs/crossings.md`).

### Coarse steps at ss, −40 °C read a memory and a small tracking step
- Seen: bench dco at the crossing `ss-cold`: the 4 GHz codes read 1022 ppm apart after another
  history (13.8 tracking steps), a 74 ppm tracking step, an acquisition step of 2.39 tracking
  ranges, the preset at the tracking rail, and single-cycle periods in several 4 GHz windows
  scattered by ±0.3 ps.
- Cause: the step ceiling comes from the same estimate, which runs 26% long at the top band
  there (the slow process is faster at −40 °C than at 125 °C): 6.0 ps, 42 steps a 4 GHz cycle
  under trap. The same `char2` deck at a 2 ps ceiling (study deck): periods 0.58% shorter, the
  same codes 20 ppm apart after the other history, a 221 ppm tracking step, an acquisition step
  of 0.77 tracking ranges, no scatter. The acquisition plates swung alike in both decks.
- Fix: a run whose fastest measured point took fewer than 50 steps a cycle is made once more
  with the step taken from that point's measured period (`dcochar::step_ratio`); the crossing's
  figures since: `docs/crossings.md`.

## Phase-scaled Vernier TDC

### Ring stage rise and fall unequal by 13% (stacked pull-up of one fin)
- Seen: stand-alone ring with its tap loads at tt: rising outputs 20.6 ps, falling 18.1 ps; at ss
  29.6 against 21.9 ps.
- Cause: the stacked pmos pair of one fin is weaker than the pull-down, and weaker still when hot.
- Fix: pull-up two series pmos of two fins each, pull-down the input nmos of one fin over the
  second input's nmos of two fins: rise/fall 1.005 (tt), 1.053 (ss), 0.989 (ff).

### Ring slowed by 10% after RRD (taps loaded directly by the arbiters and the polarity mux)
- Seen: tt pre-run, first cut: t_s 24 ps before RRD, 26.3 ps after; the fine code of a 550 ps input
  was 1 (window nearly underrun), because the seven stages between RRD and the launch ran slow.
- Cause: each tap drove its coarse arbiter's input pair directly, whose gate capacitance rises when
  the clock turns the tail on, and the polarity mux's transmission gate, whose load depends on what
  the arbiter holds. The ring's load changed with RRD and with the previous conversion's code.
- Fix: each tap drives one one-fin inverter only (pb); a second inverter (pt) feeds the arbiter and
  the mux's true input. The replica stages carry the same inverter. After the fix t_s is 21.6 ps
  before and after RRD alike.

### Subcircuit capacitor names collided (first netlist of tdc_launch)
- Seen: ngspice "device already exists" on the first tt run.
- Cause: the replica's tap capacitor `Crl1` and the wire load of net `rl1` had the same name.
- Fix: tap capacitors are `Ctap<k>`, wire loads `Cw<net>`.

### The TDC characterisation met codes twice and failed at 0.3 fF
- Seen: the CI run of 75a7949 needed three decks of conversions at tt, ss and ff (the first at tt
  gave codes 3 5 7 7 9 10 11 11 13 13 15 15); at cw = 0.3 fF `tdcmeas::calibrate: no (c,parity)
  met at two coarse codes` at every corner (docs/wireload.md).
- Cause: the conversions were placed at 0.7 t_s + (C + 0.5) t_s from a typed stage delay, but the
  coarse arbiters count a rising tap about 0.42 t_s and a falling tap about 0.70 t_s after it
  reaches the strobe node: the steps alternate narrow and wide, and the conversions sat within
  0.3 t_s of the lower boundaries; at 0.3 fF the slower ring moved the last one below step 15.
- Fix: a probe run measures every buffered tap's crossing; each conversion goes to the middle of
  its step between the measured boundaries (`tdcchar::place`). One deck in every run made (tt,
  ss, ff; ss and ff at 0.3 fF). The fine step it reads rose 2 to 4% (tt 5.094 to 5.279 ps), to
  the step read off the Vernier stages (5.285) and bench tdc's (5.338): the old fit was pulled
  low by the conversions near boundaries.

### The TDC characterisation read codes still resolving
- Seen: the probe at tt: qr7 changed 359.5 ps after RRD against a hold of 360 ps; at ss and
  0.3 fF the codes settled 584 ps after RRD against 522 ps.
- Fix: REF stays high at least 1.1 times the probe's settling time (tt 395, ss 552, ff 294 ps).

### The TDC characterisation at ff cost twice tt
- Seen: CI run of 75a7949: the first deck at ff 8.7 CPU-minutes for 9.2 ns, at tt 2.9 for 11.6.
- Cause: at -40 C the default 1 pA current tolerance doubles the Newton iterations (as bench tdc).
- Fix: 10 pA (`abstol=1e-11`), as benches tdc, tdc_mc and the loop's transistor decks: 2.0.

### Operating point not found with the SR latches (characterisation decks at ff)
- Seen: gmin and source stepping failed at ff in a stand-alone ring-plus-arbiter deck.
- Cause: each SR latch is bistable with both set/reset inputs high while the clock is low; the
  operating point has no unique solution.
- Fix: the bench starts from `uic` with a 30 ps supply ramp and lets the blocks settle (START low
  resets the ring and the counter) before the first REF edge at 300 ps.

### Coarse stages of unequal width and an advance span wider than the Vernier window (first tt sweep)
- Seen: tt sweep of the first cut: the fine code saturated (f = 8) at the end of some coarse steps
  and fell to 1 at the start of others; the slow edge's advance r + m at the Vernier's input spanned 8 to 43 ps
  against 8 delta = 37 ps. Coarse steps measured 13 to 30 ps wide around t_s = 21.6 ps.
- Cause: the tap-to-slow-line delay differed by tap and parity by 14 ps: the true (pt) path had a
  one-fin inverter loaded by the arbiter, the mux and the NAND3 (18 to 23 ps), pb5 alone carried
  the counter, and the arbiter's one-fin local complement made rising and falling inputs decide
  several ps apart.
- Fix: pt of two fins; a dummy load on pb1..pb4 equal to the counter's; the arbiter's local
  complement of two fins; the Vernier's slow-line capacitor set in the assembled TDC (the stand-
  alone stage had given 5.5 ps at 0.14 fF, the TDC 6.6 ps at 0.16 fF: the arbiters load the lines
  more); the margin set by the replica's tap capacitors (8% below the ring's).

### Arbiter metastability resolved in 80 ps (one-fin regeneration)
- Seen: stand-alone sense amplifier at tt, inputs on a 1 ps grid across the balance point: the
  nearest case settled 81 ps after the clock; ss 150 ps.
- Cause: one-fin cross-coupled pairs against the sense nodes' load, and the pair's drains left
  floating between decisions (memory of the last one).
- Fix: two-fin cross-coupled pairs and precharge of the pair's drains: 46 ps at tt on the same grid.

### Strobe edge taken from the start-up ramp (bench, first ss run)
- Seen: ss pre-run reported a strobe delay of -851 ps and no stage boundaries.
- Cause: the bench took the first rising half-supply crossing of the strobe; at ss the `uic`
  start-up ramp crosses half-supply on the strobe net before the first RRD.
- Fix: every edge the bench reads (REF, RRD, strobe) is taken after the first REF source edge.

### Arbiter resolution bench too slow to keep
- Seen: a bench pass that bracketed the arbiter's balance point with 34 arbiters, each driven by
  two kit buffers, ran for over 10 minutes at tt for its first of five decks.
- Cause: 68 kit buffers with their parasitic networks and a 0.5 ps step over 560 ps.
- Fix (pending): the bench reports the worst settling of the coarse arbiters over all its
  conversions (`t_arb_ps`, boundary cases included) instead; the 1 ps-input resolution at ss is
  still to be measured on a lighter deck (one arbiter, bisection).

### Rotation count jumped by 4 at ss (charge sharing in the ripple counter)
- Seen: ss sweep (first full ss run): decoded P ran 2, then 6 at 341 ps and 10 at 421 ps; K_cf
  calibrated to 0.04 and the range ended at 25 ps. tt had counted right.
- Cause: each flop's master node was dynamic and drove the slave's transmission gate directly;
  when the slave opened, the master node shared charge with the slave node and, hot and slow,
  flipped, clocking the next flop a second time.
- Fix: the master node drives gates only: a static inverter copy (an_k) feeds the slave gate and,
  inverted, the next flop's clock. Checked on the ring and counter alone: right to P = 12 at ss
  and P = 15 at ff in 2 ns.

### ff pre-run stopped: timestep too small at the REF source node (fixed)
- Seen: `signoff sim signoff/adpll.toml tdc --corner ss,ff` (final netlist): ff's pre-run ended
  with "timestep too small ... trouble with node refr" at 0.89 ns; ss ran. Review L3. After the
  junctions the ff pre-run ran to its end under trap, but `i(vdt)` zig-zagged from step to step:
  795 sign alternations above 1 uA in 1514 points (42 under gear order 2).
- Cause: trapezoidal integration rings on the sub-ps RC modes (100 ohm into a few 0.1 fF at the
  source nodes, small nets) against a 3 ps step: it is A-stable but not L-stable, so a stiff
  mode's factor tends to -1. (The first guess, the source resistor alone, was not the cause.)
- Fix: `method=gear maxord=2` in every TDC deck (tcl/tdcchar.tcl). The ff pre-run then took 88 s
  against 51 s under trap (4.4 ns simulated). Bench tdc ran at ff (run build/sim_tdc_ff).

### A late coarse arbiter gave a wrong conversion at ss
- Seen: review L1, ss, CI sweep: the conversion at 406.3 ps decoded C = 13, f = 4, 2.9 LSB high;
  qm3 settled 233 ps after the strobe, after the launch (6 t_s = 190 ps).
- Cause: the select decoded the coarse arbiters while they resolved; a change after tap c+2's
  second toggle left the slow line launched from the old tap while the held code was the new one.
- Fix: the coarse arbiters' SR latches are OAI21 pairs with a hold input, frozen from the launch
  replica's stage 3 (RRD + 3 t_s and two inverters) until RRD falls; the select decodes the frozen
  values, so the reported code is always the launched one. Bench tdc checks every conversion
  against its input with every coarse boundary bracketed: `boundary_errors` 0 at tt, ss and ff.

### Vernier step too large after the junctions
- Seen: bench tdc, tt pre-run: delta 6.91 ps (5.59 before the junction areas); about 10 ps
  expected at ss, against the 9 ps limit.
- Cause: the junction capacitance of the slow pair's one-fin inverters and the arbiters' input
  loads came on top of the 0.10 fF slow-line trim.
- Fix: trim removed; delta set by the one-fin/two-fin ratio alone (pre-runs at tt, ss, ff).

### Vernier window overrun (f = 8) after the delta re-centring
- Seen: bench tdc at tt, round 1 (replica taps 0.55 fF): f = 8 at 381.1 and 480.7 ps; the advance
  less the Vernier arbiters' balance spanned 16 to 43 ps against 7 delta = 35.7 ps.
- Cause: the margin m was set (replica tap capacitors 8% below the ring's) for the old delta and
  without junctions; with the new delta it sat 12 ps high.
- Fix: smaller replica tap capacitors (0.1 fF a tap moves the edge lead 12.5 ps at tt); the final
  netlist has 0.50 fF. The top of the window is still overrun at tt and ff (see the INL miss at
  ff below and `tdc_window_margin`).

### Bench boundary prediction off by 2.5 ps
- Seen: bench tdc at tt, first cut of the new bench: conversions placed 1 ps before a predicted
  coarse boundary were all past it; a second round 1 ps past the one-sided bound closed none.
- Cause: the pre-run's tap crossings (ring running 2 ns) differ from the sweep's (REF pulses) by
  about 2.5 ps, and the coarse arbiter's balance is not at lead 0.
- Fix: round 1 probes -6..+6 ps about the prediction, giving the prediction error and the balance
  per crossing direction; round 2 brackets each boundary at +-0.3 ps of the balance.

### INL row missed at ff with one bisection round
- Seen: bench tdc at ff (one bisection round, `TDC_ROUNDS=2`): `tdc_inl_nominal` 2.024 LSB against
  2; met at tt and ss. The calibrated INL stays far below.
- Cause: the row's K_cf comes from the pre-run (t_s over delta of the Vernier node delays) and is
  3.4% under the calibrated one, so each coarse step adds a sawtooth; and the window's top is
  overrun by 3.4 ps (replica taps of 0.50 fF put m high at tt and ff).
- Fix: the bench's bisection runs three rounds by default (count, not time): with every coarse
  boundary closed, the CI run's ff figure is 1.915 LSB (row met at every corner). The window's top
  overrun stays open (`tdc_window_margin`); replica taps of about 0.485 fF would centre it (not
  run).

### Each tap launched at its own delay (the series NAND5 merge)
- Seen: uncalibrated INL 1.79 / 1.51 / 1.92 LSB (bench tdc, tt / ss / ff, CI run of 42636ef), the
  ten (c, parity) offsets monotone in the launched tap (tap 1 3.76 down to tap 5 1.24 LSB at tt,
  parity under 0.05), and the Vernier window's top end short at tt and ff.
- Cause: the taps' launch gates met in a series NAND5; the pull-up also charged the stack nodes
  above the falling input, so the delay grew with the input's depth (12.1 ps at the top to 22.3 ps
  at the bottom, tt, standalone deck); the replica used the top input.
- Fix: five parallel one-fin pull-ups and one reset device gated by the arm's complement, the same
  on the fast line; the replica's tap capacitors re-set to 0.42 fF for the window. Tap to slow
  line 47.8 to 48.7 ps for every tap at tt.

### A p5 boundary read low overran the Vernier window at ff
- Seen: bench tdc with conversions placed on every boundary (ff, old launch): the conversion 0.25
  ps above the C9/C10 balance decoded 1.97 LSB low; range 173 ps.
- Cause: with the boundary's arbiter low, the advance exceeded the window (stage 8's lead 9.6 ps
  past its balance); the bench before had never placed a conversion there.
- Fix: the window re-centred with the new launch: no wrong code at any corner; the top end stays
  thin at ff (open, `tdc_window_margin`).

### Codes read while the Vernier latches were still writing
- Seen: one-conversion decks read 360 ps after RRD caught a latch half-way (tt, input 0.5 ps:
  qr6 at 0.28 V).
- Cause: a decision against the latch's power-up state is written about 20 ps after the slow edge
  reaches its stage, up to 372 ps after RRD; in one long deck the previous state mostly agreed.
- Fix: codes read 450 ps (times the corner's scale) after RRD; a conversion still unresolved is
  run again to the logic's sample at REF's fall.

### Fine transitions of one step disagreed by up to 3 ps
- Seen: two conversions of one coarse step placed a fine transition up to 3.1 ps apart (tt).
- Cause: stage j's lead moves 1.04 to 1.10 times as fast as the input (the Vernier's step depends
  on the edge lead it runs at), not the previous conversion as first thought.
- Fix: stage j's transition read at the stage-1 lead where stage j meets its balance, from all
  conversions' lead pairs (`tdcmeas::fine_locate`): within 0.58 ps.

### Falling taps' balance never bracketed (first ss run of the placed bench)
- Seen: range 302.5 ps at ss: every falling-tap conversion read the tap as toggled.
- Cause: the search stepped 0.6 ps at a time from a far prior.
- Fix: a one-sided step doubles with each conversion on that side (0.6 to 6 ps).

### A decided Vernier 0 reversed nanoseconds later (slow line held high)
- Seen: a review deck of the whole TDC at ss with the new launch merge: an arbiter whose slow
  edge came during its regeneration decided 0, its sense node parked at 0.14 to 0.29 V, and the
  output reversed 0.65 to 3.45 ns later (about 1 ns at tt, none within 4.3 ns at ff); bench tdc
  reads its codes earlier and never saw it, the logic samples at REF's fall.
- Cause: the old merge let the slow line fall one rotation after the launch, which turned the
  complement input back on and pulled the sense node to 0; the new merge holds it high until RRD
  falls, so nothing restores the node.
- Fix tried, not kept: the eight Vernier latches held, as the coarse ones are, from the end
  stage's fast output through ten inverters until the fast line falls: no reversal at ss in the
  review's deck, but at ff (about 60 ps of hold delay) three top-stage bits were frozen before they
  resolved (bench tdc, three wrong codes). Open (`tdc_late_read`).

### Vernier fine bits against their leads at two crossings (open)
- Seen: bench tdc at the crossing `ss-cold`: conversions at 395.9 and 699.6 ps whose stage 1
  decided 0 at leads 0.6 and 0.9 ps above the pooled Vernier balance (−11.95 ps, a bracket of
  0.44 ps, so 0.5 ps either way reads either way); at `ff-hot` one at 122.9 ps whose stage 6
  decided 0 at 1.06 ps above the pooled balance (−11.53 ps, tolerance 1.05 ps). Each code lies
  within 0.7 LSB of the calibrated line and the INL rows hold; `tdc_wrong_codes` counts them.
- Cause, as far as found: the eight arbiters do not share one balance there. At `ss-cold` stage 1
  decided 0 up to −11.03 ps of lead while stage 2 decided 1 down to −11.77 ps; at `ff-hot` stage
  6 decided 0 at −10.47 ps and stage 8 decided 1 at −10.99 ps. Stage 1 compares the first
  stage's outputs, whose inputs are the launch's edges rather than a Vernier stage's; the spread
  grows at these crossings beyond the bracket of the pooled balance. Not isolated by a study deck.
- Open: `tdc_crossing_fine_flips`.

## Retimer, integer counter, output and duty corrector

### Duty corrector ran 3.4% high at ss (single-stage amplifier)
- Seen: bench `dcc` at ss, 2.0 GHz, 60% input: spine duty 53.40% (row limit 52%); the average
  sat 21 mV above vdd/2 in a schematic run of the same case.
- Cause: the integrating amplifier was one stage (nmos pair, pmos mirror, capacitor on its
  output). To correct 60% input vc must sit near 0.22 V at ss; there the output-side stack of the
  pair leaves its saturation region, the gain falls to about 15 and the input must stand 20 mV
  off balance to hold vc. The offset moved with vc, so it depended on the input duty.
- Fix: a two-stage Miller integrator (`dcc_amp.sp`): stage 1's output stays at its mirror's gate
  voltage for any vc, and the pmos common-source stage swings vc. Same case afterwards: 50.25%.

### Amplifier gain too low with single devices
- Seen: DC sweep of the first amplifier at tt: 9 mV input offset at vc = 0.25 V.
- Cause: a 20 nm channel has an intrinsic gain near 10; two in series were not enough.
- Fix: four devices in series in the pair and the mirror (1.5 mV at vc = 0.25 V before the
  second stage was added).

### Spine duty and its RC average disagreed by 0.7% at 4 GHz
- Seen: schematic run at tt, 4 GHz, 50% input, equal pmos and nmos fins in the last buffer.
- Cause: the rise of the spine had a longer tail than its fall; the detector regulates the
  average, the row reads 50% crossings.
- Fix: last stage 36 pmos / 28 nmos fins: 0.2% apart.

### Counter stopped counting at ss, 7.7 GHz (fixed)
- Seen: bench `clocking` at ss with ck at 7.7 GHz: bit 0 stuck, 160 count errors (at 4 GHz: none).
  After the junctions also ff at 9.5 GHz (1.15 x ff's top band): 95 errors, bit 0 toggling every
  other cycle (scratch deck, 6 ns); ss at 7.7 GHz 37 errors.
- Cause: the bit-0 toggle's latch node (stage 3 of the TSPC flop, also its own d) was pulled down
  by a one-fin series pair against its own, stage 1's, the output inverter's and the keeper's
  junctions and gates: at ff it fell in about 55 ps, longer than the 52 ps high phase.
- Fix: stage-3 pair of 2 fins; stage-2 pair of 3 fins, so that its node falls before the stronger
  latch dips a held 1. Bench clocking, ck at 1.15 x each corner's top band and at 4 GHz: no count
  error at tt, ss or ff; bench dco's count run from the real DCO at its top band: none either.

### The clocking bench called an aperture case a retimer error
- Seen: bench clocking at ff, 9.5 GHz: "REF edge at 1025.7 ps: rrd edges 1159.5, expected one
  after the ck rise at 1234.3 ps".
- Cause: REF crossed 1.7 ps after a ck crossing and the retimer took it at that edge: its balance
  point lies a few ps after the ck crossing (local clock inverters), so either edge is right.
- Fix: a REF edge within 5 ps of a ck rise may be taken at that rise or the next
  (`duty::retimer_check`).

### Timestep too small at the clock input, clocking bench, ff, 4 GHz
- Seen: "trouble with node cki" at 2.10 ns with a T/60 = 4.2 ps step (trap), after the flops grew.
- Fix: the step is capped at 2.5 ps, as in bench dcc.

### Timestep too small when two source corners meet (retimer resolution runs)
- Seen: bench clocking at ss, "trouble with node xbc...%y.24" when the bisection put REF's source
  edge exactly on the ck source edge (first midpoint), and when REF's 20 ps rise ended on the ck
  source's start.
- Fix: the bracket's ends are -23.3 and +13.7 ps from the ck source edge (no midpoint a whole ps).

### The duty bench passed runs still moving
- Seen: review L16, ss, 2 GHz, 50%: 4 ns means 51.06, 50.87, 50.73, 50.62% (tau about 14 ns),
  reported 50.557%. Then, with windows 10 ns apart, ss 4 GHz 50% failed as "not a decay": at ss
  the spine has no edge for about 12 ns after en and then undershoots; and with windows 5 ns
  apart the 48 ns run of 4 GHz 60% extrapolated to 51.056% from the undershoot's recovery where it
  settles at 50.444%.
- Cause: adjacent windows differ little on a slow exponential; a three-window extrapolation holds
  only on a first-order tail.
- Fix: settled duty = the limit of three 2 ns windows 5 ns apart (`duty::extrapolate`); the run
  fails unless flat within 0.05% or decaying, and when the limit is more than 0.2% from the last
  window; ss runs 80 and 88 ns. Bench dcc at tt, ss, ff: `duty_tail_pct` 0.

### Duty corrector starts from vc near 0.55 V at ss (open)
- Seen: bench dcc at ss: vc 0.43 V at 0.2 ns, creeping to 0.51 V at 2.5 ns while en is low (it
  should rest at vdd/2); 0.55 V after en rises; spine edges return only about 12 ns later; the
  run settles in about 54 ns.
- Cause: with the tails off, stage 1's output o1 sits below vdd and the second stage's 2 x 24-fin
  pmos conducts against the one-fin pmos park of vc.
- Tried (scratch, not adopted): a one-fin pmos pulling o1 to vdd while en is low: vc at en 0.466 V
  and edges 8 ns sooner, but o1's fast rise at power-up couples vc up through Ci and the approach
  then rings slowly (windows not monotone).
- Next: a park of several fins on both sides of vc, and the amplifier's phase margin at ss. Open:
  `dcc_startup_ss`.

### Operating point with singular-matrix warnings
- Seen: bench `dcc` at ss: gmin stepping warned of a singular matrix at a kit buffer's internal
  node; bench `clocking`: at the TSPC flops' internal nodes, which have no DC path.
- Fix: `dcc` goes straight to source stepping (`gminsteps=0`); `clocking` starts from zero with
  the supplies up (`uic`) and reads nothing before 0.5 ns.

### Timestep too small at en's rise, 2 GHz, 40% input (fixed)
- Seen: bench `dcc` (power-up form) at tt and ff: ngspice stops with "timestep too small" at the
  clock input node `cki` about 20 ps after en rises (2.56 ns); the 4 GHz runs pass. A wire load on
  `cki` did not help.
- Cause and fix: see "The duty bench stopped at 2 GHz just after en rose" below: the step cap of
  T/100 (5 ps at 2 GHz); now 2.5 ps at both frequencies.

### The corrector swung on mismatch seeds at 2 GHz, 60% input
- Seen: bench dcc_mc, tt: on three of ten seeds the 2 ns means swung with a period near 5 ns for a
  whole 100 ns plateau (46.3 to 53.0% on the worst); nominal devices settled.
- Cause: at a control near 0.22 V (one seed's output-buffer offset put it there) the edge
  adjuster's starved pull-down no longer finished its fall within the 300 ps high phase; its low
  level wandered 0.10 to 0.24 V, so each edge began where the last had stopped, a memory from cycle
  to cycle that made the loop swing. A larger Miller capacitor shrank it; a zero resistor made it
  worse.
- Fix: a one-fin sense inverter on the adjuster's output and two feedback stacks that finish each
  swing past the starving device once the output has crossed (the sense-gated device next to the
  output, the input-gated one at the rail, so a stack never fights the opposite edge). A first
  form, one device from the starved stack's inner node to the rail, shared that node's charge with
  the output at each edge and ran the control to the rail.

### The corrector limit-cycled at 4 GHz at ss, −40 °C
- Seen: bench dcc at the crossing `ss-cold`: the 4 GHz runs never settled ("still moving and not
  a decay: windows 38.881 43.476 51.570 %"); the spine's duty swept from 3% to 97% within about
  ten cycles, again and again, and edges were swallowed (126 rising spine edges in 80 ns at
  4 GHz); the 2 GHz runs settled at 50.1%.
- Cause: the edge adjuster's 2-fin starving pair sat near threshold at the 50% point (vc about
  0.32 V; the threshold is highest at −40 °C on the slow process): a starved edge took about
  100 ps of the 125 ps half period to reach mid-supply, so a few mV of vc moved the duty by tens
  of percent and the corrector's loop gain ran far above its design.
- Fix: the starving pair at 4 fins (its skew gain at tt falls from about 110 to about 70 ps a
  0.1 V at 2 GHz): the crossing settles (`docs/crossings.md`); bench dcc at tt, ss and ff and
  dcc_mc at tt rerun on it.

## Loop logic, cosim wrapper and loop model

### Early end of the acquisition gear left the integrator off by a phase step's worth
- Seen: loop model, DCO started 0.25 UI early, gear ending once `|phi_E| < 1/16` twice: `phi_E`
  crossed zero at cycle 5, the gear ended, then `phi_E` climbed to 0.22 UI and was 0.18 UI at cycle
  39 (no lock in 40 cycles). The 0.25 UI late start locked by luck: there the integrator's
  displacement happened to match the DCO's 1000 ppm offset.
- Cause: the geared integrator (rho x16) had taken the phase step's increments; ending the gear at
  the first zero crossing, half way through the geared transient, kept them as a frequency error
  of about 4 tracking LSB, which the normal integrator (0.44 LSB a cycle per UI) removes in ~100
  cycles.
- Fix: the gear runs a fixed 24 cycles (geared poles |z| <= 0.89 have decayed to ~0.06); the early
  end is kept as a preset, off (`GEAR_THR_UI = 0`). Both starts now hold `|phi_E| < 1/16` from
  cycle 5-6.
- The lock measure alone missed it: `dt_n` drifted slowly enough to stay within 10 ps of its last-8
  mean from cycle 13, and the frequency error (290 ppm) was inside 500 ppm, so the run counted
  as settled with `phi_E` at 0.2 UI. `bench/model_loop.tcl` now also requires `|phi_E| < 1/16` UI
  over the last 8 cycles from the logic's log; rerun with the old gear
  (`GEAR_MAX = 12`, `GEAR_THR_UI = 0.0625`, start 0.25 UI early): `locked = 0`,
  `phi_last8_max_ui = 0.198`, exit 1.

### Output vector wider than 32 bits in d_cosim with Icarus
- Seen: the 45-bit output of the model's cosim hung ngspice at the first steps; a 45-bit counter
  test put bits 0..31 of the port on list positions 32..63.
- Cause: ngspice's Icarus shim keeps a port's value in one 32-bit word (`1 << bit` on a 32-bit
  integer), so a wider port overflows.
- Fix: each wrapper's output vector is split into ports of at most 32 bits (`dout_hi`, `dout_lo`),
  declared in order; the shim concatenates ports in declaration order, so the deck's bracket list
  is unchanged. Checked in ngspice by `tests/rtl/cosim_ports.test`.

### Model parameters of the Verilog-A DCO silently ignored
- Seen: the model loop "locked" at the preset tracking code with 0 ppm error although `F_MID` was
  set 1000 ppm low: the DCO ran at the default 4.0 GHz.
- Cause: `.model dcom dco(f_mid=... ph0=...)` with no space before the parenthesis: ngspice (45)
  dropped the first parameter of the OSDI model without a message (checked: `dco(f_mid=3.5e9
  ph0=0.25)` kept 4.0 GHz, `dco (f_mid=3.5e9 ph0=0.25)` gave 3.5 GHz).
- Fix: the deck writes `.model dcom dco (...)`. Any deck that sets OSDI model parameters in
  parentheses needs the space.

### Initial condition of idt() not applied
- Seen: `V(ph) <+ idt(f, PH0)` started the phase at 0 whatever PH0 (OpenVAF build of the DCO).
- Fix: `V(ph) <+ PH0 + idt(f, 0.0)`.

### Registers unknown when reset has no edge
- Seen: Icarus benches with `rst_n` low from t = 0 and released before the first REF falling edge
  left every register x (`fine = x`, `phi_E = 0` in the log).
- Cause: the asynchronous reset acts on an edge of `rst_n` or on a clock edge while it is low;
  neither happened. In d_cosim an input that ngspice has not driven reads x or z, so the same can
  happen in a deck.
- Fix: the cosim wrapper makes its own reset edge at t = 0 (`por_n`) and treats an input that is
  not a clean 1 as reset (`=== 1'b1`); the test benches give reset an edge.
- Seen again: Icarus closed loop `tb_loop_lock` with the new `loop_behav_cosim` (reset low from
  t = 0 to 200 ps): the logic stayed x. Cause: a time-zero race between the continuous assignment
  and the `always_ff` blocks gave the flops no falling reset edge. Fix: the wrapper's power-on
  pulse falls 1 fs after t = 0, then the reset follows the input; the model's top drives `rst_n`
  high at t = 0, low at 2 ps and high at its release time.

### The wrapper hid the top from yosys
- Seen: `yosys -p "read_slang rtl/*.sv; synth -top adpll_ctrl"`: `Module adpll_ctrl not found`,
  and `$fdisplay`, `#1` unsupported.
- Cause: read_slang elaborates every top-level unit; with `adpll_cosim` in `rtl/`, `adpll_ctrl`
  was no longer a top, and the wrapper's observation log is not synthesisable.
- Fix: the wrapper lives in `rtl/cosim/` (outside the glob); its log is under `ifndef SYNTHESIS`.

### Log files overwritten and shifted
- Seen: the logic's cycle log was empty after the model run; later its `phi_E` read N = 16 UI off.
- Cause: the log had the name of ngspice's own log (`loop_behav.log`), which the runner writes;
  and it was printed 1 ps after the falling edge, when `R_R` had already advanced by N.
- Fix: the log is `logic_cycles.log`; it samples `phi_E`, `q` and `D` at the edge and prints the
  new code 1 ps later.
- Seen again in the logic bench: its own sampling of `phi_E` 1 ps after REF's fall read `R_R`
  already advanced (phi off by N UI). Fix: the bench samples at the edge, as the wrapper's log does.

### Typed string parameter override in Icarus
- Seen: `parameter string LOG` passed down a level: `Unable to bind variable 'LOG'` (Icarus 13).
- Fix: an untyped parameter (`parameter LOG = ""`).

### `$isunknown` returned 1 for known values in Icarus
- Seen: Icarus 13, closed loop `tb_loop_lock`: `$isunknown({a, b})` on a concatenation of nets
  reaching a module through ports (43 bits, the logic bench's DCO model), and `$isunknown()` on
  the inputs the cosim shim drives (the model's TDC behaviour), returned 1 with every bit known.
- Cause: a simulator fault.
- Fix: test with the reduction XOR against x: `(^{...}) !== 1'bx`.

### The cosim shim's inputs never reached a submodule
- Seen: loop model in ngspice: a submodule connected straight to a port of the cosim top never saw
  a change.
- Cause: the Icarus shim puts inputs on the top's port nets only.
- Fix: the top copies `din_*` into variables in an always block.

### adc_bridge delay below 1 ps refused
- Seen: loop model deck: an adc_bridge delay under 1 ps is refused (its floor is 1e-12).
- Fix: the bridge delay is 1 ps and the model reads its inputs 2.5 ps after REF.

### Period word too coarse in the model's phase log
- Seen: loop model: a period word of Q1.15 (0.03 ps) gave 68 ppm of error in the logged period.
- Fix: Q2.22, rounded.

### Acquisition stepping never fired from a preset one step slow
- Seen: logic bench, case preset-acq: no acquisition step.
- Cause: the step waited for the integrator to lie `ratio` above 8, but while the geared
  proportional path held the code at its rail the integrator sat at 17 (held by the rail rule),
  so 17 - 16.7 < 8.
- Fix: the hysteresis test uses the tracking code (code - ratio >= 8), the integrator moves by the
  ratio, and stepping waits for the gear to end.

### Loss of lock raised during the first acquisition
- Seen: logic bench, case preset-acq: a preset start 0.6% off raised `lol` before any lock (phase
  error beyond 1/4 UI for 8 cycles while the code was railed).
- Fix: loss of lock is armed by the first lock (`tests/rtl/tb_lock_det.sv`, case `unarmed`).

### K_cf by code density came out 11% low
- Seen: logic bench, case cold16 (scratch variant): K_cf 3.87 for 4.36.
- Cause: aliasing. The count of the coarse bins was set against one interior Vernier code's count
  while the DCO swept 2.4 ps a cycle: ten samples a 24 ps bin, at the same places in every bin and
  every sweep, so the one-code count was off by the same amount in all bins. Random dither would
  need about 10^4 samples for 2%.
- First fix: K_cf left at its register value, the slip normalisation scaling delta/T_ref to it.
- Fix: during the code density the DCO runs 1/256 UI a REF cycle fast (the tracking code plus a
  first-order sigma-delta fraction), so the TDC's input steps by T_DCO/256 (0.09 to 0.5 fine
  step) and every sweep covers each code; one sweep finds each bin's lowest and highest Vernier
  count, three more count the samples in the codes between them (each one whole fine step), and
  K_cf is the bin's samples against the interior codes' (tests/rtl/tb_kcf_cal.sv; logic bench,
  all cold starts within 0.7% of t_s/delta; bench model prints kcf_err_pct).

### The drift case lost lock after an acquisition step
- Seen: logic bench, case drift (3% over 1000 REF cycles while locked, at HEAD passing by
  0.005 UI): with the longer code density the steps fell elsewhere and loss of lock rose at cycle
  2885, phi_E 0.26 UI for 10 cycles after the second acquisition step.
- Cause: the acquisition-to-tracking step ratio, measured from the acquisition search's 16-cycle
  coarse-mode windows (each end read to about 0.1 UI), read 17.145 for 16.67; a ratio read high
  leaves the DCO slow after a step up, adding to the 0.22 UI (rate/rho) the ramp itself holds.
- Fix: the ratio from a third fine-mode gain window (tracking 8, acquisition one up) against the
  gain's two, each window end the mean of 16 readings: 16.66 to 16.70 in every case; drift peak
  0.2258 UI (tests/rtl/tb_step_ratio.sv; the case keeps its stimulus, a 2000-cycle ramp added).

### A failed code-density pass was read again after a restart
- Seen: by reading rtl/adpll_seq.sv, not in a run: tdc_cal's fail output is a level held from a
  failed pass, and the sequencer read it before the new pass's start pulse.
- Fix: read after the start.

### A bad delta/T_ref seed spoiled the DCO gain
- Seen: logic bench, case tdc-range: with the seed a third of the TDC's, the run stayed in the
  code density to its end instead of failing on the period.
- Cause: the gain windows ran before the TDC period; a window's error sum reads eps at both ends,
  so a bad seed spoilt k (not traced further).
- Fix: the TDC period is measured first (and again after the offsets); the case now fails with
  cause 4.

### Acquisition gear x4/x16 unstable with 1.5 cycles of latency
- Seen: `bench/budget.tcl`, z-domain: pole 1.0077 at +50% gain with the latency built (1.5 REF
  cycles, taken as 2); the plan's alpha and rho gave 8.42 MHz at +20% gain, outside 7.8.
- Cause: the added half cycle.
- Fix: gear x2/x8 (pole 0.865); alpha 368/4096, rho 9/4096. The model's presets must follow.

### Icarus `$itor` and `$rtoi` lost bits
- Seen: `tests/rtl/tb_phase_fold.sv` while written: `$itor` of a 56-bit signed vector kept only
  32 bits (a sum of 158.04 read -1.96), and `$rtoi` of a product above 2^31 wrapped.
- Fix: the vector is assigned to a real; `longint'(real)`.

### Cold start two cycles a window longer after the pipeline
- Seen: logic bench (scratch), case tdc-seeds locked at cycle 2187 against its limit of 2000.
- Cause: the sequencer's measurement windows wait for the two pipeline registers.
- Fix: the case's limit is 2400 (its other checks unchanged).

### Phase steps that alternated railed the tracking code
- Seen: bench model's code in scratch runs at tt (blocks from bench dco, a stand-in TDC): steps
  alternately later and back from a tracking code locked near 10 railed it at 0 for about 10
  cycles a down step; the identified loop read 1.5 cycles of latency and half the integral gain.
- Fix: all steps one way, chosen at lock from the code (towards the tracking range's middle);
  the bench prints `step_rail_cycles`.

### Phase steps placed before lock
- Seen: bench model's code at ff (scratch): the cold start now takes 1800 to 2100 REF cycles, and
  steps placed at fixed cycles (800, then 1000) started before lock.
- Fix: steps placed relative to the logic's lock flag; the run stops by `stop when v(done)`.

### The per-word table went stale during a slow drift
- Seen: logic bench case stale-table (5% drift over 3000 cycles at word 16): the phase error sat
  near 0.1 UI through the ramp, above the 1/16 UI lock threshold, so no refresh ran; the first
  refresh after it carried the whole drift, saturated the entries and stepped each acquisition
  code once: word 8 loaded band 32, code 0, and had no answer in 400 cycles.
- Cause: refresh gated by the lock flag, one acquisition step an entry a pass, 24-bit entries.
- Fix: refresh while tracking after the first lock (no gear, no loss of lock, no request open);
  passes repeat while any entry stepped; 28-bit entries. Word 8's entry then lands within 1.05
  tracking steps of where the loop settles.

### One register of k for every word moved a preset start
- Seen: logic bench case preset-acq ended one tracking code lower (15, -35.6 ppm against 16,
  -24.3 ppm) after k became a registered product per word; no other case moved.
- Cause: the extra register let the filter's first steps use the k from before the CTRL write
  (3% off the preset) one cycle longer.
- Fix: the start word's k passes straight; only other words take the registered product.

### The change mode's acquisition stepping cost the one-cycle path
- Seen: `make sta`, ss with the 5% derate: capture registers to bank codes +548.0 ps against
  +659.9 ps before the word change.
- Cause: the step test read the integrator or the code through a 32-bit choice and 32-bit
  compares, on the path through the filter's adjust to the sums.
- Fix: the integrator's tests registered (a cycle old), one bit chosen after them: +630.8 ps.

### A supply ramp loses lock in the model
- Seen: bench model, supply run at 4 GHz: a 33 mV ramp over 3 us (11 mV/us) drops the lock flag
  at every corner (phase error saturated, about 47000 ppm); 1 mV/us in scratch runs loses it too.
- Cause: the DCO's pushing (about 2000 ppm/mV, review L7) against the integral path, whose phase
  lag on a frequency ramp reaches 1/16 UI near 1 mV/us; 35 mV also needs more acquisition steps
  than the code's range around the 4 GHz preset.
- Fix: none in the loop (its bandwidth is a row): the datasheet states the slew that holds,
  0.5 mV/us (project row `model_supply_lock`); the ring needs less pushing or a regulated supply
  (open, `dco_pushing`).

### Preset runs of the model were under-gained
- Seen: scratch model run, preset at 4 GHz, 1 mV/us ramp at tt: phase error 0.17 UI and -170 ppm
  for 100 cycles.
- Cause: the logic was given the transistor DCO's K_DCO (1.041 MHz a unit) while the model's DCO
  is the fitted period model, 0.403 MHz a unit at those codes: loop gain 0.39.
- Fix: preset runs of bench model give the logic the period model's own gain and step ratio
  (`modelrun::dco_gains`), as a cold start would measure them on that DCO.

### The word-8 pre-run fitted two ring edges
- Seen: `signoff sim ... loop --corner ss` with the ten cycles at word 8: "loop::edge_fit: 2 DCO
  edges in the 1 ns before 9 ns, fewer than 3".
- Cause: the pre-run's settling check halves a 2 ns fit span sized for 4 GHz.
- Fix: the span covers as many ring periods at every word (2 ns at 4 GHz, 4 ns at 2 GHz).

### The gain of the other words came from a rule the ring does not follow
- Seen: bench `model` at word 8 (preset start at 16 with the table searched, word 8, then eight
  REF phase steps of 75 ps) on the logic of 5775e1f: bandwidth 23.7 / 18.3 / 10.7 MHz at tt / ss /
  ff against 4.2 to 7.8 (word 16: 5.9 / 5.5 / 5.4), and at ss the 4 to 2 GHz return not settled
  within its run (runs in a worktree of 5775e1f with the bench's new model, `signoff sim` one
  corner each). The bench had read the bandwidth at word 16 only, on a DCO model whose steps
  add the same period at every band, where the rule is exact.
- Cause: the table took `k(N) = k(FCW) (FCW/N)^2`, a fixed period a tracking unit. The ring's
  tracking step in Hz at its 2 GHz codes is 0.72 / 0.89 / 0.41 of the step at its 4 GHz codes
  (tt / ss / ff, bench `model`, `trk_hz_ratio_8_16`), not 0.25: k(8) was 2.9 / 3.5 / 1.6 times too large,
  and the entry's integrator with it.
- Fix: the table's search runs the cold start's two gain windows at each word's chosen codes and
  keeps that word's k with its entry; the entry's integrator is kept as a frequency
  (`s = I g / 2^18`, `g = 16 x / N`), so that a drift moves every word alike. The model's DCO now
  carries the ring's own acquisition and tracking steps at the 4 and the 2 GHz codes (`dcochar`
  runs at both), a power of the band's mid period between them. The same bench (`signoff sim`,
  one corner each): word 8 at 5.20 / 5.96 / 5.83 MHz and 1.55 / 1.34 / 1.56 dB, word 16 unmoved,
  the return in 0.197 / 0.197 / 0.185 us. The table's search takes about 1,300 REF cycles more
  (logic bench: the cases with the search lock by cycle 8,100 to 8,900, their bounds raised by
  2,000 cycles).

### The loop bench read the characterisation's step point as the model's step law
- Seen: CI run of b85d24b: bench `loop` failed at every corner, "modelrun: the DCO dict's steps
  has no tm_ref_s", so every row it measures went unmeasured.
- Cause: `dcochar::measure` returned the ring's step point at the 4 GHz codes under the key
  `steps`, the key by which `modelrun` takes the model's step law; bench `model` replaced it,
  bench `loop` passed the dict on as it came.
- Fix: the point is `step_point`; `tests/modelrun.test` (steps-point-apart).

## Transistor loop deck and bench numerics

### The ff ten-cycle run stopped on a counter flop's floating node
- Seen: CI run of 75a7949, bench loop at ff: the ten transistor cycles stopped at 27.6 ns on
  "timestep too small", after singular-matrix warnings at an inner node of a counter flop
  (`xcnt.xb4`); tt and ss ran through, and so had ff before the TDC's launch changed.
- Cause: a true single-phase flop leaves a node with no path while both its devices are off; the
  matrix turns singular there and the step collapses (the same stop as a 4 ps ceiling had met at
  10.15 ns).
- Fix: the transistor decks of bench loop add 1 Tohm from every node to ground (`rshunt`; 0.7 pA
  at the supply against nanoamperes of device leakage) and a 10 pA current tolerance, as bench tdc
  has. The failed deck rerun by itself: with `rshunt` alone, or the tolerance alone, it stopped at
  the same 27.62 ns, at a strobe; with both it ran past it. The settling run keeps its options.
- Seen again: the CI run of 708c635 (and `signoff sim ... loop --corner ff` on 99d3dd6) with both:
  the ff ten-cycle run stopped at 31.63 ns, 0.28 ns after a REF edge, "cause unrecorded". Its KLU
  run had taken 8.3 Newton iterations a time point up to there.
- Cause: the solver. That deck rerun by itself (scratch decks, one change each): KLU with 60
  Newton iterations a point, or with gmin 1e-10, stopped at the same 31.63 ns; trap stopped at
  24.08 ns; a 2 ps ceiling and a looser relative tolerance (2e-3) ran past it; ngspice's own
  sparse solver ran the whole run, 4.1 iterations a point, with the step corrected with the right
  sign (cycles 6 to 11 the same as the looser tolerance's within 0.015 UI).
- Fix: the loop's transistor decks solve with the sparse solver (`.option sparse`), keeping the
  shunt and the tolerance. The accuracy (tolerance, ceiling) is unchanged.
- Seen again: the ff ten-cycle run on the logic with the frequency-change sequence (CI run of
  0cba55f) stopped at 11.60 ns, and the same run on 8d12e9b with the wire load doubled at
  11.37 ns, each just after the first REF edge, "cause unrecorded", under the sparse solver. Cause
  and fix: the next note. The stop at 31.63 ns, 0.28 ns after a REF edge, is where rrd rises and
  fits that cause; the solver change is kept, and that deck was not rerun.

### The ff ten-cycle run stopped when rrd hit the capture enable's stack node
- Seen: `signoff sim signoff/adpll.toml loop --corner ff` on dd0d212 (schematic): the ten-cycle
  main run stopped at 11.6005 ns on "timestep too small ... cause unrecorded", after 3 ps steps
  all the way from 0.23 ns; the step was then cut eightfold from 3 ps to 3.75e-24 s. At that
  instant rrd was rising (0.07 to 0.31 V in the last step), 0.36 ns after REF's first edge, with
  ring tap 4 falling into its coarse arbiter. Under `set ngdebug` ngspice reported the solution
  as NaN (at ref_in, the first node it tests) in the smaller steps. An iteration limit of 100
  changed nothing: ngspice 45 takes at least 100 Newton iterations a point whatever itl4 says.
- Probe: the same deck cut at 11.62 ns, with the BSIM-CMG library behind a wrapper that prints
  each device's terminal voltages at every Newton iteration. In the failing 3 ps step the first
  device off the rails was in the counter's capture enable, the kit NAND2xp5 `xcnt.xen`: its stack
  node (between its two nmos) went from 0.635 V to -0.544 V at the second iteration, then to
  +2.71 and -10.7 V; enb, gck, the flop r2, rrd and the TDC's RRD buffer followed, to about 1e9 V
  and NaN, and the smaller steps met the same NaN. In the ff pre-run, which finished, the
  same node's iterates reached +338 V and -25 V at the second rrd edge (15.36 ns) and came back:
  the hazard stands at every rrd edge at ff, and whether Newton returns is chance. That is why a
  2 ps ceiling, gear order 1, a looser reltol, trtol 1 and the sparse solver each ran past one
  stop and a later deck stopped at another.
- Cause: rrd drove the NAND's lower device. While the counter waits, r2b is high, the upper
  device is on and the stack node charges to 0.63 V from enb; the kit's extracted cell has no
  junction areas, so the node holds only about 0.04 fF of coupling. rrd's ff edge turns the lower
  device on within one 3 ps step, and the node's 0.6 V fall, linearised with that device in
  saturation, overshoots below ground and diverges (the compiled BSIM-CMG has no voltage
  limiting).
- Fix: rrd on the NAND's upper device (pin B, next to enb), r2b on the lower (`dco_count`). The
  logic is the same, and the late input now sits next to the output. r2b holds the stack node at
  ground when rrd rises, so rrd's edge discharges only enb, a loaded node; the stack node now
  falls when r2b rises after rrd has fallen, from the flop's slower edge, away from the strobe.
  With the wrapper on the same ff decks: in the pre-run and in the whole ten-cycle main run (11
  rrd edges, 59.5 ns) every device's iterates stay within 0.6 V of the rails (the kit XOR and AND
  cells of the next-state logic and the flops; the NAND within 0.38 V), against 338 V; the main
  run ran whole. The transient's cost is unchanged (ff pre-run: 5734 points either way, 22,534
  Newton iterations against 22,590).
- Bench loop run alone at ff, ss and tt on dd0d212 with the swap (`signoff sim`, schematic): every
  loop row met at the corners it is held at, ff whole again (costs: the CPU budget, "Measured
  costs"). Against the same bench on dd0d212 at ss and tt, every REF cycle's log line (phase
  error, tracking code, count, TDC code) is the same, but for tt's first conversion, before the
  re-zero (one fine code); the retimer's delay moved 0.16 ps (tt) and 0.18 ps (ss), the TDC's
  input by 0.2 ps, the ten-cycle decks' Newton iterations by under 0.05%, with the same time
  points. Bench clocking at each corner: no count or retimer error, the retimer's clock-to-q
  within 0.1 ps of the CI run of 8d12e9b. Not rerun: bench dco's count run from the real DCO, on
  the same counter. KLU ran the fixed ff pre-run deck with the same iterations and CPU as the
  sparse solver, which is kept. With the wire load doubled (`--at cw=0.3e-15`), where 8d12e9b had
  stopped at 11.37 ns, the ff bench ran whole too, every loop row held at ff met.

### The ten-cycle run's pre-run found the ring still starting at ss
- Seen: CI run, bench loop at ss: "the ring's period moved 7285 ppm within 2 ns before 6 ns: still
  starting"; the ten transistor cycles did not run, and the bench exited 1, so no ss figure of the
  loop was taken although the settling run locked.
- Cause: the DCO and its bias start later at ss (0.665 V, 125 C) than the 6 ns the pre-run allows.
- Fix: the pre-run holds REF idle for 10 ns, as the DCO bench settles. Bench loop run alone at tt,
  ss and ff after it (commit 1b5818b): every loop row met at every corner.

### The ff settling run stopped on "timestep too small"
- Seen: CI run, bench loop at ff: singular-matrix warnings at the launch's node `nfop`, then
  "timestep too small" at 7.93 ns, gear order 2, 5 ps largest step.
- Cause: the 5 ps largest step, too coarse for ff's edges; the same blocks ran at ff in the
  ten-cycle run at 3 ps and in the TDC bench.
- Fix: the settling run's largest step is a fifth of the corner's ring stage delay, at most 5 ps
  (3.4 ps at ff). Bench loop run alone at tt, ss and ff (commit 1b5818b): the ff settling run
  locked.

### The ten-cycle checks read the logic's log one cycle off
- Seen: CI run, bench loop: `tr_correction_ok` 0 at tt and ff and `tr_count_errors` 3 at ff,
  while the log showed the phase error jump against the 0.35 UI step and the code follow it.
- Cause: the pipelined logic logs at each REF fall the codes it captured at the fall before; the
  checks paired each line's count and phase error with the rrd edge and cycle of the line itself.
- Fix: `loop::captured` moves each line's fields back one cycle before the checks
  (`tests/loop.test`, captured-*). On the CI run's own data: 0 count errors and the right
  correction at tt and ff; the bench run at commit 1b5818b gave the same at tt, ss and ff.

### Loop deck stopped on "timestep too small" at the REF pulse's corners
- Seen: transistor loop at tt (scratch runs of the loop deck, 22 ns), REF from a 20 ps PULSE source
  through 100 Ω: with a 2 ps largest step the transient stopped at 17.000 ns, exactly a corner of
  the pulse, in two runs with different tolerances; the same analog deck with the logic's bridges
  replaced by fixed sources passed that time.
- Cause: a source corner is a breakpoint; after it ngspice restarts with a first-order step from the
  breakpoint, and with the logic's bridge events around the REF edge the Newton iteration did not
  converge however small the step.
- Fix: REF is a 250 MHz sine (a crystal oscillator's output) through the source resistance; the REF
  pin's kit buffer squares it. A sine has no breakpoints. The same 22 ns passed with a 3 ps step.

### A 5 ps largest step stopped the loop deck in its first nanoseconds
- Seen: scratch loop runs at tt with the step capped at 5 ps (T/50 at 4 GHz): stopped at 1.03 ns,
  1.55 ns and 1.63 ns, with "singular matrix" at nodes of the counter's kit gates, of a Vernier
  arbiter and of the tracking lines, also with the logic replaced by fixed sources.
- Cause: the Newton iteration from a long step's prediction leaves the range in which the compact
  model converges (the first edges of the ring, the TDC start and the arbiters' regeneration).
- Fix: a 3 ps largest step. Tighter tolerances (reltol 1e-4) and gear integration stopped earlier
  still (0.13 ns); the sparse solver in place of KLU stopped at 5.6 ns.
- Later: under gear order 2 the settling run's deck (behavioural DCO and counter, first 12 ns at
  tt) ran clean at 5 ps with the same TDC codes as at 3 ps and 45% fewer points; the settling run
  now uses 5 ps, the transistor runs keep 3 ps (5 ps not tried there under gear).

### XSPICE cut the truncation tolerance to a seventh
- Seen: "Reducing trtol to 1 for xspice 'A' devices" in every loop log: the bridges make ngspice
  take the truncation-error tolerance seven times tighter for the whole circuit, about 35 s of CPU
  a simulated ns.
- Fix: `set xtrtol=7` keeps the ordinary tolerance (the logic's inputs are digital edges 2 ns
  before they are sampled); about 22 s a simulated ns with the 3 ps step.

### The logic cannot step back with the analog solver
- Seen: "time reversal (1.1012e-08 -> 1.10114e-08) in Icarus Shim VPI" in loop runs: the analog
  solver rejected a step after the logic had already advanced to a bridge event.
- Cause: Icarus runs in lockstep and has no rollback.
- Fix: the bench counts each backstep and its size from the log (figures `cosim_backsteps`,
  `cosim_backstep_max_ps`) and fails above 1 ps; the logic samples its inputs 2 ns after they
  settle, so a sub-picosecond backstep moves no decision. Every other error line still fails the run.

### First loop presets ran the DCO 16% fast
- Seen: scratch loop run at tt with the first cut of the DCO: 4.65 GHz at the codes the DCO bench
  had given for 4.0 GHz; the count advanced by 18 and 19 a REF cycle and the phase error ran away.
- Cause: the presets came from an earlier cut of the DCO than the one in the deck.
- Fix: presets of `bench/loop_tt.txt` from the DCO bench of the DCO in the deck (band 52, acquisition
  13, tracking 17); the loop deck with fixed codes then ran at 3.995 GHz, within the tracking range.
- Later (review L10): the typed preset files are gone; bench loop takes its presets from the same
  run's DCO and TDC characterisation at that corner (`loop::presets`).

### The duty bench stopped at 2 GHz just after en rose
- Seen: bench `dcc` at tt and ff, 2.0 GHz, 40% input: "timestep too small" at the clock input node
  about 20 ps after en rose; the 4 GHz runs passed.
- Cause: the bench capped the step at a hundredth of the clock period, 5 ps at 2 GHz, where the
  loop deck had shown that 5 ps steps leave the compact model's convergence range.
- Fix: the step is capped at 2.5 ps at both frequencies; the bench then ran at tt, ss and ff
  (duty 50.05-50.18%, 50.24-50.56%, 49.95-50.04%).

### The trap loop run stopped at 65 ns in the launch replica
- Seen: bench `loop` at tt (first 40-cycle run, trap, 3 ps steps, sine REF): "singular matrix" at
  the Vernier launch's replica node rd6, then "timestep too small" at 65.4 ns, on RRD's edge of
  REF cycle 16; the loop was converging (phase error 0.37 UI at the re-zero, 0.06 UI by cycle 13).
- Cause: not isolated. The node is an ordinary stack node with its wire load; the stop came with
  the arbiters' and the replica's fast edges, where trapezoidal integration does not damp the
  compact model's stiff internal nodes.
- Fix: gear (second order) in every loop deck (`loop::options`), which damps them, with the supply
  ramped up in 200 ps at power-up. Two development runs of the new bench at tt ran clean under
  gear; ss and ff not run yet (review L3).

### Two logic images cannot share a deck
- Seen: a scratch deck with the counter's and the logic's d_cosim (Icarus) instances: "This VVP
  simulation has already run and can not be reused" for the second; one image with two roots
  mapped only one root's ports ("mismatched XSPICE/co-simulator input counts: 3/2").
- Cause: ngspice's Icarus shim runs one simulation a process.
- Fix: the settling run's image is one top (written into the run folder with the run's
  parameters) holding the counter's behaviour in front of the logic's wrapper.

### The ten-cycle run did not start on its lock point
- Seen: bench loop at tt, development runs A and B: phi_E about 0.17 UI at the re-zero where 0 was
  asked.
- Cause: A: REF was placed from the retimer's delay and the TDC's nominal zero, but the lock point
  depends on the TDC's absolute zero as calibrated. B: the pre-run fitted the ring's period over
  2.3-3.5 ns, while the new ring starts at about 2.4 ns and its bias settles by about 4.5 ns;
  extrapolated 9 ns, the phase was off.
- Fix: the pre-run reads the logic's first TDC code and REF is placed so that eps - 1/2 reads the
  asked phase; REF starts after 6 ns, the fit spans the 2 ns before, and the run stops with an
  error when the ring's period differs by more than 2000 ppm between the fit's halves.
- Seen again: bench loop at tt / ss / ff (commit 1b5818b): the re-zero read 0.170 / 0.145 /
  -0.175 UI. Cause: the logic logs at each REF fall the codes captured at the fall before, so the
  pre-run's only log line (it stopped after REF's first fall) held the logic's reset value
  (D = 2295 at tt whatever REF's phase), and REF was placed from a constant. Fix: the pre-run runs
  to REF's second fall and takes its first conversion from log line 1 (one REF cycle more, about
  1.6 CPU-min); first seen in the CI run that the README's table names.

### The step ceiling is the accuracy control
- Seen: bench loop: nearly every step at the ceiling (35502 points for 170 ns at 4.81 ps); the
  settling deck at a larger ceiling stopped on "timestep too small", no node named (20 ps at
  0.12 ns, 10 ps at 0.57 ns, 7 ps at 3.20 ns, tt; ff: 10 ps with chgtol 1e-15 at 0.14 ns).
- Cause: the truncation test is charge based and its floor, chgtol = 1e-14 C, is ten to a hundred
  times the charge of these femtofarad nodes, so it never cuts a step; with chgtol = 1e-17 it does
  and costs 2.4 times the 4.81 ps grid. Under gear order 2 a ring's period grows with
  (step / stage delay)^2: the ten-cycle deck's ring ran 6630 ppm (tt) and 7580 ppm (ss) slower at
  4.8 to 5 ps than at 3 ps. Newton tolerances (abstol 1e-10, vntol 1e-5 and 1e-4) moved the
  iterations by under 3%.
- Decision: the transistor runs keep 3 ps; the settling run steps at a fifth of the TDC's stage
  delay at every corner (ss 7.05 ps in place of 5). Checked on the same deck at two ceilings, first
  48 ns: tt 3 against 4.81 ps equal codes in all 12 lines, dt_n within 1.9 ps, power within 0.44%;
  ss 5 against 7.04 ps codes within one fine code (6 of 12 lines), dt_n within 4.6 ps, power within
  1.2%. At ff, 3.9 and 4.25 ps against 3.4 ps moved codes by 1 and 1.4 fine codes: not taken.
- Two more tries at ff, where the loop's chain is longest: the ten-cycle run at 4 ps stopped on
  "timestep too small" at 10.15 ns, when REF starts (singular matrix at a counter flop's node);
  the settling run at a quarter of the stage delay (4.25 ps) locked in 18 cycles but read 106 ppm
  against 8 ppm at a fifth, for 12% less CPU: not taken either.

### The model started at the wrong frequency offset
- Seen: bench loop at tt, run A: `model_err_pct` 39%; the model had been started at -891 ppm,
  measured over the REF cycles after the re-zero, while the ring ran at -1880 ppm at the presets.
- Cause: the re-zero's proportional step acted inside that window, and in the first REF cycle
  clk_out's edges still moved with the duty corrector.
- Fix: the offset is read at the ring's tap over REF edges 0 to START_CYC, before the logic sets a
  code. Run B then read 9.9% (stand-in TDC figures).

### The settling run's DCO model missed the ring at the preset
- Seen: bench loop at tt, run B: the fitted period model gave 3.9915 GHz at the preset where the
  ring measured 4.0000 GHz, and a tracking unit of 0.38 of the measured K_DCO: the settling run's
  loop gain would have been 0.38 of the ring's.
- Cause: one linear model over the whole code space.
- Fix: `loop::dco_local` moves T0 so that the model meets the ring at the preset and sets the
  tracking weight from the measured K_DCO; used by the settling run and the model run.

### The results table named the commit of the tree that drew it
- Seen: the README table drawn from the CI clone's run of 8d12e9b read "at commit 8d12e9b with
  changes not committed": `tcl/results.tcl` asked git about its own working tree (the design tree,
  with work in progress), not the run's.
- Fix: the commit is that of the working tree holding the run's folder (the clone's own).

## Logic synthesis and timing script

### Decode, phase error and filter missed setup at ss
- Seen: review L13; `flow/sta.tcl` (synthesis and OpenSTA, slow corner, 5% derate), run B: the
  half-cycle path from the codes through decode, phase error and filter to the bank registers
  missed by 5.9 ns; one pipeline stage more still missed by 2.4 ns.
- Cause: three multiplies in series (C*K_cf, D*N*delta/T_ref, phi*kp and phi*ki) in half a REF
  cycle, from codes that settle 1.6 ns after REF rises (ss, word 8).
- Fix, attempt 1: codes captured at REF's fall, bank codes at the next fall (1.5 REF cycles), and
  the constants folded so that one multiply stands between a code and the filter. The first fold
  (filter with serial rounding and clamps) missed by 1.24 ns reg-to-reg (run 1): four
  carry-propagate adds in series. Attempt 2: the filter's three candidates each one sum of
  products with I and the rounding in the tree. The full script gave no figure on it (still in ABC
  after 27 CPU-min); its datapath alone (ad hoc runs with the script's synthesis steps and
  constraints) missed by 2.6 ns, and by 2.3 ns with the products summed as a balanced tree.
  Cause: ripple chains of full adders (22 and 46 in series) from Yosys's generic multiply
  mapping, which ABC does not rebalance.
- Cause found after: ABC ran with no load model and a 4000 ps target that its own estimate
  already met, so select bits (P, c, fine_en) drove 143 to 163 gates from single cells (one
  NOR2x1 737 ps at ss) and ABC traded the adders for area (20 to 30 carry cells in series).
- Fix: `synth -flatten -arith_tree` (sums of products as carry-save trees with one adder) and
  `abc -D 3700 -constr` with the platform's driver and load; the derived constants in
  rtl/fold_gains.sv as four shared carry-save trees in place of nine 80-bit multiplies (those
  alone held ABC over 15 CPU-min). Folds written as explicit carry-save rows in the rtl gave more
  slack but made Icarus seven times slower; not kept. Result in docs/logic.md (Synthesis).

### Hold at ff on the parity flop
- Seen: `flow/sta.tcl`, ff: -0.9 ps from qm_r[5] to par_q, with P mod 2 taken as NOT qm5.
- Cause: the capture flop's QN fed par_q's D with no gate between, within the 20 ps uncertainty.
- Fix: qm5 registered and inverted after (as in sync2); worst hold at ff is sync2's.

### OpenSTA stopped with "Error: stoi"
- Seen: `flow/sta.tcl` on the 23:00 rtl: `set_input_delay ... [get_ports {fcw[*] rst_n}]`.
- Cause: a bus pattern that matches no port (fcw had left the top with the register block) makes
  OpenSTA 3.1.0 fail with that message instead of a warning.
- Fix: the constraints walk `all_inputs -no_clocks` and constrain every input by name.

### OpenSTA crashed on `-through` a net alias
- Seen: scratch timing runs: OpenSTA exits 139 (segmentation fault) on `report_checks -through`
  nets of the flat netlist that Yosys writes as assign aliases.
- Fix: no `-through` on nets; segment delays from a hierarchical synthesis
  (`read_slang --best-effort-hierarchy`), reading the arrival where the worst path enters each
  module.

### Yosys called every mapped cell output undriven
- Seen: `flow/sta.tcl`, `check -assert` after mapping: 103 problems.
- Cause: the Liberty cells were unknown to Yosys as modules.
- Fix: `read_liberty -lib` of every library first.

### ABC slowed threefold after `synth -noabc`
- Seen: `flow/sta.tcl`: ABC took 11.6 CPU-min in place of about 4 when `synth -noabc` ran before
  the Liberty ABC run.
- Cause: the generic netlist reached ABC unoptimised.
- Fix: plain `synth`.

### The timing script stopped on the pipelined logic
- Seen: with phi_E registered, the `codes_to_phi` group finds no path, and `flow/sta.tcl` stops
  with "no codes_to_phi_slack_ps in the timing output" (exit 1) after both timing runs have
  written their logs.
- Cause: the group timed a combinational path that the pipeline removed.
- Fix: the group is gone; the codes' paths end at their capture registers (groups `codes` and
  `codes_registered`), the rest is register to register. Not rerun on the whole logic since.

### Worst setup was the reset's recovery check
- Seen: `flow/sta.tcl` run 1 of the pipelined logic: worst "setup" -6459 ps, from `rst_n` (one
  INVx1 driver, no buffer tree) to thousands of asynchronous set and reset pins.
- Cause: synthesis only: no buffering.
- Fix: rst_n an ideal net in the synthesis constraints, as the clock is; its buffer tree belongs
  to placement and routing (the stock flow). Recovery and removal then positive at ss.

### Port budgets against the built tree stopped the clock-tree stage
- Seen: the stock flow's clock-tree stage: "at_mean_arrival: clk_ref reaches every register
  inverted".
- Cause: the registers on REF's fall are rising-edge flops behind a clock inverter, so no register
  sees REF upright.
- Fix: flow/constraints.sdc takes the mean clock arrival as a number, the later corner's for
  late bounds and the earlier's for early ones (two corners share one session).

### The pin plan failed on a variable of another stage
- Seen: flow/pins.tcl, sourced by the floorplan, failed on `$::env(IO_PLACER_H)`.
- Cause: the flow erases other stages' variables before the floorplan runs.
- Fix: the platform's pin layers (M4, M5) named in the file.

### The repair after the tree stalled on output hold
- Seen: 988 endpoints, worst -27.8 ps at `cal_fail`, 580 buffers inserted without progress.
- Cause: with both corners in one session, the output delays' early bound counted from the slow
  corner's mean arrival, which the fast corner's launch never reaches.
- Fix: each check counts from the mean of the corner where it binds (setup slow, hold fast).

### Sourcing the SDC after the tree took 2.5 minutes
- Seen: eight mean clock arrival calls, each walking all 3,090 register clock pins.
- Fix: one call a clock and corner (four).

### The stock flow does not fit beside the benches
- Seen: `tclsh bench/flow.tcl build/layout` on the logic of 18:10: synthesis 5.6, floorplan 1.6,
  placement 6.1, clock tree and repair 13.2 minutes (62 CPU-minutes at 2 threads), then global
  routing's pin access still running 14 minutes later (stopped).
- Cause: the logic is 96k cells (3,094 flops, about 11,000 full adders, 6,400 half adders): the
  folded-gain multipliers and the dividers.
- Fix: open (`adpll:spec:flow_routed`): the logic is being rewritten to at most 10,000 cells.
- Stand-in: the flow was shaken out meanwhile on a throw-away logic outside the repository (`make
  flow FLOW_RTL=...`): the same top and ports, 8,661 cells after synthesis (693 flops, two 17x24
  multipliers, a 12-word register file). Its first run routed with no violation and every slack
  positive, in 21.3 CPU-minutes and 11.6 of wall time at 2 threads: the detailed router 16.7
  CPU-minutes, of which its pin access 2.4, and global routing 2.7, nearly all its pin access.
- Settings: a site of space each side of every cell (`CELL_PAD_IN_SITES_*_PLACEMENT = 1`) cut each
  pin access from 2.3 CPU-minutes to 10 seconds, every row still met (the bench's cost by stage:
  `docs/budget.md`). Tried on the same netlist, with every violation routed away, and not kept: 65%
  utilisation (a smaller die; the router's passes cost the same, 9% more in all), M5 as the top
  routing layer (more violations, 1.4 CPU-minutes more), rail vias on M1-M2 at a 0.54 µm pitch in
  place of the full arrays (3% less), a global routing layer adjustment of 0.5 for 0.25 (no
  change), two sites of space (3.4 CPU-minutes more), full adders left to ABC (12.0k cells for
  8.7k, not routed). What remains is the detailed router's first two passes over every net, 4.8 and 5.8
  CPU-minutes, more than half of each in setting up its windows (shapes and markers) rather than
  searching; they did not shrink with the die.

### The serial unit's gains: preset start and word changes late
- Seen: logic bench with the first serial unit (one radix-4 digit a cycle, a cycle between
  products): preset16 locked at cycle 118 against the case's 100 (go at 62, was 39), words-fast made
  10 of its 11 requests within its run, and the word changes answered after 110 to 184 cycles
  (were 38 to 117).
- Cause: a pass of the gains took 49 cycles after the last register it reads, restarted only at
  its end when an input moved, and a word change loaded its entry after the gains.
- Fix: two Booth digits a cycle, each product taken on the edge of its last digits and the next
  started there; a pass restarts at once when an input moves; the entry load first, so that the
  DCO takes the entry while the gains follow; the logic bench's firmware writes the gains'
  registers first. Preset start at cycle 42 (lock 97), changes answered after 76 to 157 cycles
  (logic bench, run of this rtl).

### A load's acquisition steps capped at four
- Seen: logic bench, stale-table: the loaded integrator of word 8 read 0.00 (clamped) and the
  change from 16 to 8 did not answer in 400 cycles at 14,900 ppm.
- Cause: the table's load stepped the acquisition code at most four times; a 5% drift at word 16
  moves word 8's entry by about 20 acquisition steps.
- Fix: the load steps until the integrator lies in 8..24 or the code reaches a rail; the value in
  hand kept in Q12.16 so that the unstepped integrator is not clamped first.

### The chained products missed setup by 1.2 ns
- Seen: `make sta` on the first serial-unit rtl (eps = D delta/T_DCO, then kp phi and ki phi):
  reg-to-reg slack -1225 ps at ss with the 5% derate, 26,581 cells.
- Cause: two products in series after the decode's C K_cf, with ripple final adders (eleven
  MAJ cells in series) from the generic adder mapping.
- Fix: products as radix-4 Booth trees and adders as Han-Carlson trees in the script
  (-297 ps); eps from its coarse and fine parts by two products side by side with
  `K_cf N delta/T_ref` from the serial unit (-29 ps); the integral term's rounding as a carry
  into the code's one sum and the hold read on the product (+7.2 ps; a rerun of the same script
  after later edits gave -30 ps: ABC's mapping moves by tens of ps between runs).

### The stock flow's synthesis made the one-cycle path a ripple chain
- Seen: the stock flow on this logic with the flow's first settings (`-arith_tree`, the
  platform's full-adder map, ABC's area script): after the tree the repair worked at -837 ps on
  `u_pi.fine` and made no headway.
- Cause: the platform's adder map (`ADDER_MAP_FILE`) extracts full adders and maps every adder
  onto a chain of FA cells.
- Fix: the flow's synthesis with `-booth` and without the adder map (the flow's Kogge-Stone carry
  unit), ABC's area script kept: +517.6 ps at ss and +2122.7 ps at ff on the synthesised
  netlist with the project's constraints (32,550 cells; an ad hoc run of the flow's synthesis and
  OpenSTA, no wires).
### The power table read a figure the flow bench did not print
- Seen: the datasheet's power table (`tcl/results.tcl`) reads `flow.logic_power_mw` at tt, and
  bench `flow` printed only `logic_power_slow_mw` and `logic_power_fast_mw`, so the first run
  with the bench in the configuration would have stopped the table's generation.
- Cause: the flow times the slow and the fast corner only; nothing gave a power at tt.
- Fix: the report step loads the kit's typical views (TT, 0.70 V, 25 °C) as a third corner for
  power alone, and the bench prints that as `logic_power_mw`.

### The reset's removal checks after routing
- Seen: CI run of b85d24b: `flow_hold_slow` -0.0013 ns (row met before at +0.0045 ns), the
  routed layout's removal checks of `rst_n` on the lock detector's counters at the slow corner,
  after the table grew by each word's k and g (about 400 flops more on the reset tree).
- Cause: the repair holds 20 ps on estimated wires; from estimated to routed wires the reset's
  paths lost 21 ps.
- Fix: `HOLD_SLACK_MARGIN` 40 ps (`flow/config.mk`).

### The flow's router ran on one thread under signoff
- Seen: CI run of d072f25, stopped by hand at 42 minutes: the detailed router ran
  with `-threads 1`, its first optimisation pass at 80% after 22 minutes, every other bench done.
- Cause: the bench took its threads from `nproc`, which counts `OMP_NUM_THREADS`; signoff sets
  that to 1 for ngspice.
- Fix: `nproc --all` (the cores), at most 8 (`tests/flow.test`, threads-cores).

### The start word's entry after a cold start without the search
- Seen: logic bench cases run by hand from a scratch copy of `bench/logic/logic_case.sv` (logic of
  54ab7cf, tt period model, `KIND 4`, `FCW 16`, `FILL 0`, words 8 then 16, 100 cycles apart): the
  change to 8 answered in 88 cycles; the return to 16 was not answered in 400 cycles and the loop
  ended 116,000 ppm off with TABLE and CODES at the period model's codes, 467,000 ppm off with
  TABLE at them and CODES at reset. The same return after a preset start answered in 71 cycles.
  With the ring's steps (`PTRK`/`PACQ` 1.75, as case `words-ring`) the returns failed alike.
- Cause: the refresh writes the loop's acquisition code and integrator into the entry in use but
  not its band (`word_table`, step `R_G`). After a cold start the loop sits at the band it found
  (56), the entry at CODES' band (54, or 32 at reset), so the return loads a band with another
  band's acquisition code and integrator and the acquisition steps run to the rail.
- Fix: not made (open, `logic_start_entry`): the refresh writes the loop's band with its
  acquisition code. The datasheet's "Frequency change" states the condition meanwhile.
