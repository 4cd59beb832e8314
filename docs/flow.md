# Logic layout

The loop logic (`rtl/`, top `adpll_ctrl`) goes through the kit's stock OpenROAD flow (ORFS,
platform asap7, LVT cells) to a routed layout by one script, `bench/flow.tcl`: the signoff
command bench `flow` (no corners; its rows at one corner), and `make flow` while designing. The
script drives the flow's own stages with the project's settings (`flow/synth.mk`,
`flow/config.mk`), then times the routed layout afresh (`flow/report.tcl`): wires extracted from
the routed shapes, the committed SDC (`flow/constraints.sdc`) read after the tree, the slow and
the fast corner in one session, with the typical corner added for power. Its figures (router
violations, the derate read back from the timer, worst setup and hold slack at both corners, the
logic's power at the typical corner and at both timed corners, CPU and wall time) stand in the
datasheet's results and power tables. `make flow-image` draws the routed layout into
`docs/logic_layout.png` (OpenROAD's own view, 800 px, eight colours).

The sources are `rtl/*.sv` unless named: `make flow FLOW_RTL="a.sv b.sv"` (or
`tclsh bench/flow.tcl WORK a.sv b.sv`) puts other sources with the same top and ports through
the same script, settings and report. On the logic of `rtl/` (about 30,000 cells after the flow's
synthesis) the detailed router sets the bench's time: in the CI run that met the flow's rows it
took 22 of the bench's 56 minutes and 80 of its 106 CPU-minutes at four threads (`docs/budget.md`);
the bench now takes every core the others leave.

## Stages

| stage | the flow's steps | what it leaves |
|---|---|---|
| derate check | Yosys reads the RTL and keeps the top's ports alone; OpenSTA reads the SDC on them and writes back the derates it holds | the derate, in seconds; below the specification's 5% the bench prints it and stops |
| synthesis | Yosys (read_slang, radix-4 Booth products, the flow's Kogge-Stone carry unit), ABC onto the slow corner's cells | canonical RTLIL, netlist |
| layout | netlist database, floorplan with the pin plan, placement, clock tree, repair after the tree, global routing with repair, detailed routing, fill | routed database and its SDC |
| report | `flow/report.tcl` in the flow's environment: extraction, the SDC, worst slack and power at each corner (slow, fast, and typical for power) | the report the bench reads |

Every run starts from an empty work folder (signoff's run folder, or `build/layout` from make):
benches share no results. The intermediate databases are deleted as each stage ends (50 MB each
on the 96k-cell logic). The detailed router sets the bench's cost: its first two passes reroute
every net, and no setting tried made them cheaper (`docs/failures.md`, "The stock flow does not
fit beside the benches"); its cost is in `docs/budget.md`.

## Settings

| setting | value | why |
|---|---|---|
| cells | `ASAP7_USE_VT = LVT` | the IP's cells |
| synthesis corner | `CORNER = WC` (SS, 0.63 V, 100 °C) | the flow's default is the fast corner |
| synthesis | `SYNTH_ARGS = -booth`, `ADDER_MAP_FILE` empty | products as radix-4 Booth trees and adders on the flow's Kogge-Stone carry unit; the platform's full-adder map would make every adder a ripple chain of FA cells (`docs/failures.md`) |
| mapping | `ABC_AREA = 1`, `ABC_CLOCK_PERIOD_IN_PS = 3700` | the area script, the layout's repair sizing what needs it; the target in the settings, so that an SDC change keeps the netlist |
| sources | `VERILOG_FILES = $(ADPLL_RTL)`, which the bench sets (`rtl/*.sv` unless named) | a stand-in goes through the same settings |
| corners | `CORNERS = slow fast`, `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)`, `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)` | repair and timing at both corners |
| power corner | `TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)`, added to `CORNERS` in the report step alone | the power table is at tt (the kit's TT views: 0.70 V, 25 °C) |
| floorplan | utilisation 50%, aspect 1, 2 µm margin, placement density 0.60 | routes on M2 to M7 without congestion repair |
| cell spacing | `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1` | the routers' pin access on M1, run in global and again in detailed routing, is cheap when no two cells' pins abut |
| pins | `IO_CONSTRAINTS = flow/pins.tcl` | TDC code and DCO count on the left, bank codes on the right, bus at the bottom, the rest on top; placed with the floorplan, so placement runs once |
| placement | `GPL_TIMING_DRIVEN = 0` | wirelength-driven; the repairs after the tree and after global routing time the placed wires |
| repair margins | `SETUP_SLACK_MARGIN = 20`, `HOLD_SLACK_MARGIN = 40` (ps) | repaired on estimated wires, so that the extracted wires keep both above zero (hold: the reset's removal checks lost 21 ps from estimated to routed wires at 20) |
| repair after the tree | `SKIP_CTS_REPAIR_TIMING = 1`, `POST_CTS_TCL = flow/post_cts.tcl` | the SDC is read again once the tree is built, so that the port budgets count from the registers' clock arrival before the repair |
| reports | `SKIP_REPORT_METRICS = 1` | the layout is timed once, routed and extracted |
| threads | every core, 8 at most (`NUM_CORES`), the bench not niced | its synthesis (one thread) waited 25 minutes behind the niced benches at nice 10 and two threads; the router takes what the other benches leave |

## Constraints

`flow/constraints.sdc` serves synthesis-level timing (`flow/sta.tcl`, `make sta`) and the layout
alike. REF is a 4 ns clock with 20 ps uncertainty and transition; the bus clock is asynchronous to
it. Derates are 5% early and late on every delay. The port budgets (TDC and DCO codes held 1.6 ns
after REF's rise; the rest from REF-domain registers on the fall; bus ports at 400 ps of the bus
clock) count from the registers' mean clock arrival once the tree is built, and from the ideal
clock before. The registers take REF's fall as the rise of an inverted clock, so the arrival is a
number (signoff's `mean_clock_arrival`), not a reference register: each check counts from the
mean of the corner where it binds, setup from the slow corner's and hold from the fast corner's.
The power manager's request toggle and word are asynchronous to REF and enter a two-flop
synchroniser: they have no hold check.

## Power

The power is OpenSTA's vectorless estimate on the extracted wires at 250 MHz: primary inputs
toggle 0.1 times a cycle, register outputs once, and the rates are propagated through the gates
without glitch filtering. Through the XOR trees of a multiplier the propagated rates grow far
past what the logic does: on the stand-in the mean gate output came to about 12 toggles a cycle.
The figure is an upper bound, not a workload's power (open, `flow_power_activity`).

## Fault

`tests/faults/flow_derate_typed.patch` (the configuration's [[fault]] `flow_derate_typed`) types
the late derate as 1.005. The derate check reads it back from the timer as 0.5%, prints
`derate_pct` and stops before synthesis, so `flow_derate` fails on its figure within seconds. The
fault counts once `flow_derate` passes on the logic without it (`signoff/pending`).
