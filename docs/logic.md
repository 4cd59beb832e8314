# Loop logic and loop model

The logic that acts during a run (`rtl/`, top `adpll_ctrl`), its d_cosim wrapper for the
transistor loop (`rtl/cosim/adpll_cosim.sv`), and the loop model: a Verilog-A DCO
(`model/dco.va`), the retimer, TDC and counter as SystemVerilog behaviour (`model/tdc_behav.sv`)
and the same logic, closed in ngspice by `bench/model_loop.tcl`. Every interim number is in one
file, `model/params.txt`, to be replaced by the block benches' figures.

## What the logic does

Clocked by REF. On each REF falling edge it reads the TDC code and the DCO count, which the analog
blocks hold from their conversion end until the next `rrd`, and registers new bank codes, so the
loop has one REF cycle of latency (the new code acts from the middle of the cycle).

| step | module | what |
|---|---|---|
| TDC decode | `tdc_decode` | Gray to binary `P`; `P := P + 1` when its parity differs from `NOT qm5`; `s_k = qm_k ^ rest_k ^ P[0]` (rest 1 0 1 0), `c` = ones in `s_1..s_4`; `C = 5P + c`; `f` = ones in `qr` (both thermometers counted as ones, so a bubble costs nothing); fine mode `D = C*K_cf + f - off(c, P mod 2) - (P = 0 ? off_r0 : 0)`; coarse mode (`fine_en` low) `D = C*K_cf + K_cf/2` |
| phase error | `phase_det` | `eps = D * delta/T_DCO` with `delta/T_DCO = N * (delta/T_ref)` (R8), `phi_E = R_R - R_V + eps - 1/2`, wrapped to [-16, 16) UI; `R_R += N` a cycle, kept modulo 32 like the 5-bit count `R_V = q` |
| start | `phase_det`, sequencer in `adpll_ctrl` | at REF cycle `START_CYC` after reset, `R_R := -floor(eps - 1/2 - q + 1/2)`, the integer that puts `phi_E` in [-1/2, 1/2): whole cycles are removed, the phase error the DCO has at the start is kept |
| filter | `pi_filter` | positional type-II PI (R1): `I += k*rho*phi_E; fine = I + k*alpha*phi_E`, `k = fref/K_DCO`; `I` starts at the preset tracking code, is held when the last code sits at a rail and the step pushes past it, and is bounded to [0, 32]; `fine` rounded and bounded to 0..32 |
| gear | sequencer | acquisition gear (alpha x4, rho x16) from the start for `GEAR_MAX` = 24 cycles; an early end once `|phi_E| < GEAR_THR` twice is available, off in the presets (below) |
| encoders | `bank_enc`, registers | band (6 bits) and acquisition (5 bits) from the presets; tracking: 32-unit thermometer, `trk[i] = 1` for `i < fine` |
| outputs | `adpll_ctrl` | `en`, `fine_en` (presets; `en` is high from reset on for a preset start); `lock` when `|phi_E| < 1/16` UI for 32 cycles; `lol` when `> 1/4` UI for 8 cycles (held to reset); `settled` = `lock`; `cal_fail` = 0 |

Loop equations as implemented, REF cycle n (`phi(n)` measured from the REF rising edge n):

    I(n)    = I(n-1) + g_i k rho phi(n)        (held at a rail, bounded to [0, 32])
    code(n) = round(I(n) + g_p k alpha phi(n)),  bounded to 0..32
    g_p, g_i = 4, 16 for REF cycles START_CYC .. START_CYC+23, then 1, 1

`code(n)` is registered on the falling edge of cycle n, so the DCO runs half of cycle n on
`code(n-1)` and half on `code(n)`: `phi(n+1) = phi(n) - ((code(n-1) + code(n))/2 - c0)/k` with
`c0` the code of zero frequency error and `k = fref/K_DCO`.

Signal sense: every bank output is in logic sense (larger code = faster DCO). Each drives a kit
inverter whose output is the analog bank line, where high connects a capacitor; so
`fine` ones on the logic side leave `32 - fine` tracking capacitors connected.

Not in this logic yet: the start-up sequencer (bias settle, DCO on, band search in coarse mode),
the calibrations (`K_cf`, offsets and `T_ref/delta` by code density, `K_DCO` per band), the per-word
table and the word change (R9), band hand-off (R10), the register bus, the rail rule of loss of
lock, the synchroniser of the power manager's word. Their presets stand in as parameters.

### Acquisition gear: why by count
With an early end ("until `|phi_E|` is small"), the geared loop ended at the first zero crossing
of the phase, half way through its transient; the integrator then held the x16 increments of a
phase step as a frequency offset, and the normal loop took ~100 cycles to remove it. Model run,
start 0.25 UI early: `phi_E` rose to 0.22 UI and was still 0.18 UI at cycle 39. A fixed 24 cycles
(the geared poles at |z| <= 0.89 have decayed to about 0.06 by then) removes this: the same run
now holds `|phi_E| < 1/16` from cycle 5 (see "Runs"). `docs/failures.md` has the note.

## Fixed-point formats

`Qm.n`: m integer bits (sign included when signed), n fraction bits.

| quantity | format | range, resolution |
|---|---|---|
| `K_cf` (`P_KCF`) | unsigned Q3.8 | 0..8, 1/256 (4.36 -> 1116) |
| `off(c, parity)`, `off_r0` | signed Q4.6 | +-8 fine steps, 1/64; ten words, word `2c + parity` |
| `D` | signed Q10.6 | +-512 fine steps, 1/64 (550 ps = 100 fine steps) |
| `delta/T_ref` (`P_TREF_INV`) | unsigned Q0.28 | 1/727.27 -> 369099; `delta/T_DCO = N * delta/T_ref` kept in Q0.28 |
| `eps`, `phi_E` | signed Q5.12, 17 bits | [-16, 16) UI, 1/4096 UI (0.06 ps at 4 GHz); the two's-complement wrap is the +-16 UI wrap |
| `R_R`, `q` | unsigned 5 bits | modulo 32 |
| `k` (`P_K`) | unsigned Q8.8 | 250 MHz / 1.4 MHz = 178.57 -> 45714 |
| `alpha`, `rho` | unsigned Q0.12 | 400 (2^-4+2^-5+2^-8), 10 (2^-9+2^-11) |
| `k*alpha`, `k*rho` | unsigned Q10.16 | registered from `k`, `alpha`, `rho` |
| `I`, `I + k*alpha*phi_E` | signed Q.16 in 32 bits | tracking LSB, 1/65536 |
| thresholds | unsigned Q5.12 (16 bits) | UI |

## Presets: the parameter file

`model/params.txt`: one `NAME = number` a line, `#` comments. Three groups:
- the logic (`adpll_cosim` parameters): `FCW BAND ACQ TRK K_DCO_HZ F_REF_HZ K_CF T_REF_DELTA
  OFF_C0P0 .. OFF_C4P1 OFF_R0 ALPHA RHO GEAR_MAX GEAR_THR_UI LOCK_THR_UI LOL_THR_UI START_CYC
  FINE_EN`, in physical units (fine steps, Hz, UI); `adpll_cosim` rounds them into the formats
  above (`OFF_CcPp` is `off(c, parity)`);
- the behavioural TDC (`tdc_behav`): `T_S DELTA M_FAST T_START T_RT T_LAG` in ps;
- the Verilog-A DCO: `F_MID BAND_STEP ACQ_STEP TRK_STEP`; and the run: `PHASE_ERR_UI N_CYCLES`.

Interim values: `t_s` = 24 ps, `delta` = 5.5 ps, `K_cf` = 4.36, `T_ref/delta` = 727.27, offsets
0.95 fine steps (`m/delta - 1/2` for the behavioural TDC's floor), DCO 3.996 GHz at band 32,
acquisition 16, tracking 16 (1000 ppm low on purpose, so that the integrator has work), band LSB
3%, acquisition LSB 0.6%, tracking unit 350 ppm (`K_DCO` = 1.4 MHz).

A deck sets other presets by writing its own file and building with it (`-P` flags come from the
file; a line that is not `NAME = number` stops the build):

    make rtl RTL_PRESETS=/abs/run/presets.txt RTL_BUILD=/abs/run

or directly: `iverilog -g2012 -s adpll_cosim -Padpll_cosim.FCW=16 -Padpll_cosim.K_CF=4.41 ...
-o X.vvp rtl/*.sv rtl/cosim/adpll_cosim.sv`. Only the names listed above are parameters; iverilog
stops on an unknown one. `LOG="file"` (a string parameter) makes the wrapper write one line a REF
cycle: cycle, time (ps), `phi_E` (UI), tracking code, gear, lock, q, D (Q10.6).

## The cosim block in a deck

One input vector and one output vector; the first element of a bracket list is the MSB:

    * din: clk_ref rst_n m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 .. qr0 q4 .. q0       (24)
    * dout: en fine_en band5 .. band0 acq4 .. acq0 trk31 .. trk0 lock lol          (47)
    actl [ref_d rst_d m3_d m2_d m1_d m0_d qm5_d qm4_d qm3_d qm2_d qm1_d qr7_d qr6_d qr5_d
    + qr4_d qr3_d qr2_d qr1_d qr0_d q4_d q3_d q2_d q1_d q0_d]
    + [en_d fine_en_d band5_d .. band0_d acq4_d .. acq0_d trk31_d .. trk0_d lock_d lol_d] ctl
    .model ctl d_cosim(simulation="ivlng" sim_args=["/abs/path/build/rtl/adpll_cosim.vvp"] delay=1e-12)

(`..` stands for the full list.) The inputs come through `adc_bridge` (threshold vdd/2,
`rise_delay=1e-12 fall_delay=1e-12`), the outputs go out through `dac_bridge` (`t_rise=1e-12
t_fall=1e-12`) into kit inverters whose outputs are the analog bank lines. `rst_n` may be tied
high: the wrapper resets itself at t = 0 (and treats an undriven input as reset), so the preset
codes, `en` and `fine_en` are on the outputs from the first picosecond. The held TDC and count
lines need no synchroniser: the logic samples them 2 ns after REF rises, long after `rrd`.

ngspice's Icarus shim keeps each port's value in one 32-bit word: a port of more than 32 bits is
mapped wrongly or hangs the run. The 47-bit output is therefore two ports, `dout_hi[14:0]` and
`dout_lo[31:0]`; the shim lists ports in declaration order, so the bracket list above reads them
as one vector. `tests/rtl/cosim_ports.test` checks the order in ngspice (presets on all 47
outputs after reset, REF reaching the logic).

## Build and run

The main Makefile includes `mk/rtl.mk`:
- `make rtl`: `build/rtl/adpll_cosim.vvp` (transistor loop) and `build/rtl/loop_behav.vvp`
  (model), `iverilog -g2012`, presets from `RTL_PRESETS` (default `model/params.txt`);
- `make model`: `build/osdi/dco.osdi` (OpenVAF);
- `make test-rtl`: the Icarus self-checking benches `tests/rtl/tb_*.sv` and the tcltest files
  `tests/rtl/*.test`; prints `rtl: N passed, N failed` and exits 1 on any failure, on a bench
  that does not build or finish, and on a tcltest file that gives no summary;
- synthesis check: `yosys -p "read_slang rtl/*.sv; synth -top adpll_ctrl"` (the cosim wrapper is
  in `rtl/cosim/`, outside the glob).
- the loop model: `make model && tclsh bench/model_loop.tcl ?params? ?--plot docs/loop_behav.png?`
  (run folder `$SIGNOFF_DIR`, else `build/model_loop`; prints `model_loop.*` figures, exits 1
  when the loop does not lock: `dt_n` settled within 10 ps by cycle 32, frequency error over the
  last 8 cycles within 500 ppm, and the logic's `|phi_E| < 1/16` UI over the last 8 cycles).

The model deck: REF from a 250 MHz pulse with 20 ps edges through 100 ohm into 1 fF; REF, the
DCO output and the reset through one `adc_bridge` into `loop_behav_cosim` (din: `ref ck rst_n`;
dout: `en`, the bank codes, `rrd`), whose bank outputs reach the Verilog-A DCO through
`dac_bridge` inputs written `~b5_d ...` (the complement that the kit inverters make in the
transistor loop). All bridges 1 ps. `tran 1p` with a 1 ps step bound: the `adc_bridge` places an
edge up to one step late, and the behavioural TDC times the DCO edges (1 ps against a 5.5 ps
fine step).

The Verilog-A DCO: `f = F_MID (1+BAND_STEP)^(band-32) (1+ACQ_STEP)^(acq-16) (1+TRK_STEP (trk-16))`
with the codes read from the bank lines against vdd/2 (`en` low stops it), phase
`ph = PH0 + idt(f)`, output `vdd/2 (1 + tanh(3 sin 2 pi ph))`. OpenVAF has no array parameters,
so a measured table would enter as one scalar parameter a band.

## Runs (model, interim parameters; schematic runs: none yet)

| run | result |
|---|---|
| `make test-rtl` | `rtl: 32 passed, 0 failed`: Icarus benches decode (194 checks), phase (10), filter (30), encoder (65), closed loop in Icarus alone, 0.25 UI late and early (5 each); tcltest: bench procedures (23), cosim port order in ngspice (3) |
| `yosys -p "read_slang rtl/*.sv; synth -top adpll_ctrl; stat"` | synthesises, 0 errors, 5208 generic cells (most in the three multipliers); not timed: the path TDC code -> eps -> filter -> code is one REF cycle of logic with three multiplies in series (C K_cf, D delta/T_DCO, k alpha phi_E), for the flow to check at 4 ns |
| `tclsh bench/model_loop.tcl --plot docs/loop_behav.png` (start 0.25 UI late) | `phi_E` 0.249 UI at the start; within 1/16 UI from cycle 6, `dt_n` settled (10 ps) at cycle 8, `lock` at cycle 37; frequency error over the last 8 cycles +48.9 ppm (tracking code 19 against the 18.86 needed); `|phi_E|` <= 0.016 UI over the last 8; 0.3-0.4 CPU-min |
| same, start 0.25 UI early (`PHASE_ERR_UI = -0.25`) | `phi_E` -0.252 UI; within 1/16 UI from cycle 5, settled at cycle 14, `lock` at cycle 36; +48.9 ppm; `|phi_E|` <= 0.006 UI over the last 8 |
| same, early start, with the earlier gear (`GEAR_MAX = 12`, `GEAR_THR_UI = 0.0625`) | not locked: `phi_E` 0.198 UI in the last 8 cycles (exit 1); `dt_n` alone would have called it settled at cycle 13 |

![Loop model lock transient](loop_behav.png)

`docs/loop_behav.png`: the model run above (start 0.25 UI late), 40 REF cycles: the logic's
`phi_E` and `dt_n - dt_final` measured on the DCO's output waveform.
