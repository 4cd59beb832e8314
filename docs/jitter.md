# Jitter budget

The random jitter of the locked loop at 4 GHz, integrated from 100 kHz to 100 MHz at the slow
corner (rows `jitter` and `jitter_stretch`). ngspice has no periodic noise analysis and its
devices are silent in transient, so this figure is an estimate: the DCO's noise from its
simulated impulse sensitivity and its devices' noise at frozen points of its cycle, the TDC's
and the tracking step's quantisation from their steps, each carried to the output by the
linear loop model. No noiseless run is read as jitter. The row's figure is in the datasheet's
results table (bench `jitter`), each source's part in the bench's output; this document gives
the method.

Bench `jitter` (`bench/jitter.tcl`, run by `signoff` at ss), arithmetic in `tcl/jitter.tcl`,
tests in `tests/jitter.test`.

## Sources

| source | from | to the output |
|---|---|---|
| ring, white | each ring node's Norton current noise at its frozen points (`.noise`, all devices but their 1/f parts) and the node's impulse sensitivity: `S_phi = mean_x[h_k(x)^2 N_k(x)]/(2 pi f)^2`, summed over the nodes | DCO phase, high-passed: `1/(1 + G)` |
| ring, flicker | each device's 1/f part (`K/f`) at the same points, through its own mean of `h_k(x) sqrt(K(x))` over the cycle (devices independent): `S_phi = sum (mean h sqrt K)^2/(2 pi f)^2/f` | `1/(1 + G)` |
| bias | the bias's noise on `vbn` and `vbp` (`.noise` of the running bias with the ring held at points of its cycle, averaged) times the ring's frequency sensitivities to them, measured in the same transient: `S_phi = S_f/f^2` | `1/(1 + G)` |
| TDC | the fine step `delta` (white, `delta^2/12` a REF sample) | `G/(1 + G)` |
| tracking step | the DCO's tracking step `K_DCO` (white, `1/12` of a code a REF cycle, held for the cycle) | `P/(1 + G)` |

`h_k(x)` is the phase advance (rad) per coulomb put into ring node `k` at phase `x` of the
cycle: the impulse sensitivity function `Gamma_k(x)/q_max` of Hajimiri and Lee ("A general
theory of phase noise in electrical oscillators", the cyclostationary form), with `q_max`
taken out, so that it multiplies the node's noise current directly. The white part uses its
rms weighted by the noise at each phase; the flicker part its mean (`Gamma_dc`) weighted by each
device's noise amplitude. Phase noise scales with the carrier squared: the DCO's figures are
read at the frequency the run reached and carried to 4 GHz.

The bias's noise moves every stage at once, so it is taken as frequency noise of the whole ring
(the frequency's sensitivities to `vbn` and `vbp` times the noise of each, added with their
correlation in one noise output), not node by node; in the ring's frozen points `vbn` and `vbp`
are held, so no device is counted twice.

## Loop

The built loop of `modelrun::built` (`docs/loopgain.md`): `x = exp(-j 2 pi f/f_ref)`, filter
`D = alpha + rho/(1 - x)` at the logic's register defaults (alpha 368/4096, rho 9/4096), the
normalised loop gain `g = 1` (the normalisation sets it at every corner), the gear off (tracking),
the code registered on REF's falling edge: `P = (x + x^2)/2/(1 - x)`, `G = g D P`. The tracking
code is the filter's output truncated to a whole unit: the logic applies no sigma-delta in
tracking (its first-order sigma-delta acts only in the code-density calibration), so the step's
quantisation enters unshaped (`tf2 code` takes an order for a shaper, 0 as built). The integral
of each density runs on a grid of 60 points a decade, exact for a power law between points.

## Bench `jitter`

| step | what | cost |
|---|---|---|
| codes | `dcochar::measure`'s procedure, each of its two runs cut into decks side by side (`jbench::codes`): the band ladder (acquisition 15, tracking 16; acquisition 0 and tracking 0 at the top band) in four decks, the period fit and the preset; then the preset with acquisition -1 and +1 and with tracking 12 and 20, in three decks beside the Vernier run; the memory and supply points left out | a third of the wall time |
| bias point | the bias alone (`.op`): `vbn`, `vbp` for the transient's start | small |
| kicks | one transient of the bias and the DCO on transistors (the DCO's lines at the top level, read from `spice/dco.sp`, so that its nodes can be reached), bank lines and en through kit INVx1 as the logic drives them, `ck` loaded as in bench `dco`, trap, T/100 steps: the bias from its operating point, the ring's en at 20 ps; windows of five cycles of the settled ring, then with `vbn` and then `vbp` stepped by +10 and -10 mV in series with the bias's outputs, the settled ring again (sensitivities: `f = f0 + Kn vbn + Kp vbp` by least squares over the six windows, on the mean of `vbn` and `vbp` measured at the ring in each, so that `vbp`'s own slow settling after the start counts as what it is); then 40 kicks of 1 fC (a 10 ps pulse), each ring node in turn, two cycles apart, the five nodes at eight phases each | about a third |
| fit | every crossing of every ring node, both ways: `t = o_class + n T + a u^2 + sum of the steps before t`, by least squares, the cycle after each kick left out; the step of each kick gives `h`; its phase is read against the kicked run's own rising edges at `n1` | |
| frozen points | the ring's node voltages (and `vbn`, `vbp`) at each kick's phase, from the last whole cycle before the kicks; one `.noise` a point (every ring node, `vbn` and `vbp` held by sources, the hold current of the kicked node as the output through a noiseless transresistance), per-device parts at 1 MHz (1/f) and at the DCO's frequency (white); then the bias running, the ring held at eight even phases, the output `Kn v(vbn) + Kp v(vbp)` in Hz (noiseless controlled sources) from 10 kHz to 1 GHz; the ring's points in three decks of consecutive kicks and the bias's deck, side by side; each ring node's sample at a phase is read from the deck of that kick | the rest |

The noise decks use the default sparse solver (KLU breaks `.noise`) and a 1 Tohm shunt at every
node (their DC solutions took many gmin steps without it). The TDC's fine step comes from a
short run of the Vernier line alone with its arbiters (slow input launched about four steps ahead,
each input through a kit buffer from 100 ohm): the slope of the lines' edge lead over stages 1 to 8,
as the TDC bench's pre-run reads it (`tdcchar::vstep`); a whole TDC run here would double the cost.
It runs beside the codes' second decks. Workers: at most four, one ngspice each, one thread, one
run folder each (`bench/jitter.tcl job KIND DIR`).

The bench prints `rj_rms_ps` (the row), each source's part (`rj_dco_white_ps`,
`rj_dco_flicker_ps`, `rj_dco_bias_ps`, `rj_tdc_ps`, `rj_trk_ps`), the free-running DCO's phase
noise at 1 MHz (`dco_l1mhz_dbc`), the tracking step, the sensitivities, the kicks' fit residual,
the ring's drift between the first and last settled windows, and `cpu_min`; as comment lines the
sensitivity per node (rms and mean of `h`) and the devices that carry the ring's flicker term.
It writes `phase_noise.png` in its run folder.

## What is estimated and what is not

- Estimated: the whole figure. The noise is the kit's device noise at DC operating points
  frozen along the cycle (no periodic analysis); the internal nodes of each stage take their DC
  values at the frozen ring voltages, not their transient ones.
- The quantisers are taken as white, independent of the signal; in a locked integer-N loop
  without dither they can form limit cycles that this does not describe.
- The loop is linear: no clamp at the tracking rails, no acquisition stepping, gain exactly
  normalised.
- Not included: supply and substrate noise, REF's own phase noise, the output buffer and duty
  corrector, the retimer's and the TDC's arbiters' noise, mismatch, extraction.
- DCO noise above half the REF rate is not folded by the loop's sampling.

![phase noise at 4 GHz by source, slow corner (bench jitter, schematic; an estimate)](phase_noise_ss.png)

`docs/phase_noise_ss.png`: the output phase noise of each source and the free-running DCO's,
from a run of bench `jitter` at ss (its `phase_noise.png`).
