# Review table

Each finding of the plan's design review (R1–R11), of its second review (S1–S5), of the review of
the first loop (L1–L17) and of the review of the revised plan (V1–V5), with the test or run in this
project that shows it, and its status. "Built" means the test or run exists and was run; "fixed"
that the fault it found is gone in that run; "measured" that the run prints the figure and the
fault stays; the figures are in the datasheet's results table (`docs/datasheet.md`) with the run that made them. "Open" rows
stand in `signoff/pending` under the key named.

## Design review of the plan (R1–R11)

| id | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | PI filter in increment form makes a type-III loop | `tests/rtl/tb_pi_filter.sv` (a step in phi gives a step plus a ramp); `tests/rtl/tb_filter_codes.sv` (exact codes); `tests/loopgain.test` (the increment form has a pole outside the unit circle) | fixed (positional form) |
| R2 | alpha is the crossover, not the bandwidth | `tcl/loopgain.tcl` z-domain check (`tests/loopgain.test`); `bench/budget.tcl` with the latency built (alpha 368/4096, rho 9/4096, gear x2/x8); bench `model` (identified built loop, rows `loop_bandwidth`, `loop_peaking`; `tests/modelrun.test`) | budget met in the z-domain; rows `loop_bandwidth` and `loop_peaking` met at tt, ss and ff in the CI run (README results table) |
| R3 | DCO span assumed too little corner spread; counter rating | bench `dco` at tt, ss, ff (rows `dco_low`, `dco_high`, `dco_band_overlap`); bench `clocking` counts at 1.15 x each corner's top band and at 4 GHz; bench `dco` count run from the real DCO at its top band (`count_errors`) | met at every corner; the counter counts right at every corner (pending `counter_ss_top_band` can close) |
| R4 | 1000 ppm fine step gives too much quantisation jitter | bench `dco` prints `trk_step_ppm` at 4 GHz at each corner; bench `jitter` (ss) prints the tracking step's and the TDC's quantisation terms (`rj_trk_ps`, `rj_tdc_ps`) through the loop built | met: the row `jitter` is met at ss (an estimate); the DCO's bias noise is its largest part |
| R5 | launch decode given too little time | bench `tdc`: every conversion checked against its input and each fine bit against its stage's lead (`wrong_codes`, a project row), a conversion on every coarse boundary and counter edge; the coarse arbiters frozen before the select decodes them (`hold_ps`, `select_margin_ps`) | met at every corner: no wrong code, the select's margin positive (`tdc_arbiter_budget` closed) |
| R6 | Vernier window has no room below zero; parity skew | bench `tdc` rows `tdc_inl_nominal`, figures `window_low_ps`, `window_high_ps`; bench `tdc_mc` row `tdc_inl` and its seeds' window margins; the launch merge made equal for every tap, the replica's tap capacitors re-set; σ of the launch/replica path by device sensitivity (`docs/tdc.md`) | INL met at every corner and in mismatch; the window's margins stay below 3σ on one side at every corner and two mismatch seeds overrun its top end (open, `tdc_window_margin`) |
| R7 | binary both-edge rotation count | Gray rotation counter with the parity rule; bench `tdc` bisects the p5 boundaries like the others (no wrong code) | partly shown: the 40-conversion hold on each p5 edge is not run |
| R8 | `T_DCO/Δ` measured at one word | logic: `delta/T_ref` measured once (slip normalisation) and used at every word as `N·delta/T_ref`; logic bench cases cold16 and cold8 lock with it; model rows `step_up`, `step_down`; logic bench case switching words | built: `delta/T_ref` serves every word, `k(N) = k(FCW)(FCW/N)^2`; logic bench cases words, words-slow, words-fast (every change 8..16) and model rows `step_up`, `step_down` (bench model, word-change run, every corner) |
| R9 | word change runs before the preset acts | model rows `step_up`, `step_down`; logic bench cases | built: per-word table filled at start-up (`CTRL.fill`), loaded before the re-zero (`docs/logic.md`, "Per-word table and word change"); logic bench cases words, rapid, cal-request, stale-table; model rows `step_up`, `step_down` |
| R10 | calibration runs once; drift | logic bench cases `drift` (DCO 3% slower over 1000 cycles while locked: acquisition steps, no loss of lock, peak phi_E printed) and `drift-2000`; `tests/rtl/tb_step_ratio.sv` (the step ratio measured in fine mode) | partly: acquisition stepping by the measured ratio, the table refreshed while locked with the drift applied to every entry (logic bench case stale-table); band hand-off, a ratio for each acquisition code, and refresh of K_DCO and `T_ref/Δ` while locked not built (`sequencer`) |
| R11 | CI time did not add up | each bench prints `cpu_min`; `tcl/cputime.tcl` and `tcl/results.tcl` table them from the run's command logs (`tests/results.test`); `docs/budget.md` from measured costs | tools built; waits for a whole CI run; over budget: open, `cpu_budget` |

## Second review of the plan (S1–S5)

Cases found by reading the plan and the specification. Each was checked against the plan; the
status says what this project does with it.

| id | case (in short) | held for the plan? | what the project does | status |
|---|---|---|---|---|
| S1 | A stale per-word table entry puts a word change on the tracking rail: 5% ring drift at 2 GHz needs ~200 tracking codes of a 32-unit bank, and rail loss-of-lock is suspended until `settled` | yes: the tracking step in ppm halves at 2 GHz, and the plan refreshes only the current word's entry | logic bench case stale-table: calibrated 35 mV low, then 15 mV up and 20 C colder at word 16 over 3000 cycles (about 5%), then word 8 and back; the table refreshed while tracking, the drift applied to every entry | built: word 8's entry within 1.05 tracking steps of where the loop settles (logic bench); the band does not step (band hand-off not built, `sequencer`) |
| S2 | The power manager can read the old `settled` as the answer to its new request; two toggles inside the synchroniser cancel | yes: the plan has no acknowledge and does not say when `settled` falls | `tests/rtl/tb_word_xing.sv`, `tests/rtl/tb_cosim_req.sv`; logic bench cases words, rapid (a request every few cycles), outside (refused words); model figures `settled_early_up`, `settled_early_down` (project rows) | built: `settled` falls on the second REF fall after the toggle, `pm_ack` only after the lock test; no request lost in the rapid case |
| S3 | The duty bench has no stated frequency: ±30 ps of edge adjustment passes at 4 GHz and misses at 2 GHz | yes | bench `dcc` runs at 2.0 and 4.0 GHz and reports the least and greatest duty over both, and the edge adjuster's settled control (`vc_min_v`, `vc_max_v`, inside its range at every corner) | built; mismatch run `dcc_mc` pending, with the same two frequencies in its description |
| S4 | RRD comes from the retimer's second flop, so at word 8 the TDC input reaches ~1000 ps plus the retimer delay, beyond the 550 ps range | yes: `docs/design.md` defines RRD as one DCO period after the first DCO edge | the TDC's range, linearity and finish time are to be budgeted for 1000 ps plus retimer delay and the sweep extended, keeping the 550 ps rows (review L4) | built: bench `tdc` converts and calibrates to 1064.4 ps at every corner and budgets the finish (rows `tdc_range_long`, `tdc_inl_long`, `tdc_finish_margin`); past 550 ps only some steps are converted: open, `case_tdc_long_input` |
| S5 | Re-zeroing the phase with a fraction on a word change can leave the loop locked at the retimer's wrap | yes for the plan's `R_R := R_V − eps + 1/2` | logic bench: `eps`'s fraction after every word change (rezero-eps checks, 0.375 to 0.625) | built: whole-cycle re-zero at the start and at every word change; fractions 0.454 to 0.532 in the logic bench |

## Review of the first loop (L1–L17)

| id | finding (in short) | test or run that shows it | status |
|---|---|---|---|
| L1 | a late coarse arbiter at ss launches the slow line from the wrong tap | bench `tdc` at tt, ss, ff: a conversion placed on every coarse boundary (within 0.8 ps) and every counter edge, each from rest, every conversion and fine bit checked (`wrong_codes`, `tdc_wrong_codes`); coarse arbiters frozen from the replica's stage 3 | fixed: no wrong code; the counter edges placed within 1.2 to 2 ps, not 1 (open, `tdc_counter_place`) |
| L2 | fine step taken from the two end codes | bench `tdc`: `fine_step_ps` from the least-squares slope of located code transitions (`tdcmeas::fine_locate`), `fine_loc_lsb` | located to within 0.25 LSB at every corner; the step keeps 15% from its limits at ff, and at ss only just or not (open, `tdc_fine_step_margin`) |
| L3 | the TDC deck rings under trap at ff and stops | `method=gear maxord=2` in every TDC deck (`tcl/tdcchar.tcl`) and loop deck (`loop::options`); bench `tdc` at ff; bench `loop` development runs at tt | fixed: gear order 2 in every TDC and loop deck; the loop's settling run at a fifth of the ring stage delay (bench loop at tt, ss and ff, commit 1b5818b) |
| L4 | at word 8 the TDC input reaches about 1.05 ns, beyond the 550 ps swept | bench `tdc`: pre-run at 1064.4 ps (2 T at 2 GHz plus the slowest retimer delay), project rows `tdc_range_long`, `tdc_inl_long`, `tdc_finish_margin` (the last output change against REF's fall less the logic's setup) | built, met at every corner; past 550 ps only some coarse steps are converted (open, `case_tdc_long_input`); the loop's ten transistor cycles at ss run at word 8 with the REF step early (project rows `loop_word8`, `loop_word8_tdc_input`, `loop_tr_count`, `loop_tr_correction`) |
| L5 | DCO band codes run backwards at the bit-4/5 carries | bench `dco` at tt, ss, ff: `band_step_min_pct` over every carry; local driver per band bit; the logic's band search ends with a ±1 neighbour check (logic bench cases cold16, cold8) | fixed: every carry steps up at every corner |
| L6 | DCO bench measures before the ring has settled; codes remember their history | bench `dco`: 10 ns before the first window, first window discarded, `settle_drift_ppm`; `memory_ppm` (4 GHz codes read again after tracking 20); plate clamps in the band and acquisition banks | fixed: memory under one tracking step at every corner; about a quarter step at ss, cause not isolated (open, `dco_memory_ss`) |
| L7 | DCO supply pushing of about 2000 ppm/mV, unmeasured | bench `dco` prints `kvdd_ppm_mv` at each corner; its split by study decks in `docs/dco.md`, "Supply pushing"; logic steps acquisition near a rail (logic bench cases preset-acq, drift) | measured, not reduced: even a supply-independent bias leaves about 60% (open, `dco_pushing`); in the model lock holds through a slow supply ramp (0.5 mV/us, project row `model_supply_lock`) and is lost at 11 mV/us |
| L8 | no device carries junction area or perimeter | every device of every block carries `asej/adej/psej/pdej` by the `docs/design.md` formula; bench `dco` rerun at tt, ss, ff after the junctions | fixed; the DCO's range restored (fixed load 26 to 4 fF) |
| L9 | k = fref/K_DCO overflows Q8.8 at ss | k is Q12.8; every wrapper conversion range-checked at elaboration; `tests/rtl/tb_convert.sv` (the transistor loop's tt, ss, ff presets); `make test-rtl` checks that out-of-range values stop the build; logic bench cases slow16, slow8, fast16, fast8 | fixed |
| L10 | typed ss/ff presets; the logic cannot move band or acquisition | logic bench cases cold16, cold8 (band and acquisition search), preset-acq, drift (acquisition stepping); bench `loop` takes presets from the same run's block characterisation (`loop::presets`, `loop::dco_local`; `tests/loop.test` presets-*, dcolocal-*) | fixed: bench loop starts from its own run's characterisation and locks at tt, ss and ff (commit 1b5818b) |
| L11 | the lock decision passes a loop only near frequency | `lock::verdict` in `tcl/lock.tcl` (phase within 1/16 UI over the last 8 cycles, rails, frequency); `tests/lock.test` verdict-*, log-*, lock-ppm300 (300 ppm free-running: not locked); `tests/rtl/tb_lock_det.sv`; benches `model`, `loop` decide by it | fixed |
| L12 | the logic's tests cannot see a loop gain off by 2 | `tests/rtl/tb_filter_codes.sv`: exact tracking codes from a phase step, recomputed for the folded gains (kp or ki doubled changes them); fault `logic_gain_window` caught by the logic bench | fixed |
| L13 | decode, phase error and filter in one half-cycle path; the budget models another latency | `flow/sta.tcl` (`make sta`, slow corner, 5% derate; `tests/sta.test`); latency built 1.5 REF cycles, the code captured at REF's fall, eps from two products side by side and the gains' two products after it (`tests/rtl/tb_phase_det.sv`, `tests/rtl/tb_filter_codes.sv`); `bench/budget.tcl` at the latency built; bench `model` identifies the latency it sees; bench `flow` (routed, both corners, 5% derate) | met: setup and hold positive at ss with the 5% derate and at ff, in synthesis and STA (`make sta`, `docs/logic.md`) and on the routed layout (bench `flow`, rows in the results table) |
| L14 | one figure typed into several documents | `tcl/results.tcl` generates the results table from the CI run's report (`tests/results.test`: known table, worst in both orders, missing corners, missing or garbled report) | fixed: the README table is generated from the CI run's report, naming run and commit |
| L15 | counter never run at ff's top band | bench `clocking` at 1.15 x each corner's top band and 4 GHz (rows `clocking_count_errors` and goals); bench `dco` count run from the real DCO at its top band (goal on `dco_count_errors`) | fixed: no count error at any corner |
| L16 | duty bench passes runs still moving | bench `dcc`: settled duty = limit of three 2 ns windows 5 ns apart, a run still moving fails (`duty::extrapolate`, `tests/duty.test` extrapolate-*); ss runs 80/88 ns; bench `dcc_mc` reads every plateau the same way and counts a plateau that never settles (`unsettled_cases`) | fixed: no tail at tt, ss, ff; the mismatch run found a corrector that swung on three seeds (`docs/failures.md`) |
| L17 | transistor loop costs 55–64 CPU-min a corner | bench `loop`: the specification's two runs in parallel (settling run with behavioural DCO and counter; ten transistor cycles started in lock); bench `loop_full` as `make loop`; `docs/budget.md` | two-run form built; every loop row met at tt, ss and ff in the CI run (README results table), the ten cycles started within 1/16 UI of their lock point; CI 55 minutes of wall time; loop 61-85 CPU-min a corner against 30: open, `cpu_budget` |

## Review of the revised plan (V1–V5)

| id | finding (in short) | test or run that shows it | status |
|---|---|---|---|
| V1 | the CI budget does not add up | bench `tdc`: one conversion per coarse boundary and counter edge from rest, fine transitions from saved stage-node times, four workers; the model's TDC and counter read the Verilog-A DCO's phase at the REF edge (`tests/rtl/model_loop.test`); `docs/budget.md` from measured costs | built; the TDC bench near its 8 CPU-minutes, the loop and mismatch benches over their shares (open, `cpu_budget`) |
| V2 | INL rows judged after offsets fitted to the same sweep | bench `tdc`: row figure `inl_lsb` from one line (K_cf and the first-rotation constant from the pre-run); bench `tdc_mc`: each seed's own pre-run; `inl_cal_lsb` the project's own figure | built; rows met at every corner and in mismatch |
| V3 | a phase step of 0.1 UI cannot show peaking or agreement | bench `model`: eight 0.3 UI steps with the gear held off (`GEAR_OFF`, register override; `tb_filter_codes` runs with it); bench `loop`: 0.35 UI step at the REF pin, model started at the transistors' measured offset and phase | built; `model_agreement` met at tt, ss and ff (bench loop, commit 1b5818b) |
| V4 | the TDC's code would change after its decoder is built | code definition frozen in `docs/design.md` (ports of `tdc` and `tdc_decode` unchanged); `tests/rtl/tdc_decode_equal.test` decodes the tt bench conversions in Tcl and Icarus alike | built |
| V5 | latency fixed before timing is known | `flow/sta.tcl` at the slow and fast corners with the 5% derate, before the latency was chosen; 1.5 REF cycles built (not 2.5), alpha and rho retuned (`bench/budget.tcl`); bench `model` follows the latency of the rtl; bench `flow` times the routed layout at both corners with the 5% derate | met: 1.5 REF cycles kept through the serial-unit rework; rows `flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast` met in CI (results table) |

## Review of the changed TDC launch (T1–T5)

One reader, given the specification, the changed plan of the TDC (`docs/tdc.md`) and the netlists,
worked concrete cases through the new launch merge (five parallel pull-ups and a reset in place of
the series NAND5) with short decks of the whole TDC and of one arbiter at ss, tt and ff.

| id | finding (in short) | test or run that shows it | status |
|---|---|---|---|
| T1 | with the slow line held high after its launch, a Vernier arbiter whose slow edge comes during its regeneration parks its sense node part-way, and a decided 0 reverses 0.65 to 3.45 ns later at ss, before the logic samples the code | the review's decks (whole TDC at ss, one arbiter at ss, tt, ff); a hold of the Vernier latches from the fast line's end (ten inverters) tried in the netlist: bench `tdc` at tt, ss, ff | open (`tdc_late_read`): the hold stopped the reversal at ss but froze three top-stage bits unresolved at ff; not kept |
| T2 | the replica does not carry a ring tap's load, so it runs at 0.905 (ss) and 0.950 (ff) of seven stage delays and m moves with the corner; the low side at ss has little margin | the review's decks at ss and ff; bench `tdc` `window_low_ps` at ss | open, with R6 (`tdc_window_margin`) |
| T3 | the supply ramp fires a spurious conversion in every bench deck (all coarse latches power up at 1) | the review's ss decks | hazard of the benches' start: each conversion is checked against its input (`wrong_codes` 0); a check that the TDC is at rest at REF's edge is not built (open, `tdc_rest_check`) |
| T4 | fine_en changing while RRD is high arms the replica at any ring phase | argued from the ss deck's timings; not run | open: the logic's fine_en timing against RRD is not checked (`tdc_fine_en_timing`) |
| T5 | the plan's words on the arm and hold times differ from the circuit (3.6 to 3.8 t_s, not 4) | the review's decks at ss and ff | fixed in `docs/tdc.md` |


## Review of the calibrated loop (W1–W13)

| id | finding (in short) | test or run that shows it | status |
|---|---|---|---|
| W1 | constants that change only at calibration or on a word change rebuilt every REF cycle by parallel multipliers: 80k to 97k cells, too large for the stock flow | `make sta` (cells in all and of each module, setup and hold at ss with the 5% derate and at ff; figures in `docs/logic.md`, "Synthesis and timing"); `tests/rtl/tb_word_table.sv` (the serial unit's gains against products taken in the bench), `tests/rtl/tb_convert.sv`, `tests/rtl/tb_phase_det.sv` (eps of 400 random codes), `tests/rtl/tb_filter_codes.sv` (exact codes); logic bench; bench `model` | built: one serial unit for every constant, the per-cycle path two products for eps and two for the gains, 1.5 REF cycles kept and met in synthesis and STA; the logic is still above the plan's 10,000 cells (open, `logic_cells`) |
| W2 | a start, restart or word change ran its first filter step on gains still in the pipeline | the re-zero waits for `gains_ok` (STATUS.gains) at every start and word change; `tests/rtl/tb_word_table.sv` (`gains_ok` low on the edge the word moves, until the gear's shifts); logic bench case starts (each word 8..16 from reset and after another word, the start one REF cycle after the word: the gains on the re-zero's edge, the first three codes) | fixed: the logic bench case passes (it fails 20 checks with the wait removed, a one-off edit, not a CI fault); the loop bench's ten transistor cycles at ss, word 8 (`signoff sim` at commit af6eaa9) show tracking codes 21, 20, 20, 19 before the phase step, where the old logic gave a code of 32 in cycle 3 |
| W3 | the table fill wrote some entries with another word's gain | the fill takes `k(N)` of the word whose search ended, before the next word moves the gains; `tests/rtl/tb_word_table.sv` (a fill at word 11 with k(11)) | built; every entry after a fill and after a drift checked against a reference outside the logic, and the DCO trimmed ±2500 ppm, not built (open, `logic_table_check`) |
| W4 | the model's DCO takes one period weight per fine unit | bench `model` (`dcochar` at the 4 and 2 GHz codes; `tests/modelrun.test`, steps) | built: the ring's own steps at both, a power of the band's mid period between |
| W5 | the word-change gain rule assumes fixed period per unit; the ring adds nearly fixed frequency | bench `model` at words 8 and 16 (`loop_bandwidth`, `loop_peaking`, every corner); logic bench `words-ring`; `tests/rtl/tb_word_table.sv` | fixed with `CTRL.fill`: each word's k from its own gain windows at the table's search, entries kept as frequencies; without it the registers' rule stands (datasheet, "Frequency change") |
| W6 | the ten transistor cycles do not start in lock; nothing gates their count and correction | rows `loop_tr_count`, `loop_tr_correction` (project's own, bench `loop`) | count and correction gated; the start offset and phase are not gated (open, `loop_tr_start`) |
| W7 | the settling run ends before the IP's own lock flag can rise | — | open (`loop_lock_flag`) |
| W8 | the DCO characterisation that feeds the loop and the model is too coarse | — | open (`dco_char_accuracy`) |
| W9 | `model_agreement` is mostly the start offset and cannot see a wrong loop gain | — | open (`model_agreement_gain`) |
| W10 | a Vernier arbiter's decided 0 can reverse late | — | open (`tdc_late_read`) |
| W11 | the Vernier window is too narrow for its mismatch; the replica not loaded as a tap | — | open (`tdc_window_margin`) |
| W12 | about 2100 ppm/mV of supply pushing | bench `dco` prints the pushing at each corner; bench `model`, supply runs at 0.5 and 11 mV/µs | measured, not reduced (open, `dco_pushing`) |
| W13 | after loss of lock the logic never re-acquires | logic bench case jump (a 3 UI phase jump: lost and regained) | recovery by acquisition search, band ±1 and the table not built (open, `logic_recovery`) |
