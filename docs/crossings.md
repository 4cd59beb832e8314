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
