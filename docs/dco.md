# DCO and bias: datasheet

The tile's oscillator: a 5-stage lightly starved inverter ring with a 6-bit binary band bank (a
local driver per bit), a 5-bit binary acquisition bank and a 32-unit unary tracking bank, biased
by `bias`, with buffered taps `ck`/`ckb`. Measured figures are in the datasheet's results table
(rows `dco_low`, `dco_high`, `dco_band_overlap` and the plan's DCO figures), from the DCO bench
(`bench/dco.tcl`, bench `dco`) on the schematic (pre-layout, `cw` = 0.15 fF on every local net).
This document gives the design and the methods.

## Circuit

| block | file | devices | what sets its sizes |
|---|---|---|---|
| ring stage | `spice/dco_stage.sp` | 8 | stacked pairs (two gates in series, 160 fins each) for lower flicker; the stage drive sets Hz per fF on a node, so the tracking step; starving header/footer 240 fins, biased well on; series en nmos 320 fins; en keeper pmos 2 fins |
| band bank | `spice/dco_band.sp` | 48 | both halves (n2 and n4): bit k = 2^k units of 24.5 fF behind 2^k x 12 fins a half (nmos on the ring side), a fixed 4 fF a half; a local driver per bit (one-fin inverter, then 2^k fins holding both halves' gates); a plate clamp per bit and half, on while the bit is off |
| acquisition bank | `spice/dco_acq.sp` | 20 | bit k = 2^k units of 1.05 fF behind 2^k x 4 fins, on n3; a one-fin inverter and a plate clamp per bit; the LSB at most 0.7 of the tracking range at every corner |
| tracking unit | `spice/dco_trk.sp` | 1 | 2-fin pmos varactor, gate on n3, source/drain on the line; 32 units |
| DCO (parent) | `spice/dco.sp` | 148 | 5 stages (40) + band (48) + acquisition (20) + tracking (32) + taps (kit INVx1 -> INVx2 -> `ck`, `ck` -> INVx1 -> `ckb`: 8) |
| bias | `spice/bias.sp` | 9 | a triode pmos pair (2 fins, gate at en-bar) into a 2-fin diode nmos gives vbn; a 2-fin mirror into a 2-fin diode pmos gives vbp; en low pulls vbn to vss and vbp to vdd; 20 fF decoupling on each |

- Ring: n1 (the tap, stage 1 with en) -> n2 (band half) -> n3 (acquisition, tracking) -> n4 (band
  half) -> n5 -> n1. The tap node is driven from an unloaded node, so its edges stay sharp in
  every band. Stages 2-5 tie en to vdd, which keeps every stage's delay the same; en low holds n1
  high and the ring stopped in one state.
- Junctions: every device carries the per-fin source/drain area and perimeter of
  `docs/design.md` ("Junctions"). On the ring nodes they add the stage drains' and the band
  switches' perimeter capacitance (about 4 fF and 10 fF a node); the fixed load of each band half
  went from 26 fF to 4 fF to keep the top band where the slow corner needs it.
- Band drivers: the logic's kit INVx1 line drives only the driver's one-fin input. The driver's
  second inverter holds the switch gates at the rails against the ring swing coupled through the
  switches' gate capacitance, so every bit switches its full weight and the band code is monotonic
  at every carry (`docs/failures.md`, "Band codes not monotonic at the carries").
- Plate clamps: an off bit's capacitor plate (between switch and capacitor) is tied to vss by a
  clamp gated by the line's complement; no plate floats, so an off bit's load does not depend on
  the code history.
- Light starving: at tt the starved ring ran at 0.84 of the same ring with its header and footer
  fully on (sizing deck, before the junctions); the bias gives vbn ~0.44 V, vbp ~0.24 V at tt.
- Bias start-up: branch A is a pmos pair that en turns fully on into a diode, so it has no
  zero-current state: it cannot rest at zero, and needs no start-up circuit. Every run starts
  from zero with en low for 100 ps; at tt the ring runs from ~2.4 ns and the bias has settled by
  ~4.5 ns.
- Bank lines: high connects (slower); the logic drives each line and en through a kit INVx1, so a
  larger logic code is a faster DCO. Codes below are the logic's.

## Bench `dco` and `tcl/dcochar.tcl`
- Deck (`dcochar::deck`): bias and DCO on transistors; every bank line and en from an XSPICE
  `d_source` through a `dac_bridge` (1 ps edges) into a kit INVx1, as the logic drives them; `ck`
  loaded by 6 kit INVx2 inputs and 1 fF, which stand for the retimer (2 flops), the counter with
  its capture register and the output block's edge-adjust inverter, or (run `count`) by the real
  retimer and integer counter with REF through its source resistance into a kit buffer, and one
  INVx2. Supplies: DCO, bias, and drivers/loads apart, so that the power figure
  is the DCO's and the bias's only; a supply step moves all three.
- Settling: the first code of a run is held from en's rise for 10 ns, and its window is discarded.
  Each later window leaves out its first 2 cycles after the code step (3 at 4 GHz) and measures
  the mean period over the rest (at least 3 in runs `bands` and `char1`, 5 in `char2`;
  `freq::period`). The bench prints the worst drift between the first and the second half of any
  window's measured cycles (`settle_drift_ppm`).
- Periods are read at the ring's tap node n1 (rising crossings of vdd/2): its edges span more
  time steps than `ck`'s, so the interpolated crossings scatter less (0.1 ps against 0.4 ps a
  cycle at 4 GHz, tt, 5 ps steps); `ck` has the same period.
- Windows are placed from a period estimate (`dcochar::t_est`: a period model near this DCO's at
  tt, times a corner factor that spans the fast and the slow bands' spread); a window may run 18%
  short before it loses a cycle. A run with a window short of its cycles is made once more with
  the estimate scaled by 1.1 times the largest ratio of a window's measured to estimated period
  (`dcochar::window_scale`), and the scale holds for the bench's later runs; short again, the
  run fails.
- Transient: trap, largest step T/50 of the fastest point of a run (from the estimate less 12%),
  never above 8 ps (4 ps at ff) (`docs/failures.md`). A run whose fastest measured point took
  fewer than 50 steps a cycle is made once more with the step taken from that point's measured
  period (`dcochar::step_ratio`), which also holds for the later runs; coarse again, it fails.
  Neither second run occurs at tt, ss or ff; the crossings need both (`docs/crossings.md`).
- Runs: `bands` (band 0 and bands 31/32 at both ends of their own range, acquisition 0 / tracking
  0 and acquisition 31 / tracking 32; the carries 7/8, 15/16, 23/24, 39/40 at acquisition 15,
  tracking 16); `count` (below); `char1` and `char2` (`dcochar::measure`, below, with bands 62/63
  at both ends and the carries 47/48, 55/56 added to `char1`).
- Band order: the step between adjacent band codes at equal acquisition and tracking codes, at
  the carries 7/8 .. 55/56 and at 31/32 and 62/63 at both ends; the bench prints each and the
  least (`band_step_min_pct`, which must be positive).
- Overlap: (f_hi of the slower band - f_lo of the faster) / f_lo of the faster, over the pairs
  measured at both ends (31/32 and 62/63); it is least at the fastest pair.
- Count (run `count`): the retimer and the integer counter (`spice/dco_count.sp`) on `ck` at the
  top band (all out), REF a 1 GHz sine through its source resistance into a kit buffer (a capture
  a ns; the counter runs freely, so its carries see the same edges as at 250 MHz), 7.6 ns from
  en's rise. Every capture after 3.5 ns must read the first capture's word plus the rising edges of `ck` since
  (`freq::count_check`); the bench prints the captures that differ (`count_errors`, held to 0 by
  a goal through the stretch row `dco_count_errors`) and the captures compared
  (`count_captures`).
- Period model (`dcochar::measure`, run `char1`): a ladder of bands 63, 62, 61, 57, 51, 45, 39, 31
  at acquisition 15, tracking 16, and acquisition 0 and tracking 0 at band 63;
  `T = t0 + sum_i wband_i (1 - b_i) + wacq (31 - acq) + wtrk (32 - trk)` is fitted by least squares
  in relative error to these and the 4 GHz points, and `fit_ppm` is its worst misfit. The DCO is
  not linear in its capacitance over its range (an acquisition step adds about 2.3 times more
  period at 4 GHz than at the top band), so the model is a guide for the band search and the
  4 GHz figures are measured.
- 4 GHz (run `char2`): the band interpolated on the ladder, the acquisition and tracking codes
  that close the rest (the top band's steps scaled by the period squared); then acquisition +-1
  (acquisition step), tracking 12 and 20 (K_DCO = (f20 - f12) / 8, the tracking step K_DCO / f),
  the first codes again after tracking 20 (memory: the same codes after another history), and the
  supply at +10 and -10 mV (pushing, ppm per mV, all three supplies; each supply is held for one
  window that is left out, since after a step the ring jumps and the bias then follows in about
  0.7 ns). The preset is the acquisition code of the three nearest 4 GHz and the tracking code
  from K_DCO; the power is the DCO's and the bias's at the first 4 GHz window.
- Cost: the bench prints `cpu_min`, its ngspice runs' user + system time; `dcochar::measure`
  alone (runs `char1`, `char2`) returns its own `cpu_min`.

## Tuning curves

![DCO tuning curves](dco_tuning.png)

`docs/dco_tuning.png`: frequency against band at tt, ss and ff, drawn by `tclsh bench/dco_plot.tcl
docs/dco_tuning.png "DCO bench dco, schematic" tt=... ss=... ff=...` from the three
`dco_bands.csv` tables that bench dco writes: bands 0, 31, 32, 62 and 63 at both ends of their own
range as bars, every other code point (the carries and the ladder at acquisition 15, tracking 16,
the 4 GHz codes) as a cross.

## Supply pushing
A ring's delay follows its supply: at 0.7 V a stage's current rises faster than its swing. The
bench measures pushing at the 4 GHz codes (`kvdd_ppm_mv`, all three supplies moved together); the
loop tracks it within the tracking range and steps acquisition near a rail.

Split at the 4 GHz preset codes of each corner (study decks: bias, DCO, the 43 line drivers and
the `ck` load of bench dco, +-10 mV, one part moved at a time; ppm per mV of supply):

| part | tt | ss | ff |
|---|---|---|---|
| ring, starving gate drives held (vdd - vbp and vbn fixed) | 1353 | 1415 | 950 |
| headers: vdd - vbp rises 0.47 / 0.47 / 0.43 mV a mV | +695 | +439 | +649 |
| footers: vbn rises 0.46 / 0.46 / 0.45 mV a mV | +194 | +291 | +186 |
| line drivers | -102 | -141 | -126 |
| all moved (study deck) | 2121 | 2023 | 1652 |
| bias replaced by held gate drives (a supply-independent bias) | 1211 | 1269 | 810 |

The gains behind the rows: -1479 / -934 / -1528 ppm per mV of vbp, +421 / +633 / +419 per mV of
vbn. A supply-independent bias would still leave the ring's own part and the lines: only 1.8 /
1.6 / 2.0 times below the bench's figures. Halving the pushing at every corner needs starving
currents that fall by about 2% per 10 mV of supply (both gate drives falling by 0.08 mV a mV at
tt, 0.15 at ss). Tried, on the bias alone (DC sweeps at each corner):

| bias | vbn, vdd - vbp (mV a mV: tt / ss / ff) | result |
|---|---|---|
| today's (triode pair into a diode, mirrored) | +0.46, +0.49 / +0.46, +0.55 / +0.44, +0.43 | the table above |
| an nmos gated by vdd stealing from vbn beside branch A | vbn +0.52 to +0.63 | worse: branch A, with 0.26 V across it, rises faster than any stealer |
| beta multiplier with a 4 kOhm resistor, stacked pairs | +0.21, +0.21 / +0.36, +0.43 / +0.12, +0.11 | 1650 / 1905 / 1040 by the split; no start-up (with a triode leak as one, +0.47 at tt); 2.3 times the white noise at vbp at tt |
| the same with a stealer | the loop rests at zero or moves off its point | no |

At 0.665 V the 20 nm devices' drain-induced barrier lowering leaves a resistor-defined reference
at +0.1 to +0.4 mV a mV (most at ss), so no reference is flat enough to subtract a supply-proportional current
from. Starving 30 mV deeper with held gate drives gives 969 / 1131 / 523 ppm/mV for 6.8 / 5.5 /
7.2% of frequency at those codes: still short at ss, and taken off the slow corner's top band.
A more starved ring is also noisier: the frequency's gain from both gates grows, and a bias that
subtracts two currents carries the noise of both. The netlists are unchanged (pending row
`dco_pushing`). The remedy left is a regulated ring supply, which takes the ring's own part: a
reference, an amplifier and a pass device from 0.665 V at ss, whose dropout slows the ring about
as much as deeper starving, whose noise reaches every stage at once, and which needs its own
benches and rows; it is not taken in this revision.
