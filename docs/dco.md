# DCO and bias: datasheet

The tile's oscillator: a 5-stage lightly starved inverter ring with a 6-bit binary band bank, a
5-bit binary acquisition bank and a 32-unit unary tracking bank, biased by `bias`, with buffered
taps `ck`/`ckb`. Every figure here is from the DCO bench (`bench/dco.tcl`, bench `dco`) on the
schematic (pre-layout, `cw` = 0.15 fF on every local net), run by
`signoff sim signoff/adpll.toml dco --corner tt|ss|ff`; where a figure comes from a sizing deck
that preceded the bench, it says so.

## Circuit

| block | file | devices | what sets its sizes |
|---|---|---|---|
| ring stage | `spice/dco_stage.sp` | 8 | stacked pairs (two gates in series, 160 fins each) for lower flicker; the stage drive sets Hz per fF on a node, so the tracking step; starving header/footer 240 fins, biased well on; series en nmos 320 fins; en keeper pmos 2 fins |
| band bank (half) | `spice/dco_band.sp` | 6 | bit k = 2^k units of 24.5 fF behind 2^k x 12 fins (nmos on the ring side), plus a fixed 26 fF; two halves on n2 and n4 |
| acquisition bank | `spice/dco_acq.sp` | 5 | bit k = 2^k units of 1.3 fF behind 2^k x 4 fins, on n3; LSB held to ~0.6-0.7 of the tracking range |
| tracking unit | `spice/dco_trk.sp` | 1 | 2-fin pmos varactor, gate on n3, source/drain on the line; 32 units |
| DCO (parent) | `spice/dco.sp` | 97 | 5 stages (40) + band (12) + acquisition (5) + tracking (32) + taps (kit INVx1 -> INVx2 -> `ck`, `ck` -> INVx1 -> `ckb`: 8) |
| bias | `spice/bias.sp` | 9 | a triode pmos pair (2 fins, gate at en-bar) into a 2-fin diode nmos gives vbn; a 2-fin mirror into a 2-fin diode pmos gives vbp; en low pulls vbn to vss and vbp to vdd; 20 fF decoupling on each |

- Ring: n1 (the tap, stage 1 with en) -> n2 (band half) -> n3 (acquisition, tracking) -> n4 (band
  half) -> n5 -> n1. The tap node is driven from an unloaded node, so its edges stay sharp in
  every band. Stages 2-5 tie en to vdd, which keeps every stage's delay the same; en low holds n1
  high and the ring stopped in one state.
- Light starving: at tt the starved ring ran at 0.84 of the same ring with its header and footer
  fully on (sizing deck, 128-fin stacks: 7.88 against 9.37 GHz); vbn = 0.44 V, vbp = 0.24 V
  (0.41/0.24 V at ss, 0.46/0.25 V at ff; operating point of the bias alone).
- Bias start-up: branch A is a pmos pair that en turns fully on into a diode, so it has no
  zero-current state: it cannot rest at zero, and needs no start-up circuit. Every bench run starts
  from zero with en low for 100 ps; the ring runs from ~1.5 ns at tt.
- Bank lines: high connects (slower); the logic drives each line and en through a kit INVx1, so a
  larger logic code is a faster DCO. Codes below are the logic's.
- Bank switches sit on the ring side (node - nmos - capacitor - vss) and the tracking units are
  varactors, so that nothing floats below vss (see `docs/failures.md`).

## Bench `dco`
- Deck: bias and DCO on transistors; every bank line and en from an XSPICE `d_source` through a
  `dac_bridge` (1 ps edges) into a kit INVx1, as the logic drives them; `ck` loaded by 6 kit INVx2
  inputs and 1 fF, which stand for the retimer (2 flops), the 5-bit TSPC counter with its capture
  register and the output block's edge-adjust inverter. Supplies: DCO, bias, and drivers/loads
  apart, so that the power figure is the DCO's and the bias's only.
- Frequency (`tcl/freq.tcl`, tested in `tests/freq.test`): rising crossings of vdd/2 at `ck`,
  3 settling cycles after each code step left out, mean period over every whole cycle after them
  (at least 8, about 9 in practice). Many code points share one transient; the windows are placed
  from a short calibration run (`ends`: both ends of bands 0, 32 and 63, 2 cycles each).
- Transient: trap, largest step T/50 of the fastest point of a run, never above 8 ps (4 ps at ff),
  where larger steps failed to converge (`docs/failures.md`).
- Bands measured (both ends of each band's own range: acquisition 0 / tracking 0 and acquisition
  31 / tracking 32): bands 0-4, 15, 16, 31, 32, 47, 48, 62, 63, which is 8 adjacent pairs: the
  slowest four, the carries into bits 4 and 5 (15/16, 31/32), 47/48 and the fastest pair. The
  overlap is the least over those pairs; it came out least at the fastest pair (62/63) at every
  corner, and grows toward the slow bands (tt: 9.2% at 62/63, 15.8-16.0% at 0/1..3/4). Every band at both ends would take about four times the
  bench's CPU budget.
- 4 GHz: the band whose mid codes (15/16) the calibration puts nearest 4 GHz; that band's three
  points (0/0, 15/16, 31/32) place the acquisition code a; the run `near4` measures acquisition
  a-2..a+2 at tracking 16 and tracking 12 and 20 at a. acq_step_ppm = (f(a+1) - f(a-1)) / 2 / f(a);
  K_DCO = (f(trk 20) - f(trk 12)) / 8; trk_step_ppm = K_DCO / f(trk 16). The preset is the
  acquisition code nearest 4 GHz at tracking 16 and the tracking code nearest 4 GHz from K_DCO; the
  run `preset` measures it from a cold start (3 ns after en), with the power.
- The per-band table goes to `$SIGNOFF_DIR/dco_bands.csv` (not committed).

## Results (bench dco, schematic)

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| f_min_ghz (band 0, all in) | 1.2811 | 0.7951 | 1.9652 | <= 1.3 at tt; row: <= 2.0 |
| f_max_ghz (band 63, all out) | 6.2573 | 4.4861 | 8.2646 | >= 5.9 at tt; row: >= 4.0 |
| band_overlap_min_pct (worst pair) | 9.234 (62/63) | 10.962 (62/63) | 7.716 (62/63) | >= 6 design; row: >= 5 |
| trk_step_ppm at 4 GHz | 359.3 | 170.9 | 396.1 | <= 500 every corner; ~300-400 at tt |
| acq_step_ppm at 4 GHz | 6510.7 | 4032 | 5168.6 | |
| acquisition LSB / tracking range | 0.566 | 0.737 | 0.408 | about 0.7 or less |
| kdco_mhz_per_trk at 4 GHz | 1.437 | 0.6834 | 1.584 | |
| preset band / acq / trk | 52 / 13 / 17 | 63 / 5 / 18 | 40 / 10 / 17 | |
| f_preset_ghz (cold start) | 3.9924 | 3.9472 | 4.0000 | |
| power_mw at 4 GHz (DCO + bias) | 1.1678 | 0.6075 | 1.9088 | <= 4 |
| bias_power_mw | 0.0378 | 0.0222 | 0.0615 | <= 0.3 |
| cpu_min of the bench | 8.55 | 8.75 | 9.95 | ~8 |

## Spread against tt (the project's own numbers)

| ratio to tt | ss (0.665 V, 125 C, C x1.1) | ff (0.735 V, -40 C, C x0.9) |
|---|---|---|
| f_max (top band, all out) | 0.717 | 1.321 |
| f_min (bottom band, all in) | 0.621 | 1.534 |
| K_DCO at 4 GHz (Hz per tracking unit) | 0.476 | 1.10 |
| acquisition step at 4 GHz (ppm) | 0.62 | 0.79 |
| power at 4 GHz | 0.52 | 1.63 |

The slow bands spread more than the fast ones (x0.62 and x1.53 against x0.72 and x1.32): there the
ring's heavily loaded nodes ramp slowly, and the stage that follows switches on that ramp, where
threshold and mobility count more. 2.0-4.0 GHz holds at both corners with all C spread included:
ss reaches 4.49 GHz (12% above 4.0) and ff comes down to 1.965 GHz (1.7% below 2.0: the thin end).
The tracking step at 4 GHz falls at ss (varactor units switch less when hot and slow, and 4 GHz
sits in the top band, where n2 is least loaded) and rises slightly at ff: 171 to 396 ppm over
the corners, all below 500 ppm.

## Tuning curves

![DCO tuning curves](dco_tuning.png)

`docs/dco_tuning.png`: frequency against band at tt, ss and ff, both ends of every measured
band's own range (bars), lines joining adjacent measured bands only. Bench dco at each corner,
schematic; drawn by `tclsh bench/dco_plot.tcl docs/dco_tuning.png "DCO bench dco, schematic"
tt=... ss=... ff=...` from the three `dco_bands.csv` tables (no plotting tool is installed here;
the script rasterises the lines itself).

## Preset codes and K_DCO
At 4 GHz the logic's preset codes are band 52, acquisition 13, tracking 17 at tt; 63/5/18 at ss;
40/10/17 at ff. K_DCO per tracking unit at 4 GHz: 1.44 MHz (tt), 0.68 MHz (ss), 1.58 MHz (ff).
The acquisition step at 4 GHz is 26 MHz (tt), 16 MHz (ss), 21 MHz (ff).

## CPU-minutes
User + system time of the bench's ngspice runs (one thread each), as the bench prints it
(`cpu_min`): tt 8.6, ss 8.8, ff 10.0 minutes, against a budget of ~8 a corner. By run (tt):
ends 1.0, bands_slow 2.6, bands_mid 1.8, bands_fast 1.8, near4 1.1, preset 0.2; ff is dearer for its
4 ps step cap. About half the
time per step goes to the 45 kit inverters that drive the bank lines; the machine was shared by
other benches while these ran.

## Open points
- Band codes are not monotonic at the carries of bits 4 and 5 (band 16 below band 15, band 32
  below band 31: bench dco, every corner); the overlap keeps every pair covered, but a binary band
  search can stop one carry off. Cause and fix in `docs/failures.md`.
- The preset read from a cold start is low by ~0.2% at tt and 1.3% at ss, against the stepped
  run's points: off bank bits keep loading the ring until their inner plates settle through the
  switches' leakage (tens of ns, shortest when hot). The loop sees it as a slow drift after
  start-up and after band or acquisition steps; the bench's steps at 4 GHz are taken on a run
  that has been going for several windows, so they are little affected.
- The acquisition LSB at ss is 0.74 of the tracking range (the varactor tracking units lose more
  than the capacitors at ss); "about 0.7" holds at tt (0.57) and ff (0.41).
- f_min at ff is 1.965 GHz against the 2.0 GHz row: a margin of 1.7%.
- CPU: 8.6-10.0 minutes a corner, above the ~8-minute budget.
