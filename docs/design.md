# badger-tile: design notes and block contracts

The blocks, their ports, signal senses and timing, as the decks, the logic and the benches use
them. Targets are at tt (ss / ff) unless a figure names its run; measured figures belong in
the datasheet's results table (`docs/datasheet.md`) with the run that made them.

## Conventions (every netlist)
- One block a file under `spice/`, a hand-written `.subckt` whose name is the file's name. Leaf
  blocks are `[[cell]]` entries of `signoff/adpll.toml`; parents (`dco.sp`, `vernier.sp`, `tdc.sp`,
  `dco_count.sp`, `clkout.sp`, `adpll.sp`) only instantiate leaves and are `.include`d by the decks.
- Devices: `N<name> d g s b nmos_lvt|pmos_lvt l=20n nfin=<n>` (names start with N; bulk of a pmos at
  vdd, of an nmos at vss). "Two gates in series" is the kit's longer-channel device (a stacked pair).
  The reason for each size is a short comment beside the device.
- Junctions: every device carries `asej adej psej pdej`, drawn from one fin's source/drain cell:
  the fin pitch (27 nm) by the gap between gates (gate pitch 54 nm less the 20 nm gate, 34 nm), so
  918 nm² a fin; the fins of a device share one merged diffusion, whose edge away from the gate is
  27 nm a fin plus its two 34 nm ends: `A = nfin·918e-18 m²`, `P = nfin·27e-9 + 68e-9 m`. Without
  them BSIM-CMG (bulkmod = 1) simulates no junction capacitance.
- Every local net carries a wire load `C<x> <net> vss {cw}`. Every resistor is written `{R0*rscale}`
  and every capacitor `{C0*cscale}` (for example `Cb n vss {0.2f*cscale}`); the kit has no passives.
- No ideal source, switch, delay or amplifier in or between blocks. No `m=` on an own subcircuit:
  repeat the instance.
- Kit cells (LVT, `asap7sc7p5t_28_L.sp`, names `*_ASAP7_75t_L`, ports `VSS VDD <inputs> <output>` in
  the kit's order) may drive and load the blocks; a bench names the kit cells it uses in its `cell` list.

## Corners
From `signoff/adpll.limits.toml`: tt 0.70 V 25 °C; ss 0.665 V 125 °C (R ×1.2, C ×1.1); ff 0.735 V
−40 °C (R ×0.8, C ×0.9); `cw` = 0.15 fF. A bench reads them through `tcl/spice.tcl`
(`spice::corner`), which fails when signoff did not set them.

## Benches
A bench is a Tcl script `bench/<name>.tcl` run by signoff as a command bench. It builds plain
ngspice decks with `spice::deck` (corner header, leaf cells, parents, body, control), runs them with
`spice::run` in `$SIGNOFF_DIR` (one folder a run, one thread), reads `wrdata` output with
`spice::read_wrdata`, measures with the project's Tcl library (`tcl/`, each procedure tested in
`tests/`), and prints figures as `name = number` (`spice::figure`). It exits non-zero on any failure.
Clocks enter through a source resistance with real edges (20 ps at 250 MHz into a kit buffer), each
block is loaded by its next stage, and the transient uses trap.

## Signal senses
- Bank lines at the analog blocks (`band*`, `acq*`, `trk*`): high connects that capacitor (slower).
  The logic drives the complement through a kit inverter, so a larger logic code is a faster DCO.
- `en` high runs the bias and the DCO; `fine_en` high runs the Vernier (fine mode).
- Bus order in every port list is MSB first.

## Blocks and ports

| block | `.subckt` ports | contract |
|---|---|---|
| bias | `bias vdd vss en vbp vbn` | light starving bias for the DCO and the duty amplifier; start-up that cannot rest at zero |
| DCO | `dco vdd vss en vbp vbn band5..band0 acq4..acq0 trk31..trk0 ck ckb` | 5-stage starved ring; 6-bit binary band bank, 5-bit binary acquisition bank, 32-unit unary tracking bank; `ck`/`ckb` buffered taps that drive retimer, counter and output |
| retimer | `retimer vdd vss ref ck rrd` | REF sampled on DCO rising edges by two flops; `rrd` rises one DCO period after the first DCO rising edge that follows the REF rising edge, and falls likewise after REF falls |
| integer counter | `dco_count vdd vss ck rrd q4 q3 q2 q1 q0` | 5-bit synchronous TSPC count of DCO rising edges (leaf `tspc_dff`); the outputs are captured on the first DCO falling edge after `rrd` rises and held until the next |
| TDC | `tdc vdd vss ref rrd fine_en m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0` | phase-scaled Vernier (below); all outputs held from conversion end until the next `rrd` |
| output | `clkout vdd vss vbn ck en out` | edge-adjust inverter, buffers to the 50 fF spine, RC duty detector and integrating amplifier |
| analog top | `adpll vdd vss ref_in clk_out en fine_en band5..band0 acq4..acq0 trk31..trk0 m3..m0 qm5..qm1 qr7..qr0 q4..q0 rrd` | REF input buffer (kit cells), bias, DCO, retimer, counter, TDC, output |

## TDC: code definition (frozen; the logic's decode follows this)
REF's rising edge (START) opens the NAND of the phase-regulator ring; the edge passes a tap every
`t_s`. Taps `p1` (NAND output) to `p5`; at rest (START low) `p1..p5` = 1 0 1 0 1. The ports
(`tdc vdd vss ref rrd fine_en m3..m0 qm5..qm1 qr7..qr0`) and the decode below are frozen: the
remedy for late coarse arbiters (the launch reports what it used) changed neither.
- Rotation counter: `m3..m0` is the Gray code of P, the number of `p5` toggles since START, captured
  at `rrd`'s rising edge.
- Coarse arbiters: `qm_k` is `p_k` sampled at `rrd`'s rising edge, frozen from `rrd` + 3 `t_s`
  (the launch replica's third stage) until `rrd` falls. An arbiter that resolves later keeps the
  value its latch holds, and the launch decodes the same frozen values: the launched tap is c+2 of
  the reported c whatever the arbiters' resolution time. Only a tap at the strobe can be
  unresolved then, and for it either value is a right coarse call (the Vernier window holds r on
  both sides of the boundary).
- Parity: the count of `p5` toggles has the parity `NOT qm5`. When the parity of P differs, the
  counter was captured before it had counted the last `p5` edge: P := P + 1.
- Stage count in the current pass: `s_k = qm_k XOR rest_k XOR (P mod 2)` for k = 1..4, `rest` =
  1 0 1 0; c = number of ones in `s_1..s_4` (a thermometer; counting ones makes it bubble tolerant).
  The coarse code is C = 5P + c: the number of tap toggles since START.
- Launch: the next toggle of tap c+2 (taps counted modulo 5, one rotation later: `T_nor + 2 t_s`
  after tap c's) starts the slow line, inverted when it is a falling edge so that both lines carry a
  rising edge; `rrd` through a 7-stage replica of the ring stage plus margin m starts the fast line.
  The slow edge leads by `r + m`, r being the time from tap c's last toggle to `rrd`.
- Vernier arbiters: `qr_i` = 1 when the slow edge still leads at stage i+1 (`qr0` the first);
  f = number of ones.
- Fine code: `D = C * K_cf + f - off(c, P mod 2) - (P = 0 ? off_r0 : 0)`, `K_cf = t_s / Δ`, in fine
  steps Δ. Coarse mode (`fine_en` low) uses C alone (`D = C * K_cf + K_cf / 2`); the Vernier does
  not start and `qr` keeps the last fine conversion's bits. The logic calibrates `K_cf` and the ten
  offsets by code density at its cold start (docs/logic.md); `off_r0` keeps its register value,
  since the TDC's input is a DCO period or more at words 8..16 and P = 0 does not occur in fine
  mode. Preset runs take the values that `tdcchar::measure` gives at the corner.
- Decoders: `tcl/tdcmeas.tcl` (`tdcmeas::decode`, `tdcmeas::fine`) and `rtl/tdc_decode.sv` (K_cf Q3.8,
  offsets Q4.6, D Q10.6); `tests/rtl/tdc_decode_equal.test` decodes one set of the bench's
  conversions in both and requires equal codes.

## Frequency plan and phase error (logic, REF domain)
Per REF cycle n: `R_R += N`; `R_V` = the held count `q`; `eps = D * Δ / T_DCO` with
`T_DCO / Δ = (T_ref / Δ) / N`; `phi_E = R_R − R_V + eps − 1/2`, wrapped to ±16. The logic
captures the held codes on REF's falling edge and registers the bank codes on the next falling
edge: 1.5 REF cycles from the sampling edge (`docs/logic.md`, pipeline). Each gain times `phi_E`
is folded into one sum of products of the decoded P, c and f, so that one multiply stands between
a code and the filter. Type-II PI in positional form: `I += k·rho·phi_E; fine = I + k·alpha·phi_E`,
`k = fref / K_DCO`, alpha = 2⁻⁴+2⁻⁶+2⁻⁷+2⁻⁸, rho = 2⁻⁹+2⁻¹²; acquisition gear alpha ×2, rho ×8
(×4/×16 is unstable at this latency); the integrator is clamped at the rails.

## Rules the later parts follow
Each stands with the test that shows it (`docs/review.md`).
- Per-word table (R9, R10): the drift measured at the current word is applied to every entry of
  the table, not only to the current word's (`docs/logic.md`, "Per-word table and word change";
  logic bench case stale-table). During a word change the acquisition code steps when the
  integrator nears a rail; the band does not (band hand-off is not built: `signoff/pending`).
- Power-manager handshake: the tile returns an `ack` toggle that equals `req` only after the new
  word has passed the 32-cycle lock test; `settled` falls on the cycle the new request is seen. The
  manager holds the word and sends no new request until `ack` matches `req`.
- Duty: the duty benches (`dcc`, `dcc_mc`) run at 2.0 and 4.0 GHz and report the least and greatest
  duty over both; the edge-adjust range is at least ±50 ps plus margin at every corner.
- TDC input range: RRD is the retimer's second flop, one DCO period after the first DCO edge that
  follows REF. At word 8 the REF-to-RRD interval reaches 1000 ps plus the retimer's delay, so the
  TDC's range, linearity and finish time are budgeted for that, and its sweep is extended beyond
  the 550 ps of the rows, which stay; the loop's ten transistor cycles at ss run at word 8.
- Re-zeroing: the phase is re-zeroed by whole cycles only (`R_R` := the integer that brings
  `phi_E` within ±1/2); the acquisition gear pulls in the fraction. After each word change the
  logic bench checks that `eps` settles near 1/2.
