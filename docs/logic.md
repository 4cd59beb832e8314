# Loop logic

The loop logic (`rtl/`, top `adpll_ctrl`) runs in the REF domain at 250 MHz, every register on
REF's falling edge. Each falling edge it captures the TDC code and the DCO count that the analog
blocks hold from their conversion until the next `rrd`; in the next cycle it decodes the TDC, forms
`eps` and the phase error, multiplies the phase error by the two gains and registers new bank
codes at the following fall: the loop has 1.5 REF cycles of latency from the sampling edge (design
review L13, V5). The phase error itself, registered on that edge, feeds the sequencer and the lock
detector. Every constant that changes only at calibration, at a start or on a word change
(`N delta/T_ref`, `K_cf N delta/T_ref`, `k(N)`, `k(N) alpha`, `k(N) rho`, the table's products) comes
from one shared shift-add unit, never from a per-cycle multiplier (design review W1); a start or
a word change waits until the gains of its word stand (W2). A register block on the tile's bus
clock holds the word, presets, gains, thresholds, overrides and the calibration results. A cold
start calibrates band, acquisition code, the TDC's period scale, K_cf and (c, parity) offsets, and
the DCO gain by itself; a preset start takes codes and constants from the registers. A table holds
band, acquisition code and integrator for each word 8..16; the tile's power manager changes the
word by a request toggle, and the logic answers with an acknowledge toggle once the new word has
passed the lock test (design review R9, S1, S2, S5).

| block | file | what |
|---|---|---|
| top | `adpll_ctrl.sv` | the blocks below and the code capture |
| word crossing | `word_xing.sv` | the manager's word and request toggle into the REF domain, refusal, acknowledge toggle |
| table and gains | `word_table.sv` | band, acquisition code and integrator of words 8..16 (filled, loaded, refreshed while locked, the drift added to every entry); the gains of the word in use; the jobs of the serial unit |
| serial unit | `mul_serial.sv` | signed product, radix-4 Booth, two digits a cycle, the product taken on its last edge |
| registers | `adpll_regs.sv` | bus-clock registers (below); status bits into the bus domain through two flops |
| synchroniser | `sync2.sv` | `CTRL.start` into the REF domain |
| sequencer | `adpll_seq.sv` | start-up, band and acquisition search (at every word for the table), DCO gain and TDC period normalisation, word change, gear, acquisition stepping |
| code density | `tdc_cal.sv` | K_cf from the share of each coarse bin's samples in its whole Vernier codes, then the ten (c, parity) offsets from the mean Vernier count of each bin |
| frequency error | `freq_meas.sv` | sum of the phase error's change over a window: `W (N - f/f_REF)` UI |
| divider | `div_serial.sv` | restoring division, one bit a cycle, for k, the step ratio and `delta/T_ref` |
| TDC decode | `tdc_decode.sv` | `docs/design.md`, "TDC: code definition"; the code `D` and its fine part |
| phase error | `phase_det.sv` | `eps = C K_cf delta/T_DCO + (64 f - off) delta/T_DCO`, `phi_E = R_R - R_V + eps - 1/2`, wrap +-16 UI, re-zero by whole cycles |
| filter | `pi_filter.sv` | `k alpha phi_E`, `k rho phi_E`; positional type-II PI (design review R1), integrator load and acquisition-step adjust |
| lock | `lock_det.sv` | lock and loss of lock |
| encoder | `bank_enc.sv` | tracking thermometer, `trk[i] = 1` for `i < code` |

## Pipeline and latency

REF rises at 0 (the TDC and the counter sample), falls at 2 ns; cycle 4 ns.

| edge | time from the sample | registers |
|---|---|---|
| REF's fall | 0.5 cycle | codes `m qm qr q` and the TDC mode captured (they settle by 1.6 ns at ss, word 8) |
| next fall | 1.5 cycles | bank codes (`fine`, integrator) from decode, `eps`, `phi_E` and the two gain products; `phi_E`, `D`, `q`, `C` registered |
| the fall after | 2.5 cycles | sequencer and lock detector act on that `phi_E` (their windows wait `SEQ.settle` + 2) |

The one-cycle path: decode (`C = 5P + c`, `f`, the offset) feeds two products side by side,
`C (K_cf delta/T_DCO)` and `(64 f - off) delta/T_DCO`, whose sum is `eps` (no product of the code
waits for another; coarse mode: `(C + 1/8) K_cf delta/T_DCO`); `phi_E` is one more sum; `phi_E`,
held within ±8 UI, feeds `k alpha phi_E` and `k rho phi_E` side by side; the tracking code is one
sum `I + k rho phi_E + k alpha phi_E + 1/2` (or `I + k alpha phi_E + 1/2` with the integrator
held at a rail), bounded to 0..32. Beyond 8 UI either term already rails the code; only the
integrator's step is held there.

## The serial unit and its jobs

One signed multiplier (`mul_serial.sv`) takes two radix-4 Booth digits of its second operand a
REF cycle from the top; a product of `2 np` digits is ready on its `np`-th edge, where the job
takes it and starts the next. `word_table.sv` runs one job at a time, in this order of priority.

| job | when | products (digit pairs) | cycles |
|---|---|---|---|
| entry load | a word change's re-zero state | a searched entry `s k_N` (6), `I = s k_N N / 2^16` (2); an entry from the registers `I = s 2^20/N` (5); then one acquisition step a cycle while `I` lies outside 8..24 (the loop's hysteresis) | 9 or 6, + steps |
| gains | any input moved: word in use, start word, k, the entry's k, `delta/T_ref`, K_cf, alpha, rho | `N delta/T_ref` (2), `K_cf N delta/T_ref` (3), then `k(N)`: the entry's own, or for an entry from the registers at a word other than the start word `k FCW^2` (3) and `k FCW^2 2^20/N^2 / 2^20` (4); `k(N) alpha` (4), `k(N) rho` (4) | 17, or 25 |
| fill | the start-up search's end at a word, after its gain windows | `g = x 2^20/N / 2^16` (5), `I = 16 + k_N facc/16` (6), `s = I g / 2^18` (6) | 17 |
| zero-error code | before the code density | `8 + k facc/64` (6) | 6 |
| refresh | 64 cycles of `rf_ok` | `ratio dA` (2), its `g` part (6), `s = I g / 2^18` (6); the drift `s + (ratio dA) g - s_entry` added to each other entry, one a cycle | 15, and 9 |

A pass of the gains starts again from its first product when an input moves during it. The
geared gains follow the held ones by a saturating doubling a cycle (the gear's shift, one bit a
cycle), or at once when the gear is off. `gains_ok` (STATUS.gains) is high when the last pass
belongs to the inputs as they stand and the gear's shifts are taken; `inv_ok`, after the first two
products, lets the sequencer's frequency windows run (a window's ends read `eps`). Every wait that
depends on the gains reads `gains_ok`: the preset start's re-zero, the re-zero after a word change,
and the entry fill, which takes `k(N)` of its own word (design review W2, W3).

In the loop's transistor and model decks REF stands still until the analog blocks have settled;
the d_cosim wrapper gives the idle logic 64 REF edges after its register writes, as REF would give
while firmware waits, and then writes `CTRL.start`, so that the re-zero lands on REF's fall
`START_CYC + 1` counted from reset as before.

## Ports

| port | dir | width | what |
|---|---|---|---|
| `clk_ref` | in | 1 | REF, 250 MHz; the logic acts on its falling edge |
| `rst_n` | in | 1 | asynchronous reset, active low, of both domains |
| `bus_clk` | in | 1 | the tile's register bus clock (asynchronous to REF) |
| `bus_we`, `bus_addr`, `bus_wdata` | in | 1, 6, 32 | register write, on `bus_clk`'s rising edge |
| `bus_rdata` | out | 32 | read data of `bus_addr` (combinational) |
| `m`, `qm`, `qr`, `q` | in | 4, 5, 8, 5 | held TDC code (Gray rotation count, coarse arbiters, Vernier arbiters) and DCO count |
| `band`, `acq`, `trk` | out | 6, 5, 32 | DCO banks in logic sense (larger = faster); tracking as a thermometer |
| `en`, `fine_en` | out | 1, 1 | bias and DCO on; TDC fine mode |
| `lock`, `lol`, `settled`, `cal_fail` | out | 1 each | status (below); `settled`: locked at the word asked for, no request open |
| `pm_word`, `pm_req` | in | 5, 1 | the power manager's word and request toggle (any clock; the word held until `pm_ack` equals `pm_req`) |
| `pm_ack` | out | 1 | acknowledge toggle: equals `pm_req` once the word has passed the lock test, or at once for a refused word |
| `wstat` | out | 2 | 0 none, 1 change in progress, 2 last word refused, 3 request waiting for calibration |
| `word` | out | 5 | word in use |
| `phi_e`, `fine` | out | 17, 6 | observation: phase error (Q5.12 UI), tracking code |

Each bank output drives a kit inverter whose output is the analog bank line (high connects a
capacitor), so `fine` ones on the logic side leave `32 - fine` tracking capacitors connected.

## Registers

Word addresses, 32-bit data. The configuration resets to the values below (the defaults; no
elaboration parameter sets them) and is written while `CTRL.start` is low: the REF domain reads it
as quasi-static levels, and only `CTRL.start` crosses through a synchroniser.

| addr | name | fields (bits) | reset value |
|---|---|---|---|
| 0x00 | CTRL | start (0), preset (1), gear_off (2), hold (3), coarse (4), acq_off (5), fill (6): search every word at start-up | 0 |
| 0x01 | WORD | N (4:0) | 16 |
| 0x02 | CODES | band (5:0), acq (12:8), trk (21:16): preset codes | 32, 16, 16 |
| 0x03 | GAINS | alpha (11:0), rho (27:16), Q0.12 | 368 (2⁻⁴+2⁻⁶+2⁻⁷+2⁻⁸), 9 (2⁻⁹+2⁻¹²) |
| 0x04 | GEAR | cycles (7:0), proportional shift (11:8), integral shift (15:12) | 24, 1, 3 |
| 0x05 | LOCK | lock threshold (15:0), loss-of-lock threshold (31:16), Q4.12 UI | 256 (1/16), 1024 (1/4) |
| 0x06 | KCF | K_cf = t_s/delta (10:0), Q3.8: preset, and the cold start's seed | 1116 (4.36) |
| 0x07 | TREF | delta/T_ref (27:0), Q0.28: preset, and the cold start's seed | 369099 (1/727.27) |
| 0x08 | K | k = f_REF/K_DCO (19:0), Q12.8: preset | 45714 (178.6) |
| 0x09-0x0d | OFF0..OFF4 | off(c, 0) (9:0), off(c, 1) (25:16), Q4.6 signed, c = 0..4: preset, and the cold start's seeds | 64 (1.0) each |
| 0x0e | OFF_R0 | first-rotation offset (9:0), Q4.6 signed: preset and cold start (not calibrated, below) | 0 |
| 0x0f | SEQ | bias cycles (7:0), start cycle (15:8), settle cycles (23:16) | 8, 2, 2 |
| 0x10 | KLIM | k_min (15:0), k_max (31:16), integer | 16, 4000 |
| 0x11 | REACH | error beyond reach at a bank end (15:0), Q4.12 UI a REF cycle | 2048 (1/2) |
| 0x12 | RATIO | acquisition LSB in tracking LSBs (15:0), Q8.8: preset and fallback | 4389 (17.14) |
| 0x13-0x1b | TABLE8..TABLE16 | band (5:0), acq (12:8), trk (21:16): table entries of words 8..16 without `fill` (the start word's from CODES) | 32, 16, 16 |
| 0x20 | STATUS (read) | lock (0), lol (1), cal_fail (2), cal_done (3), gear (4), settled (5), gains (6): the gains follow the registers, state (11:8), fail cause (15:12), band (21:16), acq (28:24) | |
| 0x21 | CODE (read) | tracking code (5:0) | |
| 0x22 | CAL_K (read) | k in use (19:0), Q12.8 | |
| 0x23 | CAL_RATIO (read) | acquisition step ratio in use (15:0), Q8.8 | |
| 0x24 | PHI (read) | phase error (16:0), Q5.12 | |
| 0x25 | CAL_TREF (read) | delta/T_ref in use (27:0), Q0.28 | |
| 0x26 | CAL_KCF (read) | K_cf in use (10:0), Q3.8 | |
| 0x27 | WSTAT (read) | word in use (4:0), `wstat` (9:8), req (12) and ack (13) as the REF domain has them | |

Overrides: `gear_off` holds the acquisition gear off (the bandwidth step of the model, design
review V3); `hold` freezes the filter and the codes (open loop); `coarse` keeps the TDC in coarse
mode; `acq_off` stops acquisition stepping. Fail causes: 1 band out of reach, 2 DCO gain not
positive, 3 k outside [k_min, k_max], 4 delta/T_ref outside half to twice its seed, 5 no four
slips within 2047 cycles, 6 the code density saw no four sweeps within 24575 cycles, 7 K_cf outside
half to twice its seed (or 8 and above), or no sample in a whole Vernier code, 8 a word 8..16
beyond reach in the table's search (causes 2 and 3 also stand for a word's gain windows there).
CAL_K reads k of the cold start's windows at the start word; with the table searched each word runs
at its own k (below).

## Sequence

| state | code | what | leaves |
|---|---|---|---|
| idle | 0 | outputs at the registers (`en` = `CTRL.preset & CTRL.start`); the table takes the TABLE registers | `start` seen: preset, at REF cycle `SEQ.start` or later, straight to the re-zero (with `fill`: to bias and the table's search); cold, to bias |
| bias | 1 | `en` high, band 32, acquisition 16, tracking 16, coarse mode | after `SEQ.bias` cycles |
| band search | 2 | binary over 6 bits, each trial measured (below) | after bit 0 |
| band check | 3 | bands b-1, b, b+1 measured; the least error wins (design review L5) | to fail (cause 1) at band 0 or 63 beyond reach, else on |
| acquisition search | 4, 5 | the same over 5 bits, then a-1, a, a+1; the least error wins | |
| TDC period | 13, 14 | fine mode, tracking 32; four slips, then delta/T_ref (with the seed offsets) | to fail (causes 4, 5) |
| DCO gain | 6, 7, 8 | errors at tracking 8 and 24 over 64 cycles each, then at tracking 8 with the acquisition code one up (down at 31), then k | to fail (causes 2, 3) |
| step ratio | 9 | acquisition step in tracking LSBs | |
| code density | 15 | the DCO 1/256 UI a cycle fast; a sweep for each bin's extreme codes, three more for K_cf; K_cf, then the offsets | to fail (causes 6, 7) |
| TDC period | 13, 14 | again, with K_cf and the offsets found | to fail (causes 4, 5) |
| table search | 2..8 | with `fill`: the band and acquisition searches at each word 8..16 in turn, coarse mode, then at the chosen codes the DCO gain's two windows in fine mode and k; each word's entry from its least error and its own k (below) | to fail (causes 8, 2, 3), else to the re-zero with the start word's entry |
| re-zero | 10 | tracking 16 (or the entry's code), fine mode, `SEQ.settle` cycles (at least two); then `R_R` re-zeroed, the integrator and the code loaded with the preset code or the entry's integrator (no step on that edge), the filter steps from the next edge with the gear | tracking |
| tracking | 11 | filter every cycle; gear for `GEAR.cycles` from the re-zero and again after a loss of lock; acquisition stepping; lock detection; table refresh; a request taken | `start` low: idle; a new word: re-zero |
| fail | 12 | `cal_fail` high, the DCO held at the band and acquisition code found, tracking 16 | `start` low: idle |

Each measurement sets its codes, waits `SEQ.settle` cycles, then sums the phase error's change
over 16 cycles: `facc = W (N - f/f_REF)` UI, exact while the DCO lies within 16
UI a REF cycle of `N f_REF` (the search never visits a band beyond 31 counts a cycle). A trial
band keeps its bit when `facc > 0` (the DCO slower than `N f_REF`). The frequency error needs no
TDC constant beyond its sign and rough size, so the search runs in coarse mode on the seeds.
The TDC's period is measured before the gain windows, because a window's error sum reads eps at
both ends: with a seed far off, k would be off too.
The gain's and the step ratio's windows run 80 cycles and read each end as the mean of 16
running sums, 64 cycles apart: the same `facc` for `W = 64`, with each end's TDC error averaged
over the phase the DCO sweeps in 16 cycles 8 tracking LSBs off (0.7 UI at 4 GHz, 0.2 at 2 GHz).

## Per-word table and word change

| step | when | what |
|---|---|---|
| request | manager | holds `pm_word`, toggles `pm_req`; sends no new request until `pm_ack` equals `pm_req` |
| seen | second REF fall after the toggle | the word taken from `pm_word` (it has stood a cycle since the first flop saw the toggle); `settled` falls; a word outside 8..16 is refused there: `pm_ack` follows at once, `wstat` 2, nothing else changes |
| wait | calibration, re-zero, idle, fail | `wstat` 3; the request is taken in tracking |
| take | tracking, no refresh in progress (at most 24 cycles) | the new word in use, the gear on, to the re-zero state; the same word again: nothing reloaded |
| load | the serial unit's entry load (9 cycles, 6 from the registers, and a cycle an acquisition step) | band, acquisition code and tracking code of the entry to the DCO |
| gains | the serial unit's pass at the new word (17 cycles; 25 for an entry from the registers) | `N delta/T_ref`, `K_cf N delta/T_ref`, `k(N)`, `k(N) alpha`, `k(N) rho`, then the gear's shifts |
| re-zero | with the gains, and `SEQ.settle` edges after the load | `R_R` re-zeroed by whole cycles only, the integrator loaded from the entry (clamped to 0..32), the filter steps with the gear from the next edge; the lock detector starts again |
| gear | from the take | `GEAR.cycles`, then ends on the first cycle with phi_E within the lock threshold (no kick from the gear's end), at most 255 cycles |
| answer | the new word's lock (32 cycles within 1/16 UI) | `pm_ack` toggles to equal `pm_req`, `settled` rises, `wstat` 0 |

During a change (take to answer) the rail rule of the loss of lock is suspended, and the phase
rule waits for the new word's lock, as after the start. Acquisition stepping works in the gear
then, on the integrator rather than the code (the geared proportional term swings the code),
with the integrator's tests a cycle old (registered: they stay off the filter's adjust path).
Re-zeroing by whole cycles leaves the fraction to the gear, so the loop settles with `eps` mid-way
between the retimer's wraps (design review S5; every change in the logic bench checks it).

The gain: each word runs at its own `k(N) = f_REF/K_DCO`, measured by the table's search with
the cold start's gain windows at the codes chosen for that word (`k = 2^30/x`, `x` the error
difference between tracking 8 and 24 over 64 cycles, Q.12 UI) and kept with the entry. The ring's
tracking step does not add a fixed period: between its 2 and 4 GHz codes it loses far less than
the factor 4 in Hz that a fixed period would give (bench `model`, `trk_hz_ratio_8_16`), so no rule
from one word's k serves the others (design review W5). An entry from the registers (no search)
carries no k; a word change onto it takes `k(FCW) (FCW/N)^2` from the start word's k, with
`2^20/N^2` rounded. `delta/T_ref` serves every word (design review R8).

The table: an entry is band, acquisition code, `k_N`, `g = 2^26/(N k_N)` (as `16 x/N`, 20 bits)
and `s = I g / 2^18` (28 bits), the integrator as a frequency, so that one drift
moves every entry's `s` by the same amount whatever its word's gain. Filled by the search at every
word (`fill`; `I = 16 + k_N facc/16` from the chosen codes' 16-cycle window), else from the TABLE
registers and, for the start word, CODES (`k_N = 0`, `g = 1024 N`, `s = I N / 2^8`). While tracking
after a lock, out of the gear, with no loss of lock and no request open, every 64 cycles the
current word's entry takes the loop's acquisition code (not its band) and `s = I g_c / 2^18`
at the loop's codes, and the change of `(I + ratio dA) g_c / 2^18` since the last refresh (`dA`
the acquisition steps the loop took since) is added to every other entry: word N moves by
`d N k_N / (N_c k_c)` tracking LSBs for `d` at the word in use (the same relative frequency;
design review S1, R10). A load reads `I = s k_N N / 2^16` (from the registers `s 2^20/N / 2^12`)
and steps the acquisition code up (down) by the measured ratio while `I` lies beyond 24 (under 8),
with the loop's hysteresis. The first refresh after a load only records (the loaded entry's own
error is not drift).

## Calibrations

| constant | how | result |
|---|---|---|
| band, acquisition code | binary search in coarse mode, 16-cycle frequency windows, ±1 neighbour check | codes of least frequency error at tracking 16 |
| k = f_REF/K_DCO | `x = facc(8) - facc(24)` over 64 cycles: `k = 16 · 64 / x` (Q12.8 by one division) | k of the band in use (per cold start) |
| acquisition step ratio | fine mode, a third gain window: `dA = facc(a, 8) - facc(a+1, 8)` (tracking 8, acquisition a and a+1; a-1 and the sign turned at 31) against the gain's `x`: `16 dA / x` (Q8.8 by one division; the register's value if `dA` is not positive or the quotient is 256 or more) | tracking LSBs the integrator moves at an acquisition step |
| delta/T_ref | DCO at tracking 32 (8 to 24 tracking LSB off after the acquisition search), fine mode; at each slip (a cycle counting N±1 edges) the code jumps by one DCO period less that cycle's drift, taken from the cycle before: `delta/T_ref = 4 / (N Σ jumps)` over four slips; measured with the seed offsets, then again with the calibrated ones | the TDC's period scale, used at every word (design review R8) |
| K_cf = t_s/delta | the DCO at `8 + k facc(8)/64 + k/256` tracking LSB, its fraction by a first-order sigma-delta on the code: 1/256 UI a cycle fast, so the TDC's input falls by T_DCO/256 a cycle and wraps once in 256 cycles; the codes just before and after the first slip mark the two bins the sweep covers in part; over the next sweep each whole bin records its least and greatest Vernier count; over three more, `A` sums for every sample in a whole bin the count of that bin's interior codes (strictly between its extremes, each one whole delta wide) and `H` counts the samples that fell in one: `K_cf = A / H` (Q3.8 by one division) | the mean bin width in mean Vernier steps |
| off(c, parity) | the same four sweeps: each whole bin's samples give `off = mean(f) - K_cf/2` with the K_cf just found | each bin's code centred; a bin never filled keeps its seed |

The slip normalisation measures the code's span of one DCO period as the decode gives it, so a
seed K_cf that is off scales the jumps alike and the product `K_cf · delta/T_ref`, which sets the
TDC's gain in the loop, comes out right whatever the seed (logic bench case `tdc-seeds`); K_cf
itself sets the code's linearity across each coarse boundary, and is calibrated between the two
period measurements. A count of samples in a bin against those in one Vernier code was tried
first and came out 11% low: the sweep then stepped 2.4 ps a cycle, t_s/10, so every bin of the
model's even ring was sampled at the same places in every sweep and the one-code count was off by
the same sample everywhere. As built the step is T_DCO/256 (0.09 to 0.5 delta over the corners
and words 8..16, t_s/s = 12 to 37 samples a bin); each bin crossing's counts are off by at most
one sample at each end of the bin and of its interior codes, and over three sweeps of 9 to 20
whole bins those errors average: a sweep model (a scratch script, not kept) with the corners' TDCs (t_s/delta 3.4 to 4.4,
T_DCO/delta 24 to 128), stage delays spread ±3%, offsets ±0.5 fine steps and the zero-error code
off by the gain windows' quantisation gives a standard error of 0.4 to 0.9% and at most 3.7% in
100 runs a corner. The sigma-delta keeps the sweep's length at 256 cycles at every word and
corner; the code density takes about 1650 REF cycles (a partial sweep, four sweeps, eleven
divisions of 41 cycles), and a cold start locks at about 2700 (logic bench, 4 GHz).

The first rotation's offset `off_r0` is not calibrated; the register's value stands. The decode
applies it only to a code with P = 0, a TDC input shorter than five stage delays (177 ps at ss),
and RRD is the retimer's second flop: the input is at least one DCO period plus the retimer's
delay less the ring's start, 250 ps or more at words 8..16, so P >= 1 in fine mode.
Every lock case of the logic bench counts the codes with P = 0 in the fine-mode states (none),
and so does the model bench (`first_rotation_codes`).

Acquisition stepping (design review R10, L7): when the tracking code stays at 24 or above (8 or
below) for 16 cycles outside the gear, and the code less (plus) the step ratio lands outside the
other rail's quarter, the acquisition code steps by one toward the rail and the integrator moves
by the ratio the other way on the same edge, so the tracking code moves with the acquisition
code. The ratio's window spans what a step replaces (tracking 8 at a+1 against 8..24 at a), so
the frequency's curvature cancels, and the window ends are read in fine mode, averaged, 64 cycles apart. A
ratio read high leaves the DCO slow (fast) after a step up (down), the same sense as the phase
error of the drift that caused the step; read low, it works against it. A first version read
the ratio from the 16-cycle coarse-mode neighbour windows of the acquisition search (about 3%
off): under a 3% ramp over 1000 REF cycles, which alone holds `phi_E` at rate/rho = 0.22 UI,
the overshoot took `phi_E` past 1/4 UI for 10 cycles.

## Lock and loss of lock

`lock`: |phi_E| < 1/16 UI for 32 cycles in a row. `lol`: armed by the first lock; |phi_E| > 1/4 UI
for 8 cycles in a row, or the tracking code at 0 or 32 for 64 cycles in a row; it clears `lock`,
restarts the gear, and clears itself at the next lock. A re-zero (start or word change) starts
the lock test again and disarms `lol` until the next lock; the rail rule stays off from a word
change's take to its answer. `settled` = `lock` with `pm_ack` equal to the synchronised `pm_req`.

## Fixed-point formats

`Qm.n`: m integer bits (sign included when signed), n fraction bits. Every constant has room for
every corner and word 8..16 (design review L9): k reaches 366 at ss at 4 GHz and about 1500 at
2 GHz, against a limit of 4096.

| quantity | format | range, resolution |
|---|---|---|
| `K_cf` | unsigned Q3.8 | 0..8, 1/256 |
| `off(c, parity)`, `off_r0` | signed Q4.6 | ±8 fine steps, 1/64 |
| `D` | signed Q10.6 | ±512 fine steps |
| `delta/T_ref` | unsigned Q0.28 | `N delta/T_ref` kept in Q0.28; `eps` takes its Q0.22 (`T_DCO` over 4 fine steps): under 2^-13 UI over 512 fine steps |
| `K_cf N delta/T_ref` | unsigned Q0.26 | per coarse step, under 2^-19 UI over 127 coarse steps |
| `eps`, `phi_E` | signed Q5.12, 17 bits | [-16, 16) UI, 1/4096 UI |
| `R_R`, `q` | unsigned 5 bits | modulo 32 |
| `k` | unsigned Q12.8 | < 4096, 1/256 |
| `alpha`, `rho` | unsigned Q0.12 | |
| `k alpha` | unsigned Q12.8, geared Q10.8 (18 bits) | geared below 1024 tracking LSB/UI (k_max 4000 x alpha 0.09 x 2: 720); 1/256 of 10 is 0.04% |
| `k rho` | unsigned Q12.13, geared Q7.13 (20 bits) | geared below 128 (4000 x 0.0022 x 8: 70); 1/8192 of k_min rho (0.035) is 0.35% |
| `phi_E` into the products | signed Q4.12, 16 bits | held within ±8 UI |
| `k alpha phi_E`, `k rho phi_E` | signed Q.16 | tracking LSB; `k rho phi_E` rounded, `k alpha phi_E` cut (1/65536 LSB) |
| `I`, `I + k rho phi_E` | signed Q.16 in 32 bits | tracking LSB |
| `facc` | signed Q11.12 | ±1024 UI |
| table entry `s = I g / 2^18` | signed, 28 bits | ±1024 tracking LSB where `g` is largest (k_min at word 8); 1/256 LSB where it is least (k_max at word 16) |
| table entry `g = 16 x / N` | unsigned, 20 bits | `x` of k_min (2^18) at word 8 |
| `k(N)` | unsigned Q12.8 | the entry's own; from the registers `k (FCW/N)^2`, `2^20/N^2` rounded |
| thresholds, reach | unsigned Q4.12 | UI |

## The d_cosim wrapper

`rtl/cosim/adpll_cosim.sv` puts `adpll_ctrl` behind one input and one output vector for ngspice's
d_cosim (Icarus). Its parameters are physical numbers; at each reset release it converts them to
the registers' formats and writes them over the register bus within the first 2 ps, as the tile's
firmware does, `CTRL` last. A value that does not fit its register stops the build at
elaboration; `make test-rtl` builds it from every preset file (`model/params.txt` and any
`bench/loop_*.txt`) and checks that five out-of-range values stop it.

| parameter | default | what |
|---|---|---|
| `MODE` | 1 | 0 cold start, 1 preset start |
| `FCW`, `BAND`, `ACQ`, `TRK` | 16, 32, 16, 16 | word and preset codes (the cold start's seeds are its own) |
| `K_CF`, `OFF_C0P0` .. `OFF_C4P1`, `OFF_R0`, `T_REF_DELTA` | 4.36, 1.0, 0.0, 727.27 | TDC constants (cold start: seeds of K_cf, the offsets and T_ref/delta; `OFF_R0` as given) |
| `K_DCO_HZ`, `F_REF_HZ` | 1.4e6, 250e6 | preset gain |
| `ALPHA`, `RHO`, `GEAR_MAX`, `GEAR_OFF` | 0.0898, 0.00220, 24, 0 | filter and gear (`GEAR_OFF` 1: override) |
| `LOCK_THR_UI`, `LOL_THR_UI` | 0.0625, 0.25 | thresholds |
| `START_CYC`, `FINE_EN` | 2, 1 | preset re-zero cycle; 0 holds the TDC in coarse mode |
| `BIAS_CYC`, `SETTLE_CYC`, `ACQ_RATIO`, `K_MIN`, `K_MAX`, `REACH_UI` | 8, 2, 17.14, 16, 4000, 0.5 | cold start |
| `GEAR_THR_UI` | 0 | accepted from older preset files, not used (the gear ends by count) |
| `LOG` | "" | observation log, a line a REF cycle: `n t_ps phi_E fine gear lock q D word req ack settled status` (word in use, the manager's request toggle as driven at that fall, `pm_ack`, `settled`, `wstat`) |
| `CAL_LOG` | "" | calibration log: `cal cycle n fail b cause c k x ratio x t_ref_delta x k_cf x off_r0 x off_c0p0 x` .. `off_c4p1 x` when the cold start ends, and `first_rotation cycle n` for each code with P = 0 in a fine-mode state (`modelrun::read_cal`) |
| `FILL` | 0 | 1: the table searched at every word 8..16 at start-up (`CTRL.fill`) |
| `TBL_BAND_8` .. `TBL_BAND_16`, `TBL_ACQ_*`, `TBL_TRK_*` | 32, 16, 16 | table entries without `FILL` (the start word's: `BAND`, `ACQ`, `TRK`) |
| `REQ_N`, `REQ_CYC_0` .. `REQ_CYC_7`, `REQ_WORD_0` .. `REQ_WORD_7`, `REQ_REL` | 0, 0, 16, 0 | the power manager: request i of `REQ_N` at log cycle `REQ_CYC_i` (`REQ_REL` 1: that many cycles after the previous word settled, or the start) and once `pm_ack` equals `pm_req`; word and toggle 1 ns after the REF fall (simulation only) |

One input vector and one output vector; the first element of a bracket list is the MSB:

    * din: clk_ref rst_n m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 .. qr0 q4 .. q0       (24)
    * dout: en fine_en band5 .. band0 acq4 .. acq0 trk31 .. trk0 lock lol          (47)

ngspice's Icarus shim keeps each port's value in one 32-bit word: a port of more than 32 bits is
mapped wrongly or hangs the run, so the 47-bit output is two ports, `dout_hi[14:0]` and
`dout_lo[31:0]`, which the shim lists in declaration order (`tests/rtl/cosim_ports.test` checks
the order in ngspice). The inputs come through `adc_bridge`, the outputs go through `dac_bridge`
into kit inverters. An undriven reset input reads as reset, and the wrapper's power-on pulse falls
1 fs after t = 0, so every flop sees a reset edge however the deck drives `rst_n`. During reset
the outputs are the register defaults with `en` low; the preset codes appear 2 ps after release.

## Tests and benches

| test | what it shows |
|---|---|
| `tests/rtl/tb_tdc_decode.sv` | the decode of every coarse code, parity fix, bubbles |
| `tests/rtl/tb_phase_det.sv` | eps scale at two words, coarse mode, re-zero, wrap, signs; eps of 400 random codes, words and K_cf within 1.5/4096 UI of `D delta/T_DCO` |
| `tests/rtl/tb_pi_filter.sv` | step plus ramp, sign, gains ×4/×16, rails, load, acquisition adjust |
| `tests/rtl/tb_filter_codes.sv` | 26 exact tracking codes from a phase step through the wrapper (preset, gear off), the step one cycle after its code; kp or ki doubled changes them (design review L12) |
| `tests/rtl/tb_convert.sv` | each corner's presets and the extremes of words 8..16 in the registers and the serial unit's gains, held and geared, exactly (L9) |
| `tests/rtl/tb_regs.sv` | reset values, every field written and read, status synchroniser, reset mid-run |
| `tests/rtl/tb_lock_det.sv` | lock at 32 cycles, loss at 8 (either sign) and at 64 on a rail, armed by lock |
| `tests/rtl/tb_bank_enc.sv` | tracking thermometer |
| `tests/rtl/tb_freq_meas.sv` | window sums for a slow and a fast DCO (through the ±16 UI wrap), clear and hold |
| `tests/rtl/tb_step_ratio.sv` | the acquisition step ratio of a cold start within 1.5% of the DCO's (16.67 at words 16 and 8, 26.67 with 2.4 ps acquisition steps) |
| `tests/rtl/tb_div_serial.sv` | 45 quotients against exact division, 40 cycles each, restart while busy |
| `tests/rtl/tb_tdc_cal.sv` | K_cf within 2% and offsets of a synthetic sweep within 0.12 fine steps, the wrap's bin keeps its seed, time-out without slips |
| `tests/rtl/tb_kcf_cal.sv` | K_cf against known t_s/delta (4.36 at 4 and 2 GHz, the latter with the code's dither stepping back; 6.0 from the seed 4.36; 3.39) within 2%, and cal fails for 8.7 and for a seed under half |
| `tests/rtl/tb_word_xing.sv` | a toggle seen on the second fall and not the first, with its word; take, answer, ack only after the answer; 7, 17, 0 and 31 refused at once, 8 and 16 taken; two toggles inside one cycle cancel (why the manager waits for ack) |
| `tests/rtl/tb_word_table.sv` | the gains at words 16, 8 and 11 against the products taken in the bench, geared and not, `gains_ok` low while a word's gains are derived; entries from the registers read back by loads; a fill at word 11 with that word's k; the zero-error code; the first refresh after a load only records; a drift at word 16 moves word 8 twice and word 12 4/3 as much, both signs; an acquisition step with no drift moves nothing; a load steps an entry past 24 up and one 55 under 8 four down by the ratio; busy through the refresh only; 64 cycles in a row |
| `tests/rtl/tb_cosim_req.sv` | the wrapper's `REQ_*` schedule and its 13-column log around the bench's DCO: 16 to 8 at cycle 150, back to 16 at once after the answer, then 20 refused; settled falls on the line after the request shows, answers within 250 cycles at the word asked for |
| `tests/rtl/tb_loop_lock.sv` | the wrapper in the model's digital part (`model/loop_behav_cosim.sv`) around the bench's DCO, with the logic's alpha and rho: preset start 0.25 UI late and early (within 1/16 UI from cycle 24, lock by 60), and a cold start (MODE 0) |
| `bench/logic.tcl` (bench `logic`) | self-checking bench around the model's retimer, TDC and counter (`model/tdc_behav.sv`) and a DCO with the period model of `model/dco.va` (`bench/logic/dco_model.sv`, tt-like: 1.29 to 6.25 GHz): cold start to lock at words 16 and 8, at both again on slow-like and fast-like plants (every DCO period ×1.4 with the TDC at 34 and 7.9 ps, and ×0.7 with 17 and 3.9 ps), and at word 9 with band 32 slower than band 31; a 3 UI REF phase jump with loss of lock and recovery; register reads and writes; seeds 25% (T_ref/delta) and 10% (K_cf) off with the TDC's offsets spread ±0.5 fine steps (offsets found within 0.25, TDC gain within 3%); K_cf found within 2% of t_s/delta and no code with P = 0 in every cold start; acquisition stepping from a preset and under a 3% drift over 1000 and over 2000 cycles (peak `phi_E` printed); four cases in which calibration cannot succeed (word 4 below the slowest band, k above k_max, delta/T_ref seed a third of the TDC's, a Vernier step of 2.5 ps against the design's seeds: K_cf 9.6); and the word changes, each answered within 250 REF cycles (1 µs) at the word asked for with the lock, `settled` falling on the second fall after the toggle and the status held, the code off its rails, 500 ppm over the last 32 cycles and `eps`'s fraction within 1/2 ± 1/8 (S5): from a cold start with the table searched every word 8..16 in turn and both 2-4 GHz steps (`words`; `words-slow` on the slow-like plant, the same words; `words-fast` on the fast-like plant from word 8, words 16 down to 8; `words-ring` on a DCO whose steps add period as the mid period to the power 1.75, as the slow corner's ring, 16 to 8 and back), with the table searched each word's k within 10% of the DCO's at its codes, a request 2 to 5 cycles after each answer, the same word twice among them (`rapid`), words 7, 17, 0 and 31 refused with nothing changed after a preset start with the table searched (`outside`), a request during calibration waiting (`cal-request`), and calibrated at -35 mV then 15 mV up and 20 °C colder at word 16 over 3000 cycles (about 5%) before word 8 and back, the entry within 8 tracking LSBs of the integrator found (`stale-table`, S1); preset starts at each word 8..16 from reset and again after tracking at the word before, `WORD` written one REF cycle before `CTRL.start`, the gains on the re-zero's edge equal to those of the new word computed in the bench and the first three tracking codes within the geared step of the phase error (`starts`, W2; with the re-zero's wait for the gains removed, 20 of its checks fail); prints `failures` and `cal_fail_cases` |
| `bench/logic_reset.tcl` (bench `logic_reset`) | reset at power-up and in band search, gain measurement, tracking and a word change; every output bit sampled on every clock edge; prints `unknown_outputs` |
| fault `logic_gain_window` | the gain divided with the 16-cycle window instead of 64 (k a quarter): the logic bench fails |

Synthesis and timing: `make sta` (`flow/sta.tcl`: Yosys onto the kit's LVT cells, products as
radix-4 Booth trees and adders as Han-Carlson trees, ABC with a 3700 ps target and the platform's
driver and load; OpenSTA at the slow corner with the 5% derate, and at the fast one; synthesis
only, no wires and no repair by sizing; `rst_n` ideal, as the clock is; then the cells of each
module from the same synthesis with the hierarchy kept and ABC mapping for area). The paths that
set the latency: codes into the capture registers (half a cycle), and the capture registers
through decode, eps, phi_E and the gains' products to the bank codes (one cycle). The routed
layout's timing, after the stock flow's repair, is bench `flow`'s (rows in the datasheet's
results table).

| run `make sta STA_OUT=/work/runs/sta_fix` (rtl of commit b85d24b, synthesis) | ss, 5% derate | ff |
|---|---|---|
| codes into the capture registers, setup slack | +359.0 ps | +371.2 ps |
| capture registers to bank codes (one cycle), setup slack | −9.9 ps | +1862.9 ps |
| worst hold slack | +24.8 ps (sync2) | +3.1 ps (sync2) |
| cells, area | 27,399, 3687.6 µm² | |
| CPU of the script | 10.8 CPU-min | |

ABC's mapping of the one-cycle path moves by tens of ps between runs of nearly the same rtl
(+7.2, −30.0, −6.0 and −9.9 ps at ss in four runs); the flow's repair after placement sizes it.

| module (hierarchy kept, area mapping) | cells |
|---|---|
| `word_table` (its own) | 6819 |
| `adpll_seq` (its own) | 5486 |
| `pi_filter` | 3537 |
| `adpll_regs` | 2651 |
| `tdc_cal` | 2591 |
| `phase_det` | 2428 |
| `mul_serial` | 1120 |
| `tdc_decode` | 837 |
| `div_serial` | 642 |
| `adpll_ctrl` (its own: capture, registers of phi_E and the code) | 505 |
| `freq_meas` | 263 |
| `lock_det` | 172 |
| `word_xing`, `bank_enc`, `sync2` | 45, 39, 5 |

The plan's 10,000 cells are not met (open, `logic_cells`): the per-cycle path (decode, eps, the
filter) is about 6,800 of them and the registers, the sequencer, the code density and the table
(now with each word's k and g) hold about 2,900 flops, each with its enable gates.

## Not built yet

Band hand-off (an entry, or the loop, at the end of its acquisition range keeps its band) and the
refresh of k and delta/T_ref while locked (R10); a step ratio for each acquisition code (the
DCO's acquisition steps differ by up to 1.8 times across a carry: one ratio leaves up to about
0.5 UI after a step there); timing with wires (placement and routing), and a buffered reset.
