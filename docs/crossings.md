# Corner crossings

The three corners of the locked limits file tie process, supply, temperature and passive spread
together in one direction each: ss is slow devices at 0.665 V and 125 °C with resistors 20% and
capacitors 10% high, ff fast devices at 0.735 V and −40 °C with both low, tt the middle. The
specification's ranges allow the other pairings too, and a block that holds at all three corners
can fail at one of them: a device biased near its threshold (a starving transistor, an nmos pass
switch) loses most of its current on the slow process at −40 °C, where the threshold is highest;
the fast process at 125 °C and the low supply runs near typical speed with the most leakage, so a
wait or a window sized for the fast corner comes out short; and RC time constants spread by the
passives alone, against transistors that spread the other way. Each block's shortest bench runs
once at each of four crossings, outside CI:

| crossing | corner | changed from the corner | what it tests |
|---|---|---|---|
| `ss-cold` | ss | −40 °C, 0.665 V | slow and cold: thresholds at their highest |
| `ff-hot` | ff | 125 °C, 0.665 V | fast and hot at the low supply: fast-corner waits at near-typical speed |
| `ss-fastrc` | ss | `rscale` 0.8, `cscale` 0.9 | slow transistors against fast passives |
| `ff-slowrc` | ff | `rscale` 1.2, `cscale` 1.1 | fast transistors against slow passives |

`tcl/crossings.tcl` derives them from the corners of `signoff/adpll.limits.toml`: the coldest and
hottest temperature and the lowest supply among the corners, and the other extreme corner's
`rscale` and `cscale`. The blocks and their benches are those of `signoff/adpll.toml`:

| block | bench | rows that read it |
|---|---|---|
| DCO with bias | `dco` | `dco_low`, `dco_high`, `dco_band_overlap`; stretch `dco_count_errors` |
| TDC | `tdc` | `tdc_fine_step`, `tdc_range`, `tdc_inl_nominal`; stretch `tdc_wrong_codes`, `tdc_range_long`, `tdc_inl_long`, `tdc_finish_margin` |
| output buffer and duty corrector | `dcc` | `duty_low_nominal`, `duty_high_nominal` |
| retimer and integer counter | `clocking` | stretch `clocking_count_errors`, `clocking_retimer_errors`, `clocking_retimer_cq`, `clocking_retimer_half_period` |

The stretch rows are the benches' own; goals in `signoff/adpll.toml` gate them in CI.

## How a crossing is run

`signoff sim signoff/adpll.toml BENCH --corner C --at temp=T --at vdd=V` (or `--at rscale=R --at
cscale=K`) changes those conditions of the corner and nothing else. signoff writes them into the
run's corner header, which every deck includes (`.temp`, `.param vdd`, `.param rscale`, ...), and
into the bench's environment (`SIGNOFF_TEMP`, `SIGNOFF_VDD`, `SIGNOFF_RSCALE`, `SIGNOFF_CSCALE`,
which `spice::corner` returns); `SIGNOFF_CORNER` and `SIGNOFF_PROCESS` stay the corner's. It names
each value's point `ss temp=-40.0 vdd=0.665` in `spec/values.csv`, and the script refuses a value
taken at any other corner or conditions.

A bench that keys a wait, a window or a test frequency on the process (not on temperature or
supply) meets a speed at a crossing that its corner does not show. These are the keys the four
benches hold: the DCO bench's window estimate (`dcochar::t_est`, a factor a process), the TDC
bench's waits and retimer delay (`tdcchar::setup`, `tcq`), the duty bench's run length at ss, and
the clocking bench's top band (`f_top`: 4.49 GHz at ss, 8.27 GHz at ff, from the DCO bench at
those corners).

    make -j2 crossings      # the 16 runs, then build/crossings/report.md
    make crossings-doc      # the tables below, from that report

`make crossings` takes the runs from `tclsh tcl/crossings.tcl plan` and makes each with
`signoff sim ... -j 1 --out build/crossings/BENCH_CROSSING`, niced, its printout and exit code in
`build/crossings/BENCH_CROSSING.log`. Every run keeps one ngspice at a time: the `tdc` and `dcc`
benches, which run four decks side by side in CI, read `BENCH_JOBS=1` (only the concurrency
changes; the decks and the TDC's batches of placement stay the same), so `-j2` is two simulations
at once. The script reads every log and values file, refuses a missing or cut log, and writes the
tables; a run that stopped has no figure and names its cause.

No crossing is kept as a CI row or goal: CI's whole run is already at its wall-time bound and
over its planned CPU-minutes (`docs/budget.md`), and the crossings would add the CPU-minutes in
the caption below.

## Results

<!-- results begin -->
<!-- results end -->

## Misses and stops, and their causes

The first `make crossings` (commit 590fa9c, before any mend) stopped twice and read one block
wrongly; the tables above are the runs made after the mends, at the commit their caption names.
Each failure has a note in `docs/failures.md` with what was seen:

| run | first run | cause | now |
|---|---|---|---|
| `dco_ff-hot` | stopped in run `bands`: a window with 2 of its 3 cycles | the DCO bench's window estimate is the process's (ff: 0.70 to 0.78 of tt's period); the fast process at 125 °C and 0.665 V runs at about tt's speed. A bench fault | mended: such a run is made again with the estimate scaled from the measured periods (`dcochar::window_scale`) |
| `dco_ss-cold` | rows met, but a 13.8-step memory, a tracking step a third of the true one and the 4 GHz preset at the tracking rail | the step ceiling comes from the same estimate, 26% long there: 42 steps a 4 GHz cycle under trap (a study deck at a 2 ps ceiling read none of it). A bench fault | mended: a run with fewer than 50 steps a cycle at its fastest point is made again with the step from that point's measured period (`dcochar::step_ratio`) |
| `dcc_ss-cold` | stopped: the 4 GHz runs never settled, edges swallowed | the edge adjuster's 2-fin starving pair sat near threshold at the 50% point at −40 °C on the slow process; a starved edge took most of the half period and the corrector limit-cycled | mended: the starving pair at 4 fins (`spice/edge_adjust.sp`) |
| `tdc_ss-cold`, `tdc_ff-hot` | stretch row `tdc_wrong_codes` missed (fine bits against their stages' leads) | the Vernier arbiters do not share one balance at these crossings (stage 1 at ss −40 °C, stage 6 at ff 125 °C lie about 1 ps from the others); each code within 0.7 LSB of the line. Not isolated | open: `tdc_crossing_fine_flips` in `signoff/pending` |

The DCO bench's two second runs act only where a run's windows or steps miss the bench's own
rule, so its figures at tt, ss and ff do not move: after the mends, `signoff sim
signoff/adpll.toml dco --corner C` (C = tt, ss, ff; commit 9a2b977, schematic) made no second
run and met every row. The edge adjuster's change moves the duty corrector at every corner:
`signoff sim ... dcc --corner C` at tt, ss and ff (commit 10e6195, schematic) and `dcc_mc
--corner tt` (the mismatch rows `duty_low`, `duty_high`; commit 9a2b977, schematic) met every
row. Not rerun on the wider starving pair: benches `loop` and `loop_full`, which carry the output
path (the power row at tt), and the fault `dcc_divider_value`.

What the crossings show besides the rows (the runs in the tables above, bench printouts):
- `dco_ss-cold`: an acquisition step of 0.77 tracking ranges (`acq_lsb_of_trk_range`), over the
  acquisition bank's aim of 0.7 and under 1, so every frequency stays reachable with the
  tracking code; the DCO is faster there than at ss (`dco_high` in the table).
- `dco_ff-hot`: its band overlap is the thinnest margin of the DCO rows in the table.
- `clocking_ss-cold` runs the counter at 1.15 times ss's top band, 5.2 GHz, below the DCO's top
  band at that crossing: the bench keys its top band on the process. The DCO bench's own count
  run from the real ring at its top band at the same crossing (`dco_count_errors`) covers the
  counter there. At `ff-hot` the clocking bench's 9.5 GHz lies far above that crossing's top band.
- `tdc_ff-hot`: its finish margin is the least of the four in the table (conversions first left
  unresolved at the bench's early sample resolve late), and the counter's falling edges' balance
  stays unbracketed (`counter_place_ps` 99), as at ss (`tdc_counter_place` on the open list).
- `tdc_ff-slowrc`: its fine step is the nearest to the 3 ps limit of any run in the table.

Not run at the crossings: the mismatch benches (`tdc_mc`, `dcc_mc`), the jitter budget, the model
and the loop; the crossings take each block's shortest bench only.
