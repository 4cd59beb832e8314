# Review table

Each finding of the plan's design review (R1–R11) and of its second review (S1–S5), with the test
or run in this project that shows it, and its status. "Built" means the test or run exists and was
run; the figure it gave is in `README.md`'s table with the run that made it. "Pending" rows stand in
`signoff/pending`.

## Design review of the plan (R1–R11)

| id | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | PI filter in increment form makes a type-III loop | `tests/rtl/tb_pi_filter.sv` (a step in phi gives a step plus a ramp); `tests/loopgain.test` (the increment form has a pole outside the unit circle); bench `loop` at tt (locked, settled by cycle 11) | built |
| R2 | alpha is the crossover, not the bandwidth | `tcl/loopgain.tcl` z-domain check with a test of known answer (`tests/loopgain.test`), `bench/budget.tcl`; model rows `loop_bandwidth`, `loop_peaking` at every corner | z-domain check built; model rows pending (model not built) |
| R3 | DCO span assumed too little corner spread; counter rating | bench `dco` at tt, ss, ff (rows `dco_low`, `dco_high`, `dco_band_overlap`; 1.28-6.26 GHz at tt, 0.80-4.49 at ss, 1.97-8.26 at ff); bench `clocking` counts at 7.7 GHz at tt and ff | DCO built and met; the counter misses 7.7 GHz at ss (bench runs ss at 5.5 GHz, above ss's top band): open, `counter_ss_top_band` |
| R4 | 1000 ppm fine step gives too much quantisation jitter | bench `dco` prints `trk_step_ppm` at each corner (359, 171, 396 ppm at tt, ss, ff); jitter budget lists the quantisation term | DCO part built and met; jitter budget pending |
| R5 | launch decode given too little time | bench `tdc`: inputs at every stage boundary ±3 ps (`boundary_errors`: 0 at tt and ss); the budget `6 t_s - t_arb - 20 ps` against the decode | boundary cases built and met at tt and ss; the budget is missed (open, `tdc_arbiter_budget`); ff does not run (`tdc_ff_numerics`) |
| R6 | Vernier window has no room below zero; parity skew | bench `tdc` rows `tdc_inl_nominal` at every corner (0.79 LSB tt, 0.54 ss), `tdc_inl` in mismatch; boundary cases as R5; parity into the launch and ten (c, parity) offsets calibrated in the bench | nominal built; the window margin for 3 sigma is not met (open, `tdc_window_margin`); mismatch run pending |
| R7 | binary both-edge rotation count | Gray rotation counter with the parity rule; bench `tdc`: RRD within ±1 ps of each p5 edge (0 wrong codes at tt and ss) | built |
| R8 | `T_DCO/Δ` measured at one word | logic computes `(T_ref/Δ)/N` (`rtl/`); model rows `step_up`, `step_down`; logic bench case switching words | logic part built; model rows and logic bench pending |
| R9 | word change runs before the preset acts | model rows `step_up`, `step_down`; logic bench cases | pending (word change not built) |
| R10 | calibration runs once; drift | logic bench or model case with a ±10% slow drift while locked | pending (calibration not built) |
| R11 | CI time did not add up | CPU-minutes of each bench, printed by each bench as `cpu_min`, tabled by `tcl/cputime.tcl` at the end of `.ci/run` and recorded in `README.md` (CI run: 217 CPU-minutes for the benches that finished, 71 minutes on 8 cores) | built; the tdc and loop benches exceed their planned share (open row `cpu_budget`) |

## Second review of the plan (S1–S5)

Cases found by reading the plan and the specification. Each was checked against the plan; the
status says what this project does with it.

| id | case (in short) | held for the plan? | what the project does | status |
|---|---|---|---|---|
| S1 | A stale per-word table entry puts a word change on the tracking rail: 5% ring drift at 2 GHz needs ~200 tracking codes of a 32-unit bank, and rail loss-of-lock is suspended until `settled` | yes: the tracking step in ppm halves at 2 GHz, and the plan refreshes only the current word's entry | rule in `docs/design.md` ("Rules for parts not built yet"): apply the drift measured at the current word to every entry; step acquisition or band when tracking nears a rail during a word change; a model case with supply and temperature drift before the step | pending: `case_stale_table` |
| S2 | The power manager can read the old `settled` as the answer to its new request; two toggles inside the synchroniser cancel | yes: the plan has no acknowledge and does not say when `settled` falls | rule in `docs/design.md`: an `ack` toggle that matches `req` only after that word passed the 32-cycle lock test; the manager holds the word and sends no new request until it matches | pending: `case_settled_handshake` |
| S3 | The duty bench has no stated frequency: ±30 ps of edge adjustment passes at 4 GHz and misses at 2 GHz | yes | bench `dcc` runs at 2.0 and 4.0 GHz and reports the least and greatest duty over both; edge adjustment budgeted at ±50 ps plus margin | built (see bench `dcc`); mismatch run `dcc_mc` pending, with the same two frequencies in its description |
| S4 | RRD comes from the retimer's second flop, so at word 8 the TDC input reaches ~1000 ps plus the retimer delay, beyond the 550 ps range | yes: `docs/design.md` defines RRD as one DCO period after the first DCO edge | the TDC's range, linearity and finish time are to be budgeted for 1000 ps plus retimer delay and the sweep extended, keeping the 550 ps rows | still open: `case_tdc_long_input` |
| S5 | Re-zeroing the phase with a fraction on a word change can leave the loop locked at the retimer's wrap | yes for the plan's `R_R := R_V − eps + 1/2` | the logic re-zeroes by whole cycles only (start of the run); for the word change the rule is in `docs/design.md`, and a check of `eps` near 1/2 after each word change | start: built; word change: pending `case_rezero_wrap` |
