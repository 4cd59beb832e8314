# Margins with the wire load doubled

Nothing analog is drawn on this kit: every local net of every block and bench carries the
corner parameter `cw` (0.15 fF at each corner, in the locked limits file) as its estimated wire
load, `{cw}` on a capacitor to ground. This report runs every bench again with `cw` doubled to
0.3 fF and sets each row's margin beside the margin of a whole run at 0.15 fF, so that the rows
that live on thin wire-load margins are known before any layout exists.

## What is doubled

`signoff sim signoff/adpll.toml BENCH --corner C --at cw=0.3e-15` changes the one parameter and
nothing else of the corner (process, supply, temperature, `rscale`, `cscale`, `avt1`). signoff
writes it into the run's corner header, which every deck includes (`.param cw=3e-16`, the header's
title line reading `C cw=3e-16`), and into the command's environment (`SIGNOFF_CW=3e-16`, which
`spice::corner` returns; no script computes with it). The header reaches every `{cw}` capacitor:
those of the blocks' subcircuits under `spice/` and those that the bench scripts put on the nets
between blocks. signoff names each value's point `C cw=3e-16` in its `spec/values.csv`, and the script
refuses a value taken at another corner or at any other `cw`.

| | at 0.15 fF | at 0.3 fF |
|---|---|---|
| run | one whole `signoff run` (the CI run) | `signoff sim` of one bench at one corner, `--at cw=0.3e-15`, niced to 19, `-j 1` |
| read from | `report.json` (verdict, items, the goals' figures, with tcllib's `json`) and `spec/values.csv` of its folder | `spec/values.csv` of each run's folder and signoff's printout beside it |
| benches | every bench | every bench at every corner its rows are judged at (below) |

Benches and corners come from the rows themselves (`tclsh tcl/wireload.tcl plan`): each bench at
every corner of every row that reads it, so a row's `corners` list holds (`tdc_mc`, `dcc_mc` and
`lock_typical` at tt, `jitter` at ss) and a new bench with rows joins the list unasked. A row
whose bench `signoff/adpll.toml` does not define stops the target before anything runs. Not run
at 0.3 fF, and marked so in the table: the benches with `no_corners` (`logic`, `logic_reset`:
Icarus around the model, no transistor and no `cw` in them), the stock flow (`flow`: it places and
extracts its own wires) and `loop_full` (no row reads it).

## Margin

The margin of a figure is its distance to the row's nearer limit, in the row's unit: figure − min
or max − figure, whichever is smaller, negative when the figure lies outside. It is also given as
a percentage of that limit's magnitude (none against a limit of 0, the count rows). At each
corner the worst figure is the one with the least margin, as signoff judges it. A goal reads the
worst of its row over the row's corners (by the row's limits) and is judged by its own limit.
The change is the margin at 0.3 fF less the margin at 0.15 fF; "now outside" marks a row that the
doubled load pushes over its limit. A row with no figure at 0.3 fF because its bench failed or
timed out reads "failed", with signoff's reason and the last line (or the Tcl error) of the
bench's log; it never reads blank or zero.

## Running it

    signoff run -j 16 signoff/adpll.toml        # the whole run at 0.15 fF (CI makes it)
    make -j8 wireload                           # the runs at 0.3 fF, then build/wireload/report.md
    make wireload-doc                           # the table into this page, between its markers

`make wireload` checks that the whole run's `report.json` is there, writes the plan to
`build/wireload/runs.txt`, runs each bench and corner as its own make job (folder
`build/wireload/BENCH_CORNER`, signoff's printout and exit code in `BENCH_CORNER.log`), and then
`tclsh tcl/wireload.tcl report`. `WL_BASE` names another whole run's folder, `WL_OUT` another
output folder. A run is made again when a netlist, bench script, Tcl library, the logic or either
configuration file is newer than its log; delete a log to repeat one run. Each run is niced to 19
so that it yields to other work, and runs one simulation at a time, apart from the benches that
run workers of their own (the mismatch benches, at most 4; `loop`, its two runs side by side).
The whole set costs about the CPU of a CI run (`docs/budget.md`; the runs' CPU-minutes as the
benches print them stand in the table's caption), most of it in `loop`.

## Results

The table below is generated; its caption names the whole run, the runs at 0.3 fF, their dates
and the commit.

<!-- results begin -->

No run at 0.3 fF has filled this table yet.

<!-- results end -->
