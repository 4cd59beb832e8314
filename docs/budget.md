# CPU budget of the CI run

CI builds everything (`make all`, about 1 CPU-minute: the BSIM-CMG model, the logic, the loop
model), runs `make test` (about 1 CPU-minute) and then `signoff run -j 32 signoff/adpll.toml` on
8 cores. signoff runs each bench once at each of its corners as one job, then the faults, each a
bench rerun on a patched copy, after every bench has finished. With `-j 32` every job starts at
once; every bench but `loop`, the longest chain, runs niced (their commands in
`signoff/adpll.toml`), so that the loop's runs keep the cores and the rest fill what they leave;
the niced benches' time-outs allow for the wait. An earlier whole run at `-j 8` with no nice took
66 minutes; one at `-j 16` with the short benches niced 55. Four benches run workers of their own,
each one thread and counted here: the two mismatch benches (`tdc_mc`, `dcc_mc`: ten seeds in at
most 4 workers), `tdc` (one conversion a deck, four workers) and `loop`, whose two runs (the
settling run and the ten transistor cycles) go side by side after the block measurements. The
plan bounds the whole run at 300 CPU-minutes and 60 minutes of wall time on 8 cores; CI aims at
30 minutes. Each bench prints its CPU-minutes as `cpu_min` (its ngspice runs' user and system
time); the release run's figures stand in the datasheet's generated results table.

The CI run of commit 170783a (`.ci/run` on a clean clone, idle machine) took 2899 s (48.3
minutes; signoff 2872 s), SIGNOFF PASS, 342.5 CPU-minutes in the benches: the flow's 131.5 (its
repair now holds hold to 40 ps and the table carries each word's gain: 110 before), the model's
7.9 / 8.0 / 9.4 (the ring's steps at the 2 GHz codes and the loop at word 8 added: about 6
before). The CI run of b85d24b before it failed in 2737 s (the loop bench and the flow's hold;
docs/failures.md).

The release run of commit 383a6c1 (`signoff run -j 32 --release` on a clean clone after
`make all`; the machine shared with one synthesis at a time) took 51.2 minutes (3073 s): the
benches 47.8 minutes, the faults 3.5. 322.1 CPU-minutes in the benches, 109.9 of them the flow's,
whose router now ran on eight threads: the flow's bench took 44.5 minutes of wall time, its
detailed router 19.8 of them, and the flow set the run's length. The CI run of commit 06aee1f (`.ci/run` on
a clean clone, one synthesis sharing the machine) took 2943 s (49.1 minutes; signoff 2913 s),
SIGNOFF PASS, 323.4 CPU-minutes in the benches, the flow's 110.7. The CI that landed commit
60498af (the same benches and settings) passed in 2754 s by the record of that landing; its
output was not read here.

The CI run of commit d68ecae (`.ci/run` on a clean clone, idle machine) took 59.4 minutes
(3562 s) with the stock flow in it: every transistor and model bench had ended 42 minutes in, and
the flow's bench (four router threads, niced) ran to 56 minutes: its synthesis, one thread, waited
25 minutes behind the niced benches and its detailed router took 22; the faults followed (3 min).
319.4 CPU-minutes in the benches, 106.5 of them the flow's; the transistor and model benches took
213 where the run of 8d12e9b took 389. Between the two the decks changed (the counter's capture
enable, the edge adjuster's starving pair, the DCO bench's windows placed from the measured
period) and the runs shared the machine with different loads; which of these moved the
CPU-minutes was not measured. The flow's bench now runs unniced on every core the others leave.

The CI run of commit 8d12e9b (`.ci/run` on a clean clone, idle machine) took 59.1 minutes
(3547 s): 52.6 for the benches, 5.5 for the three faults, the rest build and tests; 389.4
CPU-minutes in the benches (every bench ran to its end; the ff loop bench alone 77.1). The run of
75a7949 took 65 minutes with the ff loop bench stopped early (381.8 CPU-minutes), and that of
42636ef, before the mismatch, jitter and fault benches, 55 minutes and 368.1 CPU-minutes.

What sets the wall time now: the loop chains (block measurements, 6 CPU-minutes a corner since the
TDC characterisation is placed from a probe of the ring, then the 40-cycle settling run, 20 to 37,
beside the ten cycles, 31 to 34), during which the niced benches get a tenth of a core each and
finish after them (tdc_mc, the last, about five minutes later), and after every bench the faults'
reruns, now side by side on four workers each (jitter at ss, dcc). Levers measured and not taken
(`docs/failures.md`, "The step ceiling is the accuracy control"): a larger ceiling for the
ten-cycle run (stopped at ff) and for the settling run (its frequency error twelve times larger
at ff). Levers taken: the TDC characterisation's one deck, the jitter and dcc benches' workers.
Left: the mismatch benches' conversions; the block measurements are made by `model` and by
`loop` at each corner and by `dco` (benches share no results).

## Measured costs

Figures are CPU-minutes of single runs on this machine, most of them taken while up to eight
designers' runs shared its 8 cores (load 6 to 9), which inflates CPU time somewhat.

| bench | corner | CPU-min | run that measured it | plan |
|---|---|---|---|---|
| `dco` | tt | 10.37 | `signoff sim ... dco` after junction areas: band ladder 2.65, count from the real DCO 1.53, two characterisation runs 4.05 and 2.14 | 8 a corner |
| `dco` | tt / ss / ff | 8.5 / 8.3 / 10.8 | CI run of the first loop (before junction areas), 11 points a corner | 8 a corner |
| `tdc` | tt / ss / ff | 25.0 / 29.5 / stopped | CI run of the first loop, 150 conversions | 8 a corner |
| `dcc` | tt / ss / ff | 4.98 / 5.18 / 5.17 | `signoff sim ... dcc` after junction areas, settled duty from three windows, 2.0 and 4.0 GHz at 40/50/60% | 3 a corner |
| `dcc` | tt | 5.16 | the same bench, a second tt run (`build/sim_infra`) | 3 |
| `loop`: block measurements | tt | 3.9 to 5.7 (DCO) + 3.55 (TDC, ss) | DCO characterisation (two transients) and TDC characterisation inside the bench | 2 + 2 |
| `loop`: settling run | tt | about 45 | 24 of 40 cycles run (16 CPU-s a simulated ns), scratch run with stand-in TDC figures | in 30 |
| `loop`: ten transistor cycles | tt | 23.5 | pre-run 5.3 ns (1.9) and main run 52.9 ns (21.6), scratch run | in 30 |
| `loop` (first form, 40 cycles all transistors) | tt / ss / ff | 63.9 / 61.1 / stopped | CI run of the first loop | now `make loop` |
| `loop` | tt | 67.41 | `signoff sim ... loop --corner tt`: block measurements 8.09, settling run 30.14 (170 ns at 4.81 ps), ten cycles 29.17 (pre-run 13.1 ns and main run 59.4 ns at 3 ps), 35.4 minutes of wall time | 30 a corner |
| `loop` | ss | 66.07 | the same at ss: 9.47 + 24.21 (settling run at 7.05 ps, a fifth of the TDC's stage delay) + 32.38, machine shared | 30 a corner |
| `loop` | ff / ss / tt | 33.56 / 25.76 / 32.07 | `signoff sim ... loop`, one corner at a time on a machine shared with other runs (load 2 to 5), after the capture enable's input swap (design failures, "The ff ten-cycle run stopped when rrd hit the capture enable's stack node"): block measurements 2.90 / 3.08 / 3.34, settling run 15.42 / 8.32 / 12.69, ten cycles 15.24 / 13.31 / 16.03, codes at word 8 1.05 (ss); on dd0d212, before it, 20.39 (ff, stopped at 11.60 ns) / 24.36 / 32.81 | 30 a corner |
| `loop_full` (`make loop`) | tt | 88.52 | 40 cycles on transistors, block measurements 7.65 | none (outside CI) |
| `model` | ss | 8.25 | DCO characterisation 3.77, TDC characterisation 3.55, model run 0.93 (cold start and four 0.3 UI steps, 2600 REF cycles) | 8 a corner |
| `logic` | none | 0.44 | 15 cases in Icarus around the model's behaviour | < 1 |
| `logic_reset` | none | 0.06 | reset test in Icarus | < 1 |
| fault `logic_gain_window` | none | 0.44 | reruns `logic` on the patched copy | faults 40 |
| `flow` (synthesis and timing only) | slow and fast | 6.3 | `make sta`: Yosys 6.2 (16,632 cells), OpenSTA 0.1 | flow 15 |
| `flow` (the stock flow to a routed layout, on a stand-in of 8,661 cells) | slow and fast | 18.46 | `make flow FLOW_RTL=...` outside the repository, 2 threads, 10.3 minutes of wall time: synthesis 0.2, floorplan to the repaired tree 1.4, global routing 0.7, detailed routing 15.5, report 0.4 | 15 |
| `clocking` | tt / ss / ff | 2.74 / 2.67 / 3.16 | `signoff sim ... clocking`, final bench; now gated by the project's stretch rows, so signoff runs it | none |
| `tdc` (one conversion a deck, four workers) | tt / ss / ff | 7.60 / 8.15 / 10.04 | `signoff sim ... tdc` on the equal launch merge, load average 7 to 12 | 8 a corner |
| `tdc_mc` | tt | 50.05 | `signoff sim ... tdc_mc`, ten seeds, four workers, 20 minutes of wall time | 80 |
| `dcc` (edge adjuster with its feedback stacks) | tt / ss / ff | 4.62 / 8.96 / 4.23 | `signoff sim ... dcc` | 3 a corner |
| `dcc_mc` | tt | 24.87 | `signoff sim ... dcc_mc`, ten seeds, one stepped run a frequency | 20 |
| `jitter` | ss | 9.19 | `signoff sim ... jitter`: DCO characterisation 4.2, kick transient 3.1, noise runs 2.4 | 10 |
| fault `dcc_divider_value` | tt | 4.61 | bench `dcc` on the patched copy | faults 40 |
| fault `dco_trk_fins` | ss | 9.27 | bench `jitter` on the patched copy | faults 40 |

| `flow` (the same logic) | slow and fast | 109.85 | release run of 383a6c1, eight threads, unniced, 44.5 minutes of wall time, detailed routing 19.8 of them |
| `flow` (the stock flow on the logic of `rtl/`, 29,989 cells after its synthesis) | slow and fast | 106.49 | CI run of d68ecae, four threads, niced, 55.8 minutes of wall time: synthesis 4.1 CPU-min (24.6 minutes of wall time behind the niced benches), placement and tree 5.4, global routing 8.5, detailed routing 79.8 | 15 |

## Budget

The plan's own figures add to 337 CPU-minutes, over its bound of 300 before any bench was run.
The budget below takes each bench's measured cost, or the cost of the remedy already specified
for it where that is the reason it runs over.

| bench | jobs | plan | today's costs | budget | how |
|---|---|---|---|---|---|
| `dco` | 3 | 24 | 31.1 (tt's for each) | 31 | as measured |
| `tdc` | 3 | 24 | 84.0 (ff taken as ss) | 24 | fine transitions from saved stage-node times, one conversion a coarse step (review V1) |
| `tdc_mc` | 1, 4 workers | 80 | 250 (10 seeds at today's `tdc`) | 80 | the same remedy, 8 a seed |
| `dcc` | 3 | 9 | 15.4 | 15 | as measured |
| `dcc_mc` | 1, 4 workers | 20 | 50 (10 seeds at today's `dcc`) | 20 | 4.0 GHz at 40 and 60% input only, 1 a run |
| `model` | 3 | 24 | 24.8 | 24 | as measured |
| `jitter` | 1 (ss) | 10 | not built | 10 | the plan's |
| `loop` | 3, 2 workers | 90 | 228 (76 a corner) | 148.5 | 7.5 block measurements + 27 settling run + 15 ten cycles a corner: see below |
| `logic`, `logic_reset` | 2 | 1 | 0.5 | 0.6 | as measured |
| `clocking` | 3 | none | 8.6 | 8.6 | as measured |
| `flow` | 1 | 15 | 109.9 (the logic of `rtl/`, release run of 383a6c1) | 15 | the plan's; over it by the detailed router on a logic three times the plan's cells (open, `logic_cells`, `cpu_budget`) |
| faults | 3 (no layout is drawn) | 40 | 0.44 (one built) | 39.5 | `logic` 0.5, `dcc` at three corners 15, `model` at three corners 24 |
| **total** | | **337** | **718** (the plan's figures for `jitter` and the stock flow) | **417** | |

The loop is the gap: a corner costs 8 to 12 CPU-minutes of block measurements, 24 to 39 for the
settling run and 29 to 32 for the ten transistor cycles. The two cuts this budget once counted do
not hold: a settling run shorter than 40 cycles moves the window of `lock_settle`'s "last 8 of 40
cycles", and the ten cycles cannot start from the pre-run's state (ngspice keeps no state of the
logic's Icarus image). What was measured instead (`docs/failures.md`, "The step ceiling is the
accuracy control"): the step count is set by the ceiling, since the charge tolerance never acts on
these femtofarad nodes; larger ceilings stop on "timestep too small" or move the ring's period by
thousands of ppm (gear order 2); Newton tolerances (abstol, vntol) change the iterations by under
3%; 80% of the time is the BSIM-CMG evaluation of about 900 devices, 769 of them the TDC's. The
settling run's ceiling is a fifth of the TDC's stage delay at every corner, which cut ss by 29%.
The block measurements are made twice a corner, by `model` and by `loop` (benches share no
results): 22 CPU-minutes in all. The settling run keeps the TDC, retimer and output path on
transistors, which is most of its cost (the TDC is about 60% of each step, review L17). At 417
CPU-minutes the budget is over the bound of 300 by the loop's settling runs; the open row
`cpu_budget` stands with these figures.

## Packing on 8 cores

Longest job first onto the least loaded core. signoff counts a bench as one job and knows
nothing of its workers, so with `-j 8` the workers run beside eight jobs and share their cores;
the schedule below gives each worker a core of its own, which a smaller `-j` would secure. The
`loop` bench is two jobs a corner: its block measurements and settling run in one chain (34.5
minutes), the ten cycles beside it (15); each mismatch bench is four workers. Minutes of wall
time, after about 2 minutes of build and tests.

| core | jobs (budget) | minutes |
|---|---|---|
| 1 | `loop` tt chain, `model` ss, `dcc` tt, `dcc_mc` worker | 52.5 |
| 2 | `loop` ss chain, `model` ff, `dcc` ss, fault on `dcc` tt | 52.5 |
| 3 | `loop` ff chain, `tdc` tt, `dcc` ff, fault on `dcc` ss | 52.5 |
| 4 | `tdc_mc` worker, `loop` ff ten cycles, `tdc` ss, `dcc_mc` worker, fault on `dcc` ff | 53.0 |
| 5 | `tdc_mc` worker, `flow`, `tdc` ff, `dcc_mc` worker, `clocking` ff, `logic_reset` | 51.3 |
| 6 | `tdc_mc` worker, `dco` tt, `jitter`, fault on `model` ss, `clocking` tt, fault on `logic` | 51.6 |
| 7 | `tdc_mc` worker, `dco` ss, `model` tt, fault on `model` tt, `dcc_mc` worker | 51.4 |
| 8 | `loop` tt and ss ten cycles, `dco` ff, fault on `model` ff, `clocking` ss, `logic` | 51.6 |

The budget packs into 53 minutes (about 55 with build and tests; 417 / 8 = 52 is the floor):
within the 60-minute bound, not the 30-minute aim. Today's costs (718 CPU-minutes) pack into 91
minutes at best: the `tdc_mc` workers at today's `tdc` cost (62.5 minutes each) and the loop's
52.5-minute chain of block measurements and a 40-cycle settling run each reach the bound alone.
