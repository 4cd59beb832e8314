# badger-tile

badger-tile is a per-tile all-digital PLL for a many-tile accelerator, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from −40 to 125 °C. It takes a 250 MHz reference and gives 2.0 to 4.0 GHz in
250 MHz steps (integer word N = 8..16); its phase detector is a phase-scaled Vernier
time-to-digital converter: a NAND-started phase-regulator ring cuts the REF-to-DCO interval into
whole ring rotations and stage steps, and an eight-stage Vernier resolves only the last stage step.
It is a pre-layout design: hand-written SPICE on the kit's predictive models, SystemVerilog logic,
Tcl benches and measurements.

## Ports

| port | direction | what |
|---|---|---|
| `ref_in` | in | 250 MHz reference |
| `clk_out` | out | 2.0 to 4.0 GHz, drives the 50 fF tile spine |
| `rst_n` | in | asynchronous reset, active low: outputs at the register defaults, DCO off |
| `bus_clk`, `bus_we`, `bus_addr[5:0]`, `bus_wdata[31:0]`, `bus_rdata[31:0]` | in/out | register bus: word N, start, presets, gains, thresholds, overrides, calibration results, status (`docs/logic.md`) |
| `lock` | out | phase error within 1/16 UI for 32 REF cycles |
| `lol` | out | after a lock: phase error beyond 1/4 UI for 8 cycles, or the tracking code at a rail for 64 cycles; clears at the next lock |
| `settled` | out | equals `lock` (the word-change handshake is not built yet) |
| `cal_fail` | out | band search ended at a band edge out of reach, or a normalisation out of range; the DCO is held at the nearest band |
| `vdd`, `vss` | supply | 0.7 V ±5% |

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

The table below is generated from the CI run's `build/signoff/adpll/report.json` by
`tcl/results.tcl`; every unmet row stands in `signoff/pending` with its reason. Block documents
give methods and point here. Jitter and the frequency steps need parts not built yet (the open
list names them).

<!-- results begin -->
<!-- results end -->

The lock transient of the settling run at tt (`docs/lock_tt.png`, drawn by `bench/plot_loop.tcl`
from the CI run's loop folder): the logic's phase error per REF cycle and dt_n − dt_final at the
pins.

![lock transient at tt](docs/lock_tt.png)

The CPU budget, measured bench by bench, and how it packs on 8 cores: `docs/budget.md`.

## Set up and run

On a fresh machine of this project's kind (Debian with the tools of the flow: ngspice 45,
OpenVAF, Icarus 13, Yosys, tclsh 8.6, the ASAP7 kit at `$PDK_ROOT/asap7`, and `signoff`):

    make setup all          # install packages, build the device model, the logic and the model
    make test               # tcltest (measurement, budget and run scripts) and the logic's Icarus tests
    make loop               # the 40-cycle run with every block on transistors, at tt (about an hour)
    make sta                # synthesis of the logic and static timing at the slow and fast corners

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
`bench/` bench scripts (Tcl, each writing plain ngspice decks) · `tcl/` measurement, budget and
run library · `flow/` synthesis and timing script · `signoff/` configuration, locked limits copy, open list · `tests/`
tcltest, `tests/rtl/` Icarus tests, `cases/`, `faults/` · `docs/` design notes, failure notes, review table,
plots · `mk/` Makefile fragments · `.ci/run`.
