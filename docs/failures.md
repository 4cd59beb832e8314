# Design failures

Each design failure met while the blocks and the loop were designed, with what was seen (the run),
its cause and its fix. Runs are on the schematic unless a note says model.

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
- Fix: not made. The overlap of adjacent bands (10-45%) keeps every pair covered, so a band
  search still finds 4 GHz in range, but a binary search over a non-monotonic code can stop one
  carry off. A stiff line at the switch (a local driver per band bit inside the bank, +12 devices
  with one leaf holding both halves) or smaller switches on the upper bits is the fix to make.

### A fresh start at the preset codes reads lower than the stepped run predicts
- Seen: tt 3.9954 GHz at the preset (band 52, acq 15, trk 10) where the stepped run's points
  predict ~4.000 GHz; ss 3.9815 GHz at (62, 17, 7) where ~4.000 GHz was predicted (~23 tracking
  steps at ss).
- Cause: an off band or acquisition bit leaves its capacitor on a floating inner node behind a
  switch whose subthreshold leakage (LVT, large at 125 C) slowly pulls that node toward the ring
  node's mean; until it settles (tens of ns) the off bit still loads the ring, and how much depends
  on where its inner node was left: at 0 V after a start from zero, near vdd - Vth after it was on.
- Fix: not made; the preset is measured as it is. Stacked (longer) switches would cut the leakage
  about tenfold at the cost of Ron; a keeper holding an off bit's inner node is the other choice.

### The transient stopped short of the last window
- Seen: ss, run bands_slow: "window 127.37 .. 138.903 ns is outside the data (.. 138.900 ns)".
- Cause: the bench wrote the stop time with four digits (`%.4e`), rounding it below the end of
  the last window.
- Fix: the stop time is written with nine digits and 5 ps past the last window.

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

### ff pre-run stopped: timestep too small at the REF source node (open)
- Seen: `signoff sim signoff/adpll.toml tdc --corner ss,ff` (final netlist): ff's pre-run ended
  with "timestep too small ... trouble with node refr" at 0.89 ns; ss ran.
- Cause (likely): the source resistor at ff is 80 ohm into a BUFx2 gate with 0.15 fF of wire, a
  time constant of femtoseconds against a 3 ps step ceiling; the ring and counter alone failed
  the same way at ff with 3 ps and ran with 1 ps.
- Fix (not yet run): a larger R0 at the bench's sources (1 kohm: still a sub-ps time constant
  against 20 ps edges) or a 1 ps step at ff.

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

### Counter stopped counting at ss, 7.7 GHz
- Seen: bench `clocking` at ss with ck at 7.7 GHz: bit 0 stuck, 160 count errors (at 4 GHz: none).
- Cause: at 125 C and 0.665 V the TSPC toggle loop (qb back to d through stage 1's two series
  pmos) does not settle in a 65 ps half period.
- Fix: none needed for the product: 7.7 GHz is the fastest band at ff; the slow corner's top band
  is about 4.1 GHz. The bench runs ss at 5.5 GHz (no errors in a schematic run) and states it.

### Operating point with singular-matrix warnings
- Seen: bench `dcc` at ss: gmin stepping warned of a singular matrix at a kit buffer's internal
  node; bench `clocking`: at the TSPC flops' internal nodes, which have no DC path.
- Fix: `dcc` goes straight to source stepping (`gminsteps=0`); `clocking` starts from zero with
  the supplies up (`uic`) and reads nothing before 0.5 ns.

### Open: timestep too small at en's rise, 2 GHz, 40% input
- Seen: bench `dcc` (power-up form) at tt and ff: ngspice stops with "timestep too small" at the
  clock input node `cki` about 20 ps after en rises (2.56 ns); the 4 GHz runs pass.
- Cause: not found yet. A wire load on `cki` did not help. Next: move en's rise away from the
  clock's edges, or slow en's edge.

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

### Typed string parameter override in Icarus
- Seen: `parameter string LOG` passed down a level: `Unable to bind variable 'LOG'` (Icarus 13).
- Fix: an untyped parameter (`parameter LOG = ""`).

## Transistor loop deck and bench numerics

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
- Fix tried: gear (second order) for the loop deck, which damps them, with the supply ramped up in
  200 ps at power-up; a parallel run with trap and 1 TΩ shunts from every node was kept as the
  alternative. The outcome of both is recorded in the README's results.
