# badger-tile

badger-tile is a per-tile all-digital PLL for a many-tile accelerator, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from −40 to 125 °C. It takes a 250 MHz reference and gives 2.0 to 4.0 GHz in
250 MHz steps (integer word N = 8..16); its phase detector is a phase-scaled Vernier
time-to-digital converter: a NAND-started phase-regulator ring cuts the REF-to-DCO interval into
whole ring rotations and stage steps, and an eight-stage Vernier resolves only the last stage step.
It is a pre-layout design: hand-written SPICE on the kit's predictive models, SystemVerilog logic,
Tcl benches and measurements.

## Block diagram

```
            +------------------------ logic (SystemVerilog, REF clock) ------------------------+
 fcw ------>| TDC decode · phase accumulators · type-II PI filter · gear · bank encoders        |--> lock, lol
            +---^ tdc code (held) ------^ count (held) ---------| band, acq, trk, en, fine_en |--+
                |                       |                                     v (kit inverters)
 ref_in --[inbuf]--+--> START --> [phase-regulator ring, 5 st.] --taps--> [5 coarse arbiters]
                   |                   |--> [Gray rotation counter, both edges] --> m<3:0>
                   |                   '--> [tap c+2 select, parity + 7-stage replica] --> [Vernier 8 st. + 8 SA arbiters]
                   '--> [retimer: REF sampled by DCO] --> rrd (strobes arbiters, counter capture)
                                                    ^
 bias --> vbp,vbn       [DCO: 5-stage ring; band, acquisition and tracking banks]
                                 |--> [TSPC integer counter] --> q<4:0>
                                 '--> [edge-adjust inv] -> [buffers] --> clk_out (50 fF spine)
                                          ^                    |
                                          '-- [integrating amp] <-- [RC duty detector]
```

Blocks, ports, signal senses and the TDC's code definition: `docs/design.md`. Per block:
`docs/dco.md`, `docs/tdc.md`, `docs/clocking.md`, `docs/logic.md`, `docs/loopgain.md`. Design
failures met, with cause and fix: `docs/failures.md`. Review findings and the test or run that
shows each: `docs/review.md`.

## Results

Figures from the CI run of this commit's design (`signoff run signoff/adpll.toml`, schematic,
pre-layout, every local net carrying 0.15 fF), per corner tt / ss / ff, with the CPU-minutes each
bench took (its ngspice runs' user + system time, printed by the bench as `cpu_min`). A dash is a
corner at which the bench gave no figure; every unmet row stands in `signoff/pending` with its
reason. Jitter, bandwidth, peaking and the frequency steps come from the loop model and the jitter
budget, which are not built yet.

| row | limit | tt | ss | ff | run (bench, schematic or model) | CPU-min tt / ss / ff |
|---|---|---|---|---|---|---|
| `dco_low`: lowest frequency | ≤ 2.0 GHz | 1.281 | 0.795 | 1.965 | `dco`, schematic | 8.5 / 8.3 / 10.8 |
| `dco_high`: highest frequency | ≥ 4.0 GHz | 6.257 | 4.486 | 8.265 | `dco`, schematic | (same run) |
| `dco_band_overlap`: least band overlap | ≥ 5% | 9.23 | 10.96 | 7.72 | `dco`, schematic (8 adjacent pairs of 63, `docs/dco.md`) | (same run) |
| tracking step at 4 GHz (plan ≤ 500 ppm) | — | 359 | 171 | 396 | `dco`, schematic | (same run) |
| `tdc_fine_step` | 3 to 9 ps | 5.70 | 8.17 | — | `tdc`, schematic, 150 conversions | 25.0 / 29.5 / stopped |
| `tdc_range` | ≥ 550 ps | 550 | 406 | — | `tdc`, schematic | (same run) |
| `tdc_inl_nominal` | ≤ 2 LSB | 0.77 | 2.65 | — | `tdc`, schematic | (same run) |
| `duty_low_nominal` / `duty_high_nominal` (2.0 and 4.0 GHz, input 40/50/60%) | 48 to 52% | 50.05 / 50.18 | 50.24 / 50.56 | 49.95 / 50.04 | `dcc`, schematic | 3.4 / 3.5 / 3.4 |
| `lock_typical`, `lock_settle`, `lock_frequency`, `power` (4 GHz) | locked; ≤ 32 cycles; ≤ 500 ppm; ≤ 32 mW | locked: settled by cycle 11, +17.1 ppm over the last 8 cycles, 1.36 mW; phase error at the start −0.295 UI | not locked: +6657 ppm with the tracking code on its slow rail (the acquisition preset is too fast in the loop) | stopped at 5 ns ("timestep too small") | `loop`, schematic, 40 REF cycles | 63.9 / 61.1 / stopped |
| loop model, 4 GHz, 0.25 UI start | — | locked, phase error within 1/16 UI from cycle 6, +48.9 ppm | | | `bench/model_loop.tcl`, model (interim parameters) | 0.4 |
| z-domain loop, plan's alpha and rho, gain 0.8 / 1.0 / 1.2 | 4.2 to 7.8 MHz, ≤ 2 dB | 4.64 / 5.77 / 7.00 MHz; 1.65 / 1.41 / 1.24 dB | | | `bench/budget.tcl`, z-domain calculation | < 0.1 |

Other block figures (the plan's targets, not locked rows), schematic: retimer clock-to-`rrd` 37.6 /
53.3 / 27.8 ps and no count error of the counter at 7.7 and 4 GHz at tt and ff (5.5 GHz at ss;
bench `clocking`, run by hand: `signoff sim signoff/adpll.toml clocking --corner tt`); DCO and
bias power at 4 GHz 1.17 mW (tt); duty corrector 0.13 mW (tt); TDC 0.043 mW (tt).

The lock transient at tt (`docs/lock_tt.png`, drawn by `bench/plot_loop.tcl` from the CI run's
loop folder): the logic's phase error per REF cycle and dt_n − dt_final at the pins.

![lock transient at tt](docs/lock_tt.png)

The CI run (`.ci/run` on a clean clone, 8 cores): 71 minutes in all, `signoff run` 70.7 of them;
the benches' CPU-minutes (from `tcl/cputime.tcl`): dco 8.5 / 8.3 / 10.8, tdc 25.0 / 29.5 / stopped,
dcc 3.4 / 3.5 / 3.4, loop 63.9 / 61.1 / stopped (tt / ss / ff): 217 CPU-minutes for the benches
that finished, against the plan's budget of 300 for every bench; the loop alone is about three
times its planned 20 a corner (open row `cpu_budget`). That run's verdict was SIGNOFF FAIL only
because the TDC rows at ss and ff were not yet on the open list; they are now, with their figures.

## Set up and run

On a fresh machine of this project's kind (Debian with the tools of the flow: ngspice 45,
OpenVAF, Icarus 13, Yosys, tclsh 8.6, the ASAP7 kit at `$PDK_ROOT/asap7`, and `signoff`):

    make setup all loop     # install packages, build the device model, the logic and the model; run the tt lock run
    make test               # tcltest (measurement, budget and run scripts) and the logic's Icarus tests

`make signoff` runs `signoff run` on every configuration in `signoff/`; `.ci/run` does all of it
from a clean clone with an empty HOME.

## The sign-off command

The project needs `signoff`, the machine's tested sign-off command. It runs the project's benches
at the typical, slow and fast corners and holds each figure to the specification's locked rows
(`signoff/adpll.limits.toml`, an equal copy of the locked file). Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the open
list, `signoff/pending`, which CI prints; SIGNOFF FAIL means that something not on the list failed.

## Layout of the repository
`spice/` one block a file · `rtl/` logic · `model/` Verilog-A DCO and the loop model's behaviour ·
`bench/` bench scripts (Tcl, each writing plain ngspice decks) and presets · `tcl/` measurement,
budget and run library · `signoff/` configuration, locked limits copy, open list · `tests/`
tcltest, `tests/rtl/` Icarus tests, `cases/` · `docs/` design notes, failure notes, review table,
plots · `mk/` Makefile fragments · `.ci/run`.
