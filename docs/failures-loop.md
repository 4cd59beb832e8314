## Loop deck stopped on "timestep too small" at the REF pulse's corners
- Seen: transistor loop at tt (scratch runs of the loop deck, 22 ns), REF from a 20 ps PULSE source
  through 100 Ω: with a 2 ps largest step the transient stopped at 17.000 ns, exactly a corner of
  the pulse, in two runs with different tolerances; the same analog deck with the logic's bridges
  replaced by fixed sources passed that time.
- Cause: a source corner is a breakpoint; after it ngspice restarts with a first-order step from the
  breakpoint, and with the logic's bridge events around the REF edge the Newton iteration did not
  converge however small the step.
- Fix: REF is a 250 MHz sine (a crystal oscillator's output) through the source resistance; the REF
  pin's kit buffer squares it. A sine has no breakpoints. The same 22 ns passed with a 3 ps step.

## A 5 ps largest step stopped the loop deck in its first nanoseconds
- Seen: scratch loop runs at tt with the step capped at 5 ps (T/50 at 4 GHz): stopped at 1.03 ns,
  1.55 ns and 1.63 ns, with "singular matrix" at nodes of the counter's kit gates, of a Vernier
  arbiter and of the tracking lines, also with the logic replaced by fixed sources.
- Cause: the Newton iteration from a long step's prediction leaves the range in which the compact
  model converges (the first edges of the ring, the TDC start and the arbiters' regeneration).
- Fix: a 3 ps largest step. Tighter tolerances (reltol 1e-4) and gear integration stopped earlier
  still (0.13 ns); the sparse solver in place of KLU stopped at 5.6 ns.

## XSPICE cut the truncation tolerance to a seventh
- Seen: "Reducing trtol to 1 for xspice 'A' devices" in every loop log: the bridges make ngspice
  take the truncation-error tolerance seven times tighter for the whole circuit, about 35 s of CPU
  a simulated ns.
- Fix: `set xtrtol=7` keeps the ordinary tolerance (the logic's inputs are digital edges 2 ns
  before they are sampled); about 22 s a simulated ns with the 3 ps step.

## The logic cannot step back with the analog solver
- Seen: "time reversal (1.1012e-08 -> 1.10114e-08) in Icarus Shim VPI" in loop runs: the analog
  solver rejected a step after the logic had already advanced to a bridge event.
- Cause: Icarus runs in lockstep and has no rollback.
- Fix: the bench counts each backstep and its size from the log (figures `cosim_backsteps`,
  `cosim_backstep_max_ps`) and fails above 1 ps; the logic samples its inputs 2 ns after they
  settle, so a sub-picosecond backstep moves no decision. Every other error line still fails the run.

## First loop presets ran the DCO 16% fast
- Seen: scratch loop run at tt with the first cut of the DCO: 4.65 GHz at the codes the DCO bench
  had given for 4.0 GHz; the count advanced by 18 and 19 a REF cycle and the phase error ran away.
- Cause: the presets came from an earlier cut of the DCO than the one in the deck.
- Fix: presets of `bench/loop_tt.txt` from the DCO bench of the DCO in the deck (band 52, acquisition
  13, tracking 17); the loop deck with fixed codes then ran at 3.995 GHz, within the tracking range.

## The duty bench stopped at 2 GHz just after en rose
- Seen: bench `dcc` at tt and ff, 2.0 GHz, 40% input: "timestep too small" at the clock input node
  about 20 ps after en rose; the 4 GHz runs passed.
- Cause: the bench capped the step at a hundredth of the clock period, 5 ps at 2 GHz, where the
  loop deck had shown that 5 ps steps leave the compact model's convergence range.
- Fix: the step is capped at 2.5 ps at both frequencies; the bench then ran at tt, ss and ff
  (duty 50.05-50.18%, 50.24-50.56%, 49.95-50.04%).

## The trap loop run stopped at 65 ns in the launch replica
- Seen: bench `loop` at tt (first 40-cycle run, trap, 3 ps steps, sine REF): "singular matrix" at
  the Vernier launch's replica node rd6, then "timestep too small" at 65.4 ns, on RRD's edge of
  REF cycle 16; the loop was converging (phase error 0.37 UI at the re-zero, 0.06 UI by cycle 13).
- Cause: not isolated. The node is an ordinary stack node with its wire load; the stop came with
  the arbiters' and the replica's fast edges, where trapezoidal integration does not damp the
  compact model's stiff internal nodes.
- Fix tried: gear (second order) for the loop deck, which damps them, with the supply ramped up in
  200 ps at power-up; a parallel run with trap and 1 TΩ shunts from every node was kept as the
  alternative. The outcome of both is recorded in the README's results.
