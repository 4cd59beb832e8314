# TDC: design failures, causes and fixes

Short notes of what failed while the phase-scaled Vernier TDC was designed, each with its cause and
its fix. Runs named are `signoff sim signoff/adpll.toml tdc` at the corner given (schematic).

## Ring stage rise and fall unequal by 13% (stacked pull-up of one fin)
- Seen: stand-alone ring with its tap loads at tt: rising outputs 20.6 ps, falling 18.1 ps; at ss
  29.6 against 21.9 ps.
- Cause: the stacked pmos pair of one fin is weaker than the pull-down, and weaker still when hot.
- Fix: pull-up two series pmos of two fins each, pull-down the input nmos of one fin over the
  second input's nmos of two fins: rise/fall 1.005 (tt), 1.053 (ss), 0.989 (ff).

## Ring slowed by 10% after RRD (taps loaded directly by the arbiters and the polarity mux)
- Seen: tt pre-run, first cut: t_s 24 ps before RRD, 26.3 ps after; the fine code of a 550 ps input
  was 1 (window nearly underrun), because the seven stages between RRD and the launch ran slow.
- Cause: each tap drove its coarse arbiter's input pair directly, whose gate capacitance rises when
  the clock turns the tail on, and the polarity mux's transmission gate, whose load depends on what
  the arbiter holds. The ring's load changed with RRD and with the previous conversion's code.
- Fix: each tap drives one one-fin inverter only (pb); a second inverter (pt) feeds the arbiter and
  the mux's true input. The replica stages carry the same inverter. After the fix t_s is 21.6 ps
  before and after RRD alike.

## Subcircuit capacitor names collided (first netlist of tdc_launch)
- Seen: ngspice "device already exists" on the first tt run.
- Cause: the replica's tap capacitor `Crl1` and the wire load of net `rl1` had the same name.
- Fix: tap capacitors are `Ctap<k>`, wire loads `Cw<net>`.

## Operating point not found with the SR latches (characterisation decks at ff)
- Seen: gmin and source stepping failed at ff in a stand-alone ring-plus-arbiter deck.
- Cause: each SR latch is bistable with both set/reset inputs high while the clock is low; the
  operating point has no unique solution.
- Fix: the bench starts from `uic` with a 30 ps supply ramp and lets the blocks settle (START low
  resets the ring and the counter) before the first REF edge at 300 ps.

## Coarse stages of unequal width and an advance span wider than the Vernier window (first tt sweep)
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

## Arbiter metastability resolved in 80 ps (one-fin regeneration)
- Seen: stand-alone sense amplifier at tt, inputs on a 1 ps grid across the balance point: the
  nearest case settled 81 ps after the clock; ss 150 ps.
- Cause: one-fin cross-coupled pairs against the sense nodes' load, and the pair's drains left
  floating between decisions (memory of the last one).
- Fix: two-fin cross-coupled pairs and precharge of the pair's drains: 46 ps at tt on the same grid.

## Strobe edge taken from the start-up ramp (bench, first ss run)
- Seen: ss pre-run reported a strobe delay of -851 ps and no stage boundaries.
- Cause: the bench took the first rising half-supply crossing of the strobe; at ss the `uic`
  start-up ramp crosses half-supply on the strobe net before the first RRD.
- Fix: every edge the bench reads (REF, RRD, strobe) is taken after the first REF source edge.

## Arbiter resolution bench too slow to keep
- Seen: a bench pass that bracketed the arbiter's balance point with 34 arbiters, each driven by
  two kit buffers, ran for over 10 minutes at tt for its first of five decks.
- Cause: 68 kit buffers with their parasitic networks and a 0.5 ps step over 560 ps.
- Fix (pending): the bench reports the worst settling of the coarse arbiters over all its
  conversions (`t_arb_ps`, boundary cases included) instead; the 1 ps-input resolution at ss is
  still to be measured on a lighter deck (one arbiter, bisection).

## Rotation count jumped by 4 at ss (charge sharing in the ripple counter)
- Seen: ss sweep (first full ss run): decoded P ran 2, then 6 at 341 ps and 10 at 421 ps; K_cf
  calibrated to 0.04 and the range ended at 25 ps. tt had counted right.
- Cause: each flop's master node was dynamic and drove the slave's transmission gate directly;
  when the slave opened, the master node shared charge with the slave node and, hot and slow,
  flipped, clocking the next flop a second time.
- Fix: the master node drives gates only: a static inverter copy (an_k) feeds the slave gate and,
  inverted, the next flop's clock. Checked on the ring and counter alone: right to P = 12 at ss
  and P = 15 at ff in 2 ns.

## ff pre-run stopped: timestep too small at the REF source node (open)
- Seen: `signoff sim signoff/adpll.toml tdc --corner ss,ff` (final netlist): ff's pre-run ended
  with "timestep too small ... trouble with node refr" at 0.89 ns; ss ran.
- Cause (likely): the source resistor at ff is 80 ohm into a BUFx2 gate with 0.15 fF of wire, a
  time constant of femtoseconds against a 3 ps step ceiling; the ring and counter alone failed
  the same way at ff with 3 ps and ran with 1 ps.
- Fix (not yet run): a larger R0 at the bench's sources (1 kohm: still a sub-ps time constant
  against 20 ps edges) or a 1 ps step at ff.
