# badger-tile

badger-tile is a per-tile all-digital PLL for a many-tile accelerator, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from −40 to 125 °C. It takes a 250 MHz reference and gives 2.0 to 4.0 GHz in
250 MHz steps (integer word N = 8..16); its phase detector is a phase-scaled Vernier
time-to-digital converter: a NAND-started phase-regulator ring cuts the REF-to-DCO interval into
whole ring rotations and stage steps, and an eight-stage Vernier resolves only the last stage step.
It is a pre-layout design: hand-written SPICE on the kit's predictive models, SystemVerilog logic,
Tcl benches and measurements.

The datasheet, `docs/datasheet.md`, gives the block diagram, ports, registers, operating
conditions, the start-up and the frequency change, and the results table generated from the CI
run, with the power by block. Per block: `docs/dco.md`, `docs/tdc.md`, `docs/clocking.md`,
`docs/logic.md`, `docs/loopgain.md`, `docs/flow.md`; the jitter budget: `docs/jitter.md`; how
every margin moves when wire loads double: `docs/wireload.md`; each block at the crossings of the
corners' ranges: `docs/crossings.md`. Design failures met, with cause
and fix: `docs/failures.md`. Review findings and the test or run that shows each:
`docs/review.md`. What is not met or not built yet: `signoff/pending`.

## Runs outside CI

The 40-cycle run with every block on transistors (`make loop`, bench `loop_full` at tt,
schematic, commit 4d735a7, outside CI): from the preset codes with the ring 0.47 UI off its lock
point at the re-zero, locked (settled in 10 REF cycles, held through the last 8, tracking code off
its rails), frequency error 96.7 ppm over the last 8 cycles, supply power 1.347 mW; 88.5
CPU-minutes.

The release run (`signoff run --release signoff/adpll.toml`, on a clean clone of commit 383a6c1
after `make all`, 2026-12-22): SIGNOFF PASS in 3073 s, every locked row met, the four faults
caught. The datasheet's results table is generated from the later CI run of commit 170783a
(SIGNOFF PASS, the loop at word 8 in it; `docs/budget.md`). signoff judges the locked rows and
the rows of `signoff/adpll.toml`; the project's own open items in `signoff/pending` (keys with no
colon: figures of the plan not met and parts not built yet) are outside its verdict and stand
open there.

The CPU budget, measured bench by bench, and how it packs on 8 cores: `docs/budget.md`.

## Set up and run

On a fresh machine of this project's kind (Debian with the tools of the flow: ngspice 45,
OpenVAF, Icarus 13, Yosys, tclsh 8.6, the ASAP7 kit at `$PDK_ROOT/asap7`, and `signoff`):

    make setup all          # install packages, build the device model, the logic and the model
    make test               # tcltest (measurement, budget and run scripts) and the logic's Icarus tests
    make loop               # the 40-cycle run with every block on transistors, at tt (about an hour)
    make sta                # synthesis of the logic and static timing at the slow and fast corners
    make flow               # the logic through the stock OpenROAD flow to a routed layout (bench flow)
    make flow-image         # its picture, docs/logic_layout.png, after make flow
    make -j8 wireload       # every bench again with the wire loads doubled, after a whole run (docs/wireload.md)
    make -j2 crossings      # each block's shortest bench at the corners' crossings (docs/crossings.md)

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
run library · `flow/` synthesis, timing and layout settings and scripts · `signoff/` configuration, locked limits copy, open list · `tests/`
tcltest, `tests/rtl/` Icarus tests, `cases/`, `faults/` · `docs/` design notes, failure notes, review table,
plots · `mk/` Makefile fragments · `.ci/run`.
