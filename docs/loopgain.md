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
figures (`tests/loopgain.test` holds both: `plan-latency`, `plan-nominal`). The logic updates the
bank codes on the REF falling edge after the sample, half a REF cycle later; the plan counts that
as one REF cycle of latency and so does this model, which is the more delay of the two (a
fractional delay is not modelled here).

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
circuit simulation; 0.2 s of CPU). alpha = 2⁻⁴+2⁻⁵+2⁻⁸ = 0.09765625, rho = 2⁻⁹+2⁻¹¹ =
0.00244140625 (the logic's values), latency 1 REF cycle, f_ref = 250 MHz.

| case | g | alpha, rho | bw_mhz | peaking_db | pole_max |
|---|---|---|---|---|---|
| tracking | 0.8 | plan | 4.6405 | 1.6531 | 0.95757 |
| tracking | 1.0 | plan | 5.7710 | 1.4131 | 0.96103 |
| tracking | 1.2 | plan | 6.9989 | 1.2418 | 0.96667 |
| acquisition gear | 1.5 | ×4, ×16 | 56.3870 | 8.2329 | 0.89332 |
| increment form (before R1) | 1.0 | plan | — (unstable) | — | 1.06063 |

Against the plan: 5.8 MHz and 1.4 dB at g = 1 hold (5.771, 1.413); ±20% of loop gain keeps
4.64–7.00 MHz and ≤ 1.65 dB (the plan: 4.6–7.0 MHz, ≤ 1.7 dB); the gear's largest pole at +50% is
0.8933, which is the plan's 0.89 to two figures, not below it. The specification's row (6 MHz
±30%, 4.2–7.8 MHz, ≤ 2 dB) holds at all three tracking gains in this model. The gear peaks 8.2 dB
at +50% gain; it runs only during acquisition, and its figure of merit in the plan is the pole
radius. The plan's rounded words alpha 0.098, rho 0.0024 give 5.770 MHz and 1.386 dB
(`plan-rounded`).

These are figures of the linear model: no TDC or tracking-step quantisation, no clamp at the
rails, gain error only as the factor g. The model rows `loop_bandwidth` and `loop_peaking` come
from the ngspice model at every corner, which this does not replace.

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
