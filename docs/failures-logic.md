# Design failures: loop logic, cosim wrapper and loop model

Each entry: what failed, where it was seen, its cause and the fix.

## Early end of the acquisition gear left the integrator off by a phase step's worth
- Seen: loop model, DCO started 0.25 UI early, gear ending once `|phi_E| < 1/16` twice: `phi_E`
  crossed zero at cycle 5, the gear ended, then `phi_E` climbed to 0.22 UI and was 0.18 UI at cycle
  39 (no lock in 40 cycles). The 0.25 UI late start locked by luck: there the integrator's
  displacement happened to match the DCO's 1000 ppm offset.
- Cause: the geared integrator (rho x16) had taken the phase step's increments; ending the gear at
  the first zero crossing, half way through the geared transient, kept them as a frequency error
  of about 4 tracking LSB, which the normal integrator (0.44 LSB a cycle per UI) removes in ~100
  cycles.
- Fix: the gear runs a fixed 24 cycles (geared poles |z| <= 0.89 have decayed to ~0.06); the early
  end is kept as a preset, off (`GEAR_THR_UI = 0`). Both starts now hold `|phi_E| < 1/16` from
  cycle 5-6.
- The lock measure alone missed it: `dt_n` drifted slowly enough to stay within 10 ps of its last-8
  mean from cycle 13, and the frequency error (290 ppm) was inside 500 ppm, so the run counted
  as settled with `phi_E` at 0.2 UI. `bench/model_loop.tcl` now also requires `|phi_E| < 1/16` UI
  over the last 8 cycles from the logic's log; rerun with the old gear
  (`GEAR_MAX = 12`, `GEAR_THR_UI = 0.0625`, start 0.25 UI early): `locked = 0`,
  `phi_last8_max_ui = 0.198`, exit 1.

## Output vector wider than 32 bits in d_cosim with Icarus
- Seen: the 45-bit output of the model's cosim hung ngspice at the first steps; a 45-bit counter
  test put bits 0..31 of the port on list positions 32..63.
- Cause: ngspice's Icarus shim keeps a port's value in one 32-bit word (`1 << bit` on a 32-bit
  integer), so a wider port overflows.
- Fix: each wrapper's output vector is split into ports of at most 32 bits (`dout_hi`, `dout_lo`),
  declared in order; the shim concatenates ports in declaration order, so the deck's bracket list
  is unchanged. Checked in ngspice by `tests/rtl/cosim_ports.test`.

## Model parameters of the Verilog-A DCO silently ignored
- Seen: the model loop "locked" at the preset tracking code with 0 ppm error although `F_MID` was
  set 1000 ppm low: the DCO ran at the default 4.0 GHz.
- Cause: `.model dcom dco(f_mid=... ph0=...)` with no space before the parenthesis: ngspice (45)
  dropped the first parameter of the OSDI model without a message (checked: `dco(f_mid=3.5e9
  ph0=0.25)` kept 4.0 GHz, `dco (f_mid=3.5e9 ph0=0.25)` gave 3.5 GHz).
- Fix: the deck writes `.model dcom dco (...)`. Any deck that sets OSDI model parameters in
  parentheses needs the space.

## Initial condition of idt() not applied
- Seen: `V(ph) <+ idt(f, PH0)` started the phase at 0 whatever PH0 (OpenVAF build of the DCO).
- Fix: `V(ph) <+ PH0 + idt(f, 0.0)`.

## Registers unknown when reset has no edge
- Seen: Icarus benches with `rst_n` low from t = 0 and released before the first REF falling edge
  left every register x (`fine = x`, `phi_E = 0` in the log).
- Cause: the asynchronous reset acts on an edge of `rst_n` or on a clock edge while it is low;
  neither happened. In d_cosim an input that ngspice has not driven reads x or z, so the same can
  happen in a deck.
- Fix: the cosim wrapper makes its own reset edge at t = 0 (`por_n`) and treats an input that is
  not a clean 1 as reset (`=== 1'b1`); the test benches give reset an edge.

## The wrapper hid the top from yosys
- Seen: `yosys -p "read_slang rtl/*.sv; synth -top adpll_ctrl"`: `Module adpll_ctrl not found`,
  and `$fdisplay`, `#1` unsupported.
- Cause: read_slang elaborates every top-level unit; with `adpll_cosim` in `rtl/`, `adpll_ctrl`
  was no longer a top, and the wrapper's observation log is not synthesisable.
- Fix: the wrapper lives in `rtl/cosim/` (outside the glob); its log is under `ifndef SYNTHESIS`.

## Log files overwritten and shifted
- Seen: the logic's cycle log was empty after the model run; later its `phi_E` read N = 16 UI off.
- Cause: the log had the name of ngspice's own log (`loop_behav.log`), which the runner writes;
  and it was printed 1 ps after the falling edge, when `R_R` had already advanced by N.
- Fix: the log is `logic_cycles.log`; it samples `phi_E`, `q` and `D` at the edge and prints the
  new code 1 ps later.

## Typed string parameter override in Icarus
- Seen: `parameter string LOG` passed down a level: `Unable to bind variable 'LOG'` (Icarus 13).
- Fix: an untyped parameter (`parameter LOG = ""`).
