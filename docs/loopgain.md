# Loop budget in the z-domain

The loop's bandwidth, peaking and poles from its difference equations, before any simulation:
the check that the design review asked for under R2 (and R1), with its known-answer tests.
Procedures in `tcl/loopgain.tcl`, tests in `tests/loopgain.test`, figures from `bench/budget.tcl`.

## The model
One sample a REF cycle, `x = z⁻¹ = exp(−j·2π·f/f_ref)`, `f_ref` = 250 MHz, phase in DCO unit
intervals (the plan's "Frequency plan and loop": `phi_E = R_R − R_V + eps − 1/2`).

| part | transfer | from |
|---|---|---|
| filter, positional (the plan) | `D = alpha + rho/(1 − x)` | `I += k·rho·phi_E; fine = I + k·alpha·phi_E` |
| filter, increment (before R1) | `D = (alpha + rho/(1 − x))/(1 − x)` | `fine += k(alpha·phi + rho·Σphi)` |
| DCO | `x/(1 − x)` | a code set after REF edge n moves the phase first sampled at edge n+1 |
| latency | `x^L` | L whole REF cycles of logic between the sample and the code |

Open loop `G = g·D·x^L·x/(1 − x)`, with `g` the loop gain normalised to 1 (`k = f_ref/K_DCO`
right: `g = 1`); closed loop `H = G/(1 + G)`, REF phase to DCO phase. The poles are the roots of
the characteristic polynomial `den + num` of `1 + G` (times `z^d`).

The DCO's `x` is the sample delay of an integrator, not latency. Written without it,
`G = g·(alpha + rho/(1 − z⁻¹))·z⁻ᴸ/(1 − z⁻¹)` at L = 1 is this model at L = 0: 5.136 MHz and
1.298 dB, which is not the plan's 5.8 MHz and 1.4 dB. This model at L = 1 gives the plan's
figures (`tests/loopgain.test` holds both: `plan-latency`, `plan-nominal`). The logic as built
captures the codes at REF's fall and registers the bank codes at the next fall, 1.5 REF cycles
after the sample (design review L13, V5; `docs/logic.md`, "Pipeline and latency"). This model
takes whole cycles, so the budget is read at L = 2, the more delay of the two, and its tracking
rows again at L = 1: the built loop lies between (a fractional delay is not modelled here).

With `rho = 0` the factor `(1 − x)` of the positional filter cancels, so the first-order loop
(`L = 0`) is `G = g·alpha·x/(1 − x)`, `H = a/(z − (1 − a))`, `a = g·alpha`, with its −3 dB point at
`cos ω = (1 + (1 − a)² − 2a²)/(2(1 − a))`: the closed form the tests check the bisection against.

## Procedures
Each takes `g alpha rho L ?form? ?fref?` (form `positional` by default, or `increment`; `fref`
250e6 by default) and errors on a gain that is not positive, an alpha that is not positive, a
negative rho, a latency that is not a whole number 0..64, an unknown form or a non-number.

| procedure | returns |
|---|---|
| `loopgain::bw_mhz` | −3 dB frequency of `|H|` in MHz: first point below 1/√2 on a log grid (400 points a decade, from `f_ref·10⁻⁶` to `f_ref/2`), then bisection in log f to 10⁻⁹; errors on an unstable loop, and when `|H|` stays above 1/√2 up to `f_ref/2` |
| `loopgain::peaking_db` | largest `|H|` in dB (DC, the grid, then golden-section search about the grid's maximum); errors on an unstable loop |
| `loopgain::poles` | closed-loop poles `{re im}`, largest magnitude first (Durand–Kerner, every root checked against the polynomial) |
| `loopgain::pole_max` | the largest pole magnitude |
| `loopgain::mag g alpha rho L f ?form? ?fref?` | `|H|` at f (Hz) |
| `loopgain::model`, `loopgain::roots`, `loopgain::maxabs` | the polynomials of the loop; roots of a polynomial (highest power first); the largest magnitude of a list |

The tests (`tests/loopgain.test`, 33 tests) check: the first-order loop against its closed form
(bandwidth to 10⁻⁶ MHz, its pole, no peaking); the plan's loop at g = 0.8, 1.0, 1.2 and the gear
at 1.5 against values computed independently with numpy on this machine (companion-matrix
eigenvalues for the poles, to 10⁻⁹; bisection from a 20,000-point grid for the bandwidth, to
10 Hz; golden-section search on a 200,000-point grid for the peaking, to 10⁻⁶ dB); the poles at
L = 0 against the quadratic formula and at L = 1 against the cubic `z³ − 2z² + (1 + g(alpha +
rho))z − g·alpha`; alpha doubled (12.63 MHz, more than twice the bandwidth); the increment form's
poles outside the unit circle and its bandwidth refused; bad input and a loop with no −3 dB point.

## Figures
Run: `tclsh bench/budget.tcl` in this work tree (the z-domain model of `tcl/loopgain.tcl`; no
circuit simulation; 0.3 s of CPU). alpha = 2⁻⁴+2⁻⁶+2⁻⁷+2⁻⁸ = 0.08984375 (368/4096), rho =
2⁻⁹+2⁻¹² = 0.002197265625 (9/4096) (the logic's register defaults), gear ×2 and ×8, latency 2
REF cycles (rows L = 1: the same at 1), f_ref = 250 MHz.

| case | g | alpha, rho | bw_mhz | peaking_db | pole_max |
|---|---|---|---|---|---|
| tracking | 0.8 | logic | 4.6834 | 1.8612 | 0.95870 |
| tracking | 1.0 | logic | 5.9881 | 1.6113 | 0.96045 |
| tracking | 1.2 | logic | 7.5013 | 1.4349 | 0.96680 |
| tracking, L = 1 | 0.8 | logic | 4.2750 | 1.7218 | |
| tracking, L = 1 | 1.0 | logic | 5.2855 | 1.4722 | |
| tracking, L = 1 | 1.2 | logic | 6.3721 | 1.2936 | |
| acquisition gear | 1.5 | ×2, ×8 | 27.2194 | 5.8607 | 0.86454 |
| increment form (before R1) | 1.0 | logic | — (unstable) | — | 1.08958 |

The specification's row (6 MHz ±30%, 4.2–7.8 MHz, ≤ 2 dB) holds at all three tracking gains at
both latencies: 4.28–7.50 MHz and ≤ 1.86 dB; nominal 5.99 MHz at L = 2 and 5.29 MHz at L = 1.
The plan's alpha and rho (0.0977, 0.00244) at L = 2 give 8.42 MHz at g = 1.2, outside the row,
hence the smaller alpha and rho. The plan's gear (×4, ×16) is unstable at L = 2 with +50% gain
(largest pole 1.008); ×2 and ×8 keep it at 0.865 (0.829 at L = 1), the smallest of the shift
pairs tried (×2/×4 .. ×4/×16). The gear runs only during acquisition; its figure of merit is the
pole radius.

These are figures of the linear model: no TDC or tracking-step quantisation, no clamp at the
rails, gain error only as the factor g. The model rows `loop_bandwidth` and `loop_peaking` come
from the ngspice model at every corner (below), which this does not replace.

## The loop model in ngspice

Bench `model` (`bench/model.tcl`, run by `signoff` at tt, ss and ff) measures the DCO and the TDC
on transistors at its own corner (`dcochar::measure`, `tdcchar::measure`; no result is shared
between benches), builds the loop model from those figures (`tcl/modelrun.tcl`) and runs it.
Its figures stand in the datasheet's results table (rows `loop_bandwidth`, `loop_peaking`, run
`model`); this section gives the method.

| part | file | what it is |
|---|---|---|
| DCO | `model/dco.va` (OpenVAF) | mid period `tm = t0 + Σ wband_i·[line i connected] + 16·(wacq + wtrk)` (acquisition 15, tracking 16), the DCO bench's fit at the corner; `T = tm + wa(tm)·(15 − acq) + wt(tm)·(16 − trk)`, the steps `wa`, `wt` the ring's own, measured at the 4 GHz and the 2 GHz codes (acquisition ±1, tracking 12 and 20) and a power of `tm` between and beyond them (`modelrun::local_steps`); `f = (1 + 10⁻⁶(kvdd·ΔV_mV + trim))/T`; phase `ph = ∫f dt` as a state; `ck`, `ckb` = `vdd/2·(1 ± tanh(S sin 2π·ph))` with 18 ps edges; `ph` and `per` as outputs |
| phase reader | B sources and adc_bridges in the deck | `ph` (cycles modulo 256, Q8.24) and `per` (ns, Q2.22) as 56 bits at every analog time point |
| retimer, TDC, counter | `model/tdc_behav.sv` | at REF's rising edge `t_r`: `ph(t_r)` from the latest sample advanced at `1/per`; first DCO edge `e1` after `t_r`, `rrd = e1 + T + t_RT`; `t = rrd − t_r − t_start` cut into `C = ⌊t/t_s⌋` and the Vernier `f = ⌊(r + m)/Δ⌋` (0..8) with `m = m_fast + (off(c, P mod 2) − mean off + [P = 0]·off_r0)·Δ`, the TDC bench's measured margin and offsets; count of DCO edges up to the falling edge after `rrd` |
| logic | `rtl/`, wrapper `adpll_cosim` | the same SystemVerilog as in the transistor loop, through d_cosim (Icarus), with the codes and constants of the two benches as its parameters; its latency is the built one (codes registered on REF's falling edge) |
| REF | `model/loop_behav_cosim.sv` | generated inside the co-simulation at exact times, with phase steps |

No DCO edge is simulated: the TDC and the counter read the phase at the REF edge, and between two
samples the phase advances at the constant rate `1/per` (the codes change only on REF's falling
edge), so the analog step is bounded at 500 ps and not at 1 ps (design review V1).

### Phase step and closed-loop transfer
After the cold start (MODE 0: reset, band search, normalisation, lock) the logic's gear is held
off by its register override (GEAR_OFF), and REF is stepped eight times by `s` = 0.3 DCO unit
intervals (75 ps at 4 GHz), 200 REF cycles apart, the first 100 REF cycles after the logic's
lock flag rises (the cold start's length differs by corner); the run stops 200 cycles after the
last step (design review V3: the overshoot spans several TDC steps). Word 8 is reached as the tile
reaches it: a preset start at word 16 with the table searched (each word's own gain), word 8
50 cycles after lock, and the same eight steps of 75 ps (0.15 UI at 2 GHz) from 300 cycles after
it settled, the gear over by then. Every step goes the way
that moves the tracking code towards its middle (REF later when the locked code is 16 or above,
earlier below it): a step the other way from a code near 10 drove it onto its rail for ten
cycles and the response out of the linear loop. With `x(n) = ph(t_r(n)) − N·n` the DCO's exact phase at
REF edge n, each step at edge k gives the normalised response

    y(n) = 1 − (x(k + n) − x_b)/s,   n = 0 .. 189,   x_b = mean of x over the 8 edges before k

(0 at the step, 1 once the DCO has followed), and the eight are averaged. The tracking code's
quantisation keeps the locked phase wandering by a few hundredths of a UI, which moves one
response's tail by up to a tenth of the step; the mean is read in two ways.

| reading | procedure | what it gives |
|---|---|---|
| the built loop, identified (rows) | `modelrun::identify` | the loop as built: positional PI filter, DCO `x^lat·(x + x²)/2/(1 − x)` (the code registered on a REF falling edge acts for the second half of its cycle: `lat` + ½ cycles of latency, design review L13 and V5), with proportional and integral gains `gp·alpha`, `gi·rho` (relative to the plan's alpha and rho) fitted to `y` by least squares (17 × 17 log grid over 0.2 .. 5, then golden-section searches) for `lat` = 0, 1, 2, the nearest kept; its −3 dB frequency and peak of `|H|`; the bench fails when the fit's rms gap exceeds 0.08 of the step |
| `|H|` read directly | `modelrun::transfer` | `H(f) = Σ h(n)·z⁻ⁿ + (y_f − y(M−1))·z⁻ᴹ`, `h(n) = y(n) − y(n−1)`, `z = exp(j2πf/f_ref)`, `y_f` the mean of the last 16 samples; −3 dB point of `|H|/y_f` (log grid, 400 points a decade, then bisection) and its peak (grid, then golden-section search) |

The identified loop is robust to the wander (its two gains are set by the whole transient); the
direct reading is printed beside it (`model.bw_direct_mhz`, `model.peaking_direct_db`) and
moves by up to ~20% with the wander at 0.3 UI. At g = 1 the built loop is 5.42 MHz and 1.35 dB
(`built-plan`), between loopgain's L = 0 (5.14 MHz) and L = 1 (5.77 MHz).

Tests (`tests/modelrun.test`): `transfer` on loopgain's step responses gives their figures (plan
loop at L = 1: 5.77 MHz, 1.41 dB; L = 0 and gain 0.8 within 0.05 MHz and 0.015 dB); alpha doubled
gives more than twice the bandwidth, rho doubled its larger peaking; a response read at half the
step, one still moving, a short or garbled one fail. `identify` finds gains 0.8 and 2 (and 2 and
0.8, swapped) with their bandwidth and peaking (rho doubled peaks above 2.5 dB), reads a loop of
a whole cycle of latency within 7% and 0.1 dB, finds one more register stage (2.5 cycles), and
fails on a garbled or short response or a gain outside its range.

Lock before the steps is `lock::verdict` (`tcl/lock.tcl`) over the 40 REF cycles before the
first step, with the logic's log and the REF and DCO edges of the phase log. The bench prints
`model.bw_mhz` and `model.peaking_db` (identified) at both words (each value judged by the rows),
again as `bw16_mhz`, `bw8_mhz`, `peaking16_db`, `peaking8_db`, the word-8 run's other figures
with the prefix `w8_`, the latency found (`model.latency_cycles`),
the gains `model.gain_p`, `model.gain_i` (1 = the plan's filter at the loop gain the
normalisation aims at), the fit's rms gap, the direct reading, the cycles
at a tracking rail during the responses, the lock figures and `cpu_min` (its ngspice runs,
characterisation included).

The transistor loop bench compares its ten cycles with the same step on this model
(`modelrun::run` with `start_offset_ppm`, the DCO trimmed to the transistors' measured frequency
offset at the preset codes, and `start_phase_ui`, the DCO's phase behind its lock point at the
re-zero).

![model: response to REF phase steps, the run of the plot's title](loop_behav.png)

## Lock measurements
`tcl/lock.tcl` (tests in `tests/lock.test`, inputs in `tests/cases/lock_*.dat`) holds the plan's
lock and power definitions ("Measurement definitions") as procedures on crossing times:
`lock::dt ref clk`, `lock::periods ref clk`, `lock::unwrap ref clk`, `lock::settle ref clk`,
`lock::freq_error ref clk N`, `lock::lock ref clk N`, `lock::window_mean t v t0 t1` and
`lock::power_mw ref t i vdd`. Its header states each definition, including the unwrap: dt_n
is moved by whole local DCO periods (the clk_out period the REF edge falls in) to lie within half a
period of the unwrapped dt_(n−1). A run that is not settled reports `settle_cycles` equal to its
number of REF edges, never a small number, and `locked = 0`. `lock::power_mw` averages over
the run's last 8 REF cycles; its figure stands for the locked power only beside `locked = 1`.
