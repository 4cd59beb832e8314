# Retimer, integer counter and output with duty-cycle corrector

Circuits as built (schematic, ASAP7 LVT, hand-written SPICE under `spice/`), the benches that
judge them, and what those benches measured. Every figure names its run: bench, corner, schematic.

## Retimer (`retimer.sp`, leaf)
Two static transmission-gate master-slave flops clocked on DCO rising edges, with a local clock
inverter pair (one inverter load on `ck`). The first flop samples REF and its master loop resolves
an edge that falls near a DCO edge; the second gives it one more DCO period. `rrd` rises (falls) on
the second DCO rising edge after REF's rise (fall). A 6-fin inverter drives `rrd` into the TDC's
13 sense-amplifier clock inputs and the rotation-counter capture (about 8 fF). Static flops were
chosen over TSPC here: a TSPC's last stage dips when it re-samples a 0, and `rrd` must not glitch.
41 devices.

## Integer counter (`tspc_dff.sp` leaf, parent `dco_count.sp`)
- `tspc_dff`: nine-device true single-phase clocked flop (p-latch, precharged n-stage, n-latch),
  an output inverter and a weak keeper (two 1-fin devices in series each way) on the last stage,
  so that it holds while its clock rests low. 15 devices.
- `dco_count`: five count flops on `ck`; bit k toggles when bits k-1..0 are all 1
  (`d_k = q_k xor and(q_k-1..q_0)`, one kit AND and one kit XOR between flops). A sixth flop
  delays `rrd` by one DCO edge; `en = rrd and not(rrd delayed)` is high from `rrd`'s rise to the
  next DCO rising edge, and the kit gate `gck = nor(ck, nand(rrd, not delayed))` is one clean
  low-phase pulse: five capture flops take the count on the first DCO falling edge after `rrd`
  rises and hold it (keepers) until the next capture. Next-state logic and the clock gate are kit
  cells (`AND2x2`, `AND3x1`, `AND4x1`, `XOR2xp5`, `NAND2xp5`, `NOR2xp33`), listed in the
  `clocking` bench's cells. A top-level deck that includes `dco_count.sp` needs them as well.

## Output (`edge_adjust`, `outbuf`, `dcc_detect`, `dcc_amp` leaves, parent `clkout.sp`)
- `edge_adjust`: an inverter whose pull-up is starved by a pmos and pull-down by an nmos, both on
  the one control `vc`: raising `vc` delays its rise and advances its fall. `en` low holds its
  output high (spine low).
- `outbuf`: three inverters, 2 -> 8/7 -> 36/28 fins (pmos/nmos) into the 50 fF spine; the last
  stage's wider pmos gives the spine's rise and fall the same shape, so the RC average tracks the
  50%-crossing duty.
- `dcc_detect`: two RC sections (10 k, 50 fF each at tt) average the spine; a 50 k / 50 k divider
  with 40 fF gives vdd/2 with a like time constant.
- `dcc_amp`: two-stage Miller integrator. Stage 1: nmos pair of four 64-fin devices in series a
  side, pmos mirror of four 24-fin devices in series; stage 2: pmos common source (two 24-fin in
  series) with a mirrored nmos load; 150 fF Miller capacitor with 20 k in series (a zero for phase
  margin). Tails mirror the bias block's `vbn` through four 1-fin devices in series (about 4 uA at
  tt). Offset by sizing: about 1.7 mV sigma, 5 mV at 3 sigma (limit 7 mV); the mismatch run has
  not been made. `en` low opens both tails and parks `vc` at vdd/2.
- Loop: ck -> edge_adjust -> outbuf -> out (non-inverting); a spine duty above 50% lowers `vc`.

## Benches
- `bench/dcc.tcl` (bench `dcc`): the clock enters `clkout`'s `ck` from a 20 ps-edge pulse source
  of 40, 50 or 60% duty through {1k*rscale} and a kit `BUFx2`, at 4.0 and 2.0 GHz; `vbn` from the
  bias block (`bias.sp`); `en` rises at 2.55 ns through its own kit buffer; 50 fF spine
  ({50f*cscale}); each run a power-up from zero (uic), 48 ns at 4 GHz and 56 ns at 2 GHz, trap
  with a step of T/100. Duty at the spine's 50%-of-vdd crossings; the duty over the last 2 ns must
  differ from the 2 ns before by less than 0.2%, or the bench fails. Prints `duty_min_pct`,
  `duty_max_pct`, `settle_ns`, `power_mw` (clkout's own supply, 4 GHz, 50% input), `cpu_min`.
- `bench/clocking.tcl` (bench `clocking`): ck (20 ps edges, {1k*rscale}, kit `BUFx2`) at 4.0 GHz
  and at the corner's fastest rate (7.7 GHz at tt and ff, 5.5 GHz at ss), REF at 250 MHz the same
  way, retimer and counter together, `rrd` loaded with {8f*cscale}, each captured bit with a kit
  inverter, 13.3 ns (three REF cycles), trap at T/60, from zero (uic). At every ck falling edge
  the running count must step by one and the captured word must equal the count at the last
  capture. Prints `retimer_cq_ps` (ck rise to `rrd`, worst), `retimer_errors`, `count_errors`,
  `counter_power_mw` (counter and ck buffer, 4 GHz, one REF cycle), `cpu_min`.
- `tcl/duty.tcl` (tests in `tests/duty.test`, cases `tests/cases/duty_*`): per-cycle duty, window
  means, settling, worst case, time average, word read-out and the count check.

## Measured (schematic)

Bench `clocking` (final bench; ss at 5.5 and 4.0 GHz, tt at 7.7 and 4.0 GHz):

| corner | retimer_cq_ps | retimer_errors | count_errors | counter_power_mw | cpu_min |
|---|---|---|---|---|---|
| tt | 37.6 | 0 | 0 | 0.0325 | 2.36 |
| ss | 53.3 (limit T/2 = 125 ps at 4 GHz) | 0 | 0 | 0.0282 | 1.44 |
| ff | 27.8 | 0 | 0 | 0.0392 | 2.47 |

(ff: `signoff sim signoff/adpll.toml clocking --corner ff`, after the 4 GHz run's first stop.)

Bench `dcc`, final bench (power-up from zero, step at most 2.5 ps), from the CI run of
`signoff run signoff/adpll.toml` (schematic), least and greatest duty over 40/50/60% input at 2.0
and 4.0 GHz:

| corner | duty_min_pct | duty_max_pct | settle_ns | power_mw | cpu_min |
|---|---|---|---|---|---|
| tt | 50.050 | 50.179 | 18.88 | 0.1286 | 3.42 |
| ss | 50.236 | 50.557 | 46.19 | 0.1183 | 3.53 |
| ff | 49.945 | 50.044 | 9.14 | 0.1408 | 3.42 |

The 2 GHz runs first stopped on "timestep too small" just after en rose, with the step capped at a
hundredth of the period (5 ps); capped at 2.5 ps they pass (`docs/failures.md`).

## Not done yet
- The mismatch run of the corrector (`dcc_mc`); the amplifier is sized for it, not yet run.
- A retimer case with REF's edge placed within a few ps of a DCO edge (metastable resolution at
  ss); the bench's REF edges fall where the incommensurate clocks put them.
- The counter at 7.7 GHz at ss fails (bit 0 stuck): the slow corner's top band is about 4.1 GHz,
  so the bench runs ss at 5.5 GHz (see `docs/failures.md`). The `clocking` bench is run by hand;
  no row gates it yet.
