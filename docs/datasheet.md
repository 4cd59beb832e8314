# badger-tile: all-digital PLL for one accelerator tile

badger-tile clocks one tile of a many-tile accelerator. From a 250 MHz reference it makes 2.0 to
4.0 GHz in 250 MHz steps (integer word N = 8..16), and moves between those frequencies when the
tile's power manager asks, saying when it has settled. The loop is all-digital: a five-stage
starved ring (DCO) with band, acquisition and tracking banks; a phase-scaled Vernier
time-to-digital converter (TDC) as phase detector, which cuts the REF-to-DCO interval into whole
rotations and stage steps of a five-stage phase-regulator ring and resolves only the last stage
step with an eight-stage Vernier; an integer counter and a retimer; an output path with a duty
corrector driving the tile's 50 fF spine; and SystemVerilog logic on the REF clock that calibrates
the loop by itself at start-up, filters the phase error (type-II PI with a gear), keeps a table of
codes for every word, and runs the frequency-change handshake.

It is a pre-layout design on the ASAP7 predictive kit (low-threshold FinFETs): hand-written
SPICE with junction areas and estimated wire loads, simulated in ngspice; the logic in Icarus and
through the kit's stock OpenROAD flow; the loop's long runs in a model (Verilog-A DCO, the logic
itself through d_cosim) built at each corner from the transistor blocks' own figures. Every
figure below names its run and says whether it comes from the schematic, the model or a layout.

## Block diagram

```
            +------------------------ logic (SystemVerilog, REF clock) ------------------------+
 pm_word -->| word crossing · per-word table · TDC decode · phase accumulators · PI filter    |--> lock, lol,
 pm_req  -->| gear · calibration sequencer · lock detector · bank encoders · registers        |    settled, pm_ack
 bus ------>+---^ tdc code (held) ------^ count (held) ---------| band, acq, trk, en, fine_en |--+
                |                       |                                     v (kit inverters)
 ref_in --[inbuf]--+--> START --> [phase-regulator ring, 5 st.] --taps--> [5 coarse arbiters]
                   |                   |--> [Gray rotation counter, both edges] --> m<3:0>
                   |                   '--> [tap c+2 select, parity + 7-stage replica] --> [Vernier 8 st. + 8 SA arbiters]
                   '--> [retimer: REF sampled by DCO] --> rrd (strobes arbiters, counter capture)
                                                    ^
 bias --> vbp,vbn       [DCO: 5-stage ring; band, acquisition and tracking banks]
                                 |--> [TSPC integer counter] --> q<4:0>
                                 '--> [edge-adjust inv] -> [buffers] --> clk_out (50 fF spine)
                                          ^                    |
                                          '-- [integrating amp] <-- [RC duty detector]
```

Block contracts, signal senses and the TDC's code definition: `docs/design.md`; per block
`docs/dco.md`, `docs/tdc.md`, `docs/clocking.md`, `docs/logic.md`, `docs/loopgain.md`.

## Ports

| port | direction | what |
|---|---|---|
| `ref_in` | in | 250 MHz reference (a crystal oscillator's sine or a clock, through the tile's wiring) |
| `clk_out` | out | 2.0 to 4.0 GHz, drives the 50 fF tile spine |
| `rst_n` | in | asynchronous reset, active low: outputs at the register defaults, DCO off |
| `bus_clk`, `bus_we`, `bus_addr[5:0]`, `bus_wdata[31:0]`, `bus_rdata[31:0]` | in/out | register bus (below) |
| `pm_word[4:0]`, `pm_req` | in | the power manager's word and request toggle; the word held until `pm_ack` equals `pm_req` |
| `pm_ack` | out | acknowledge toggle: equals `pm_req` once the new word has passed the lock test, or at once for a refused word |
| `settled` | out | locked at the word asked for, no request open; falls on the cycle a new request is seen |
| `wstat[1:0]` | out | 0 none, 1 change in progress, 2 last word refused (outside 8..16), 3 request waiting for calibration |
| `lock` | out | phase error within 1/16 UI for 32 REF cycles |
| `lol` | out | after a lock: phase error beyond 1/4 UI for 8 cycles, or the tracking code at a rail for 64 cycles (suspended during a word change); clears at the next lock |
| `cal_fail` | out | a calibration out of range; the DCO is held at the nearest band |
| `vdd`, `vss` | supply | 0.7 V ±5% |

## Registers

Word addresses on the bus, 32-bit data; fields, formats and reset values in `docs/logic.md`,
"Registers".

| addr | name | what |
|---|---|---|
| 0x00 | CTRL | start, preset start, gear off, hold, coarse mode, acquisition stepping off, fill the per-word table at start-up |
| 0x01 | WORD | start word N |
| 0x02 | CODES | preset band, acquisition and tracking codes |
| 0x03, 0x04 | GAINS, GEAR | loop gains alpha and rho; gear length and shifts |
| 0x05 | LOCK | lock and loss-of-lock thresholds |
| 0x06 to 0x0e | KCF, TREF, K, OFF0..OFF4, OFF_R0 | TDC and DCO constants: presets, and the cold start's seeds |
| 0x0f to 0x12 | SEQ, KLIM, REACH, RATIO | sequencer timing and calibration bounds |
| 0x13 to 0x1b | TABLE8..TABLE16 | per-word table entries when not filled by the start-up search (the start word's entry is CODES) |
| 0x20 to 0x27 | STATUS, CODE, CAL_K, CAL_RATIO, PHI, CAL_TREF, CAL_KCF, WSTAT | read back: state, codes, calibration results, phase error, word handshake |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply `vdd` | 0.665 V | 0.70 V | 0.735 V |
| junction temperature | −40 °C | 25 °C | 125 °C |
| reference | | 250 MHz | |
| word N | 8 (2.0 GHz) | | 16 (4.0 GHz) |
| output load | | 50 fF spine | |

The corners judged: tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, resistors +20%, capacitors +10%),
ff (0.735 V, −40 °C, resistors −20%, capacitors −10%), every local net with a 0.15 fF wire load.
How the margins move with that load doubled: `docs/wireload.md`; the blocks at the crossings of
the corners' ranges (slow and cold, fast and hot at low supply, passives against transistors):
`docs/crossings.md`.

## Start-up

With `CTRL.start` and no preset, the logic runs the bias, searches the band and acquisition codes
(binary, then a ±1 neighbour check), measures the TDC's period in fine mode, the DCO gain and the
acquisition step, calibrates the TDC's code density (`K_cf` and ten offsets), measures the TDC's
period again, and re-zeroes the phase by whole cycles; with `CTRL.fill` it searches the codes of
every word 8..16 and measures each word's DCO gain at its codes for the table first. It then tracks with the gear on, and `lock` and `settled`
rise after 32 cycles within 1/16 UI. A preset start takes codes and constants from the registers
and goes to the re-zero once the loop gains derived from them stand (STATUS.gains; 17 to 25 REF
cycles after the last register they come from). The states and their exits: `docs/logic.md`, "Sequence".

## Frequency change

| step | when | what |
|---|---|---|
| request | the power manager | writes `pm_word`, toggles `pm_req`; no new request until `pm_ack` equals `pm_req` |
| seen | second REF fall after the toggle (two-flop synchroniser) | `settled` falls; a word outside 8..16 is refused: `pm_ack` follows at once, `wstat` 2, nothing else changes |
| wait | during calibration or the start's re-zero | `wstat` 3 until tracking |
| load | 9 REF cycles (6 for an entry from the registers) and one a needed acquisition step (the serial unit) | the word's table entry: band, acquisition and tracking codes to the DCO |
| gains | 17 REF cycles more (25 for an entry from the registers; the serial unit), and the gear's shifts | `N delta/T_ref`, `K_cf N delta/T_ref`, the word's own gain `k(N)` from the table's search (`k(FCW) (FCW/N)^2` for an entry from the registers) and the loop gains of the new word |
| re-zero | once the gains stand | by whole cycles only; the integrator from the entry; the gear on |
| answer | the new word's lock, 32 REF cycles within 1/16 UI | `pm_ack` equals `pm_req`, `settled` rises, `wstat` 0 |

Word changes meet `step_up`, `step_down` and the bandwidth and peaking rows with `CTRL.fill`.
Without it, each entry is its TABLE register and the start word's is CODES (not the cold start's
codes), and a change onto an entry still at its reset value fails to lock. Every other word runs
on `k(FCW) (FCW/N)^2`, which misses `loop_bandwidth` at word 8. The refresh (below) keeps CODES'
band in the start word's entry, so after a cold start a return to the start word fails to lock
unless CODES hold the band the cold start found (`docs/failures.md`, "The start word's entry
after a cold start without the search").

During a change the rail rule of the loss of lock is suspended. The time from the request to the
last REF cycle outside 500 ppm, 2.0 to 4.0 GHz and back, is the rows `step_up` and `step_down`
(model) in the results below. The table is refreshed while locked: the current word's entry
takes the loop's acquisition code and integrator every 64 cycles, not its band, and the drift
measured there moves every other entry, so that a change after a supply or temperature drift
starts near its codes.

The supply while locked at 4 GHz (bench `model`, supply run, the DCO's measured pushing; model;
generated by `tcl/results.tcl` from the run of the results table below):

<!-- supply begin -->

| supply ramp | tt | ss | ff |
|---|---|---|---|
| 2 mV at 0.5 mV/µs: lock held, largest phase error, largest frequency error, acquisition steps | yes, 0.050 UI, 258.4 ppm, 1 | yes, 0.032 UI, 180.9 ppm, 1 | yes, 0.055 UI, 311.1 ppm, 1 |
| 33 mV at 11 mV/µs: lock held | no | no | no |

<!-- supply end -->

Lock is not held through a move across the supply's ±5% at that slew: the ring's supply pushing
(about 2000 ppm/mV at 4 GHz, bench `dco`) outruns the integral path and the acquisition steps.
Open, `dco_pushing` in `signoff/pending`.

## Results

Generated by `tcl/results.tcl` from the CI run of commit 170783a (`.ci/run` on a clean clone,
folder named in the caption); every unmet row stands in
`signoff/pending` with its reason. Jitter is an estimate from simulated sensitivities and device
noise (bench `jitter`, `docs/jitter.md`).

<!-- results begin -->

Generated by `tcl/results.tcl` from the run in `/work/ciclone/build/signoff/adpll` (signoff 1.6c, verdict SIGNOFF PASS, report written 2026-12-22 22:47 UTC) at commit `170783a6f1189c789cc4b4fb9fc9f202294ddef5`. Rows of the locked limits file, then the project's own; worst figure per corner (—: no figure at that corner); CPU-minutes: the bench's ngspice runs (`cpu_min`).

| row | status | limit | tt | ss | ff | run (bench, netlist) | CPU-min tt / ss / ff |
|---|---|---|---|---|---|---|---|
| `dco_low` | met | ≤ 2.0 GHz | 1.1774 | 0.7542 | 1.7709 | `dco`, schematic | 4.5 / 4.5 / 5.4 |
| `dco_high` | met | ≥ 4.0 GHz | 6.2408 | 4.5242 | 8.1479 | `dco`, schematic | (same run) |
| `dco_band_overlap` | met | ≥ 5.0 % | 6.847 | 8.049 | 5.84 | `dco`, schematic | (same run) |
| `tdc_fine_step` | met | 3.0 to 9.0 ps | 5.338 | 7.66 | 3.64 | `tdc`, schematic | 4.1 / 4.1 / 5.7 |
| `tdc_range` | met | ≥ 550 ps | 551 | 551 | 551 | `tdc`, schematic | (same run) |
| `tdc_inl_nominal` | met | ≤ 2.0 LSB | 0.422 | 0.321 | 0.472 | `tdc`, schematic | (same run) |
| `tdc_inl` | met | ≤ 2.0 LSB | 1.064 | — | — | `tdc_mc`, schematic | 23.2 / — / — |
| `duty_low` | met | ≥ 48.0 % | 49.505 | — | — | `dcc_mc`, schematic | 11.9 / — / — |
| `duty_high` | met | ≤ 52.0 % | 50.872 | — | — | `dcc_mc`, schematic | (same run) |
| `duty_low_nominal` | met | ≥ 48.0 % | 50.065 | 50.282 | 49.899 | `dcc`, schematic | 2.5 / 4.1 / 2.4 |
| `duty_high_nominal` | met | ≤ 52.0 % | 50.181 | 50.501 | 50.033 | `dcc`, schematic | (same run) |
| `loop_bandwidth` | met | 4.2 to 7.8 MHz | 5.197 | 5.471 | 5.389 | `model`, model | 7.9 / 8.0 / 9.4 |
| `loop_bandwidth_stretch` | stretch, gates nothing | 5.1 to 6.9 MHz (stretch) | 5.197 | 5.471 | 5.389 | `model`, model | (same run) |
| `loop_peaking` | met | ≤ 2.0 dB | 1.55 | 1.562 | 1.56 | `model`, model | (same run) |
| `step_up` | met | ≤ 1.0 us | 0.189 | 0.065 | 0.189 | `model`, model | (same run) |
| `step_down` | met | ≤ 1.0 us | 0.197 | 0.197 | 0.185 | `model`, model | (same run) |
| `jitter` | met | ≤ 5.0 ps | — | 3.777 | — | `jitter`, model | — / 5.5 / — |
| `jitter_stretch` | stretch, gates nothing | ≤ 4.0 ps (stretch) | — | 3.777 | — | `jitter`, model | (same run) |
| `lock_typical` | met | ≥ 1 | 1 | — | — | `loop`, schematic | 33.7 / 30.1 / 38.4 |
| `lock_every_corner` | met | ≥ 1 | 1 | 1 | 1 | `loop`, schematic | (same run) |
| `lock_settle` | met | ≤ 32 cycles | 22 | 23 | 8 | `loop`, schematic | (same run) |
| `lock_frequency` | met | ≤ 500 ppm | 0.4 | 65.7 | 34.8 | `loop`, schematic | (same run) |
| `power` | met | ≤ 32.0 mW | 1.339 | — | — | `loop`, schematic | (same run) |
| `model_agreement` | met | ≤ 20.0 % | 6.1 | 7.2 | 4.2 | `loop`, schematic | (same run) |
| `logic_bench` | met | ≤ 0 cases | 0 | — | — | `logic`, configured | 1.4 / — / — |
| `logic_cal_fail_case` | met | ≥ 1 cases | 4 | — | — | `logic`, configured | (same run) |
| `logic_reset` | met | ≤ 0 bits | 0 | — | — | `logic_reset`, configured | 0.0 / — / — |
| `flow_routed` | met | ≤ 0 | 0 | — | — | `flow`, configured | 131.5 / — / — |
| `flow_derate` | met | ≥ 5 % | 5 | — | — | `flow`, configured | (same run) |
| `flow_setup_slow` | met | ≥ 0 ns | 0.19 | — | — | `flow`, configured | (same run) |
| `flow_hold_slow` | met | ≥ 0 ns | 0.0112 | — | — | `flow`, configured | (same run) |
| `flow_setup_fast` | met | ≥ 0 ns | 0.3005 | — | — | `flow`, configured | (same run) |
| `flow_hold_fast` | met | ≥ 0 ns | 0.0251 | — | — | `flow`, configured | (same run) |
| `dco_count_errors` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `dco`, schematic | (same run) |
| `tdc_wrong_codes` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `tdc`, schematic | (same run) |
| `tdc_range_long` | stretch, gates nothing | ≥ 1060 ps (stretch) | 1065.4 | 1065.4 | 1065.4 | `tdc`, schematic | (same run) |
| `tdc_inl_long` | stretch, gates nothing | ≤ 2.0 LSB (stretch) | 0.424 | 0.313 | 0.464 | `tdc`, schematic | (same run) |
| `tdc_finish_margin` | stretch, gates nothing | ≥ 0 ps (stretch) | 534.1 | 391.1 | 207.4 | `tdc`, schematic | (same run) |
| `clocking_count_errors` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `clocking`, schematic | 1.3 / 1.4 / 1.5 |
| `clocking_retimer_errors` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `clocking`, schematic | (same run) |
| `clocking_retimer_cq` | stretch, gates nothing | ≤ 111 ps (stretch) | 41.7 | 59.3 | 30.2 | `clocking`, schematic | (same run) |
| `clocking_retimer_half_period` | stretch, gates nothing | ≤ 1.0 (stretch) | 0.601 | 0.617 | 0.574 | `clocking`, schematic | (same run) |
| `loop_tr_count` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `loop`, schematic | (same run) |
| `loop_tr_correction` | stretch, gates nothing | ≥ 1 (stretch) | 1 | 1 | 1 | `loop`, schematic | (same run) |
| `loop_word8` | stretch, gates nothing | 8 to 8 (stretch) | — | 8 | — | `loop`, schematic | (same run) |
| `loop_word8_tdc_input` | stretch, gates nothing | ≥ 900 ps (stretch) | — | 940.6 | — | `loop`, schematic | (same run) |
| `model_settled_early_up` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `model`, model | (same run) |
| `model_settled_early_down` | stretch, gates nothing | ≤ 0 (stretch) | 0 | 0 | 0 | `model`, model | (same run) |
| `model_supply_lock` | stretch, gates nothing | ≥ 1 (stretch) | 1 | 1 | 1 | `model`, model | (same run) |
| `loop_bandwidth_w16` | stretch, gates nothing | 4.2 to 7.8 MHz (stretch) | 5.866 | 5.471 | 5.389 | `model`, model | (same run) |
| `loop_bandwidth_w8` | stretch, gates nothing | 4.2 to 7.8 MHz (stretch) | 5.197 | 5.959 | 5.831 | `model`, model | (same run) |
| `loop_peaking_w16` | stretch, gates nothing | ≤ 2.0 dB (stretch) | 1.512 | 1.562 | 1.312 | `model`, model | (same run) |
| `loop_peaking_w8` | stretch, gates nothing | ≤ 2.0 dB (stretch) | 1.55 | 1.341 | 1.56 | `model`, model | (same run) |

<!-- results end -->

## Power by block

Generated by `tcl/results.tcl` from the same run's bench logs, at tt; the whole, locked at
4 GHz with the spine driver, is the row `power` above.

<!-- power begin -->

| block | conditions | bench, netlist | mW at tt |
|---|---|---|---|
| DCO ring and its bias | 4 GHz codes, settled | `dco` (`power_mw`), schematic | 1.1388 |
| bias alone | 4 GHz codes | `dco` (`bias_power_mw`), schematic | 0.0379 |
| retimer and integer counter | 4 GHz | `clocking` (`counter_power_mw`), schematic | 0.0382 |
| TDC | one conversion a REF period, fine mode | `tdc` (`power_mw`), schematic | 0.0417 |
| output path and duty corrector | 4 GHz, 50% input, 50 fF spine | `dcc` (`power_mw`), schematic | 0.1337 |
| logic | 250 MHz, the flow's vectorless bound (every register output toggling each cycle, propagated): not a workload's power | `flow` (`logic_power_mw`), routed layout | 129.0000 |

<!-- power end -->

## Plots

DCO tuning at each corner (bench `dco`, schematic):

![DCO tuning curves](dco_tuning.png)

Lock transient of the settling run at tt (bench `loop`, schematic with the behavioural DCO; drawn
by `bench/plot_loop.tcl` from the run of the results table):

![lock transient at tt](lock_tt.png)

Frequency step at tt, word 16 to 8 and back, the table searched at start-up (bench `model`,
the model built from the schematic blocks; drawn by `bench/plot_step.tcl` from the run of the
results table):

![frequency step at tt](step_tt.png)

Phase noise by source at ss, 4 GHz (bench `jitter`, an estimate):

![phase noise by source](phase_noise_ss.png)

The logic's routed layout (bench `flow`, the stock flow; drawn by `flow/image.tcl` from the flow
folder of the run of the results table):

![the logic's layout](logic_layout.png)

## Not met, and not built yet

Everything open is in `signoff/pending`, which CI prints: the rows not met with their best
figures, and the parts of the specification not built. Review findings and the test or run that
answers each: `docs/review.md`. Design failures met, with cause and fix: `docs/failures.md`.
