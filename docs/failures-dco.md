# Design failures: bias and DCO

Each note: what failed, its cause, the fix. Runs are the DCO bench (`bench/dco.tcl`) and the
sizing decks that preceded it, all on the schematic.

## First sizing ran fast at both ends
- Seen: the first cut (9 fF band units, no fixed load) gave 7.16 GHz at the top band and 1.49 GHz
  at the bottom at tt: both about 16% fast.
- Cause: the off-state load of the banks (a switch junction in series with each capacitor, about
  the wire load of the inner node) was smaller than assumed, so the ring's own capacitance was
  lower than the tracking step calculation took.
- Fix: a fixed 22 fF in each half of the band bank (it sets the top band without changing the
  tracking step, which depends on the stage drive only) and the band unit raised to 11 fF.

## Off capacitors loaded the ring by their history
- Seen: at ss the preset codes (band 63, acq 23, trk 25) measured 3.980 GHz in a run of their own,
  where the same band and acquisition code had read 3.979 GHz at tracking 16 and 3.993 GHz at
  tracking 20 in the run that stepped to them: nine more units out had moved nothing.
- Cause: the banks were capacitors from the ring node to an inner plate that an nmos tied to vss.
  Off, the plate floats and follows the node; when the node falls, the plate goes below vss by up
  to the node swing times C/(C + C_plate), the off switch conducts backwards, and the plate's
  charge (so the unit's load) depends on where it was left: unit by unit, on the code history.
- Fix: the switch moved to the ring side (node - nmos - capacitor - vss) in the band and
  acquisition banks: off, every terminal stays between vss and vdd and the node sees only the
  junction; and the tracking unit became a 3-fin pmos varactor (gate on the node, source and drain
  on the line), one device a unit with no floating plate. The tracking step, which the inner
  plate's wire had diluted before, was then measured again: 4 fins gave 364 ppm at tt in a sizing
  deck and 3 fins 426 ppm in the bench at tt; 2 fins were kept (359 ppm tt, 171 ss, 396 ff). With
  the switch on the ring side the band unit became 24.5 fF and the fixed load 26 fF a half, and the
  acquisition unit 1.3 fF.

## Tracking step spreads more than the frequency across corners
- Seen: in the sizing decks the tracking unit's step at 4 GHz was 381 ppm at tt and 629 ppm at ss
  (1.65x), while the ring's free-running frequency fell only to 0.75x at ss.
- Cause: the step is the unit's switched capacitance over the ring's switched capacitance at 4 GHz,
  and that capacitance scales with the stage drive (slower and hotter at ss), while C is 10% larger
  (cscale = 1.1) at ss.
- Fix: the stack widened from 128 to 160 fins and the unit set to 0.245 fF, for ~295 ppm at tt, so
  that ss stays below 500 ppm. (A linear estimate then put the acquisition and tracking span at
  ~7% of the slowest band's period; the bench measured 18-25%: a node that follows a heavily
  loaded one is more sensitive, because its stage switches on a slow input ramp. Overlap is not
  short.) The tracking unit was later replaced by a varactor (below).

## d_source ignored its vectors
- Seen: the bench's first run never started the ring; en stayed low for the whole transient.
- Cause: XSPICE d_source misreads times written with an exponent (1.0e-10) or as "100ps": it kept
  only the first vector. Times written as plain decimals with a unit ("0.100000ns") are read.
- Fix: the bench writes every vector time as `%.6fns`.

## Singular matrix at the operating point
- Seen: "singular matrix: check node xi_acq4.n_m1_d" (inside a kit inverter) in the first
  operating-point iteration; ngspice went on by gmin stepping, but the bench's runner rightly
  treats the message as a failure. With `.option noopiter` the direct start was skipped, but gmin
  stepping then warned of the stopped ring's stack node (xd.xs1.ne) and a tracking line.
- Cause: the operating point of a stopped ring: with en low and the bias off, the stack nodes of
  the ring and the kit cells' internal nets have almost no conductance.
- Fix: no operating point: the transient starts from zero (`uic`) with en held low for 100 ps,
  so that the bias and the ring start up as they do on power-up; the ring runs from ~1.5 ns (tt).
  At ff that start did not converge at 46 ps (time step too small at the bias's en inverter, xb.enb,
  before en rose): the bench now starts the bias in its off state (`.ic` enb = vdd, vbp = vdd,
  vbn = 0), which is where en low holds it.

## Time step too small at the ring's first edge
- Seen: with a largest step of 11.7 ps or 15 ps (T/50 of the slow bands), the transient stopped at
  the ring's first rising edge after the bias start-up: "Timestep too small ... trouble with node
  xb.enb", with trap and with gear alike; 6, 8 and 10 ps ran.
- Cause: after a long quiet start-up at the largest step, the first fast edge of the heavily loaded
  ring does not converge from the predictor's guess.
- Fix: the bench's largest step is T/50 of the fastest point of a run but never above 8 ps.
- Seen again at ff (-40 C) with 8 ps: "trouble with node xb.enb" at 18.9 ns in the first run, at
  0.12 ns with a stronger en inverter; the first nanosecond ran with 2 ps (trap) and with gear.
- Fix: at ff the cap is 4 ps. The cause at the bias's en inverter was not found; the node is
  static there, which points at the solver's step control rather than the circuit.

## Band codes not monotonic at the carries
- Seen (bench dco, tt, with the bank lines driven through kit INVx1 as the logic drives them):
  band 16's lowest frequency below band 15's (1.713 against 1.755 GHz) and band 32's below band
  31's (2.145 against 2.329 GHz); the same two codes on ideal lines gave 1.970 and 2.011 GHz, in
  order.
- Cause: the large band switches' gate-to-channel capacitance couples the ring node's swing into
  the bank line, and an INVx1 (a few kilo-ohms) cannot hold a line of tens of fF against it: the
  gate of an on switch rides down with the node and that of an off one rides up, so the large bits
  switch less (and the off ones leak more) than the small bits, per unit.
- Fix: not made. The overlap of adjacent bands (10-45%) keeps every pair covered, so a band
  search still finds 4 GHz in range, but a binary search over a non-monotonic code can stop one
  carry off. A stiff line at the switch (a local driver per band bit inside the bank, +12 devices
  with one leaf holding both halves) or smaller switches on the upper bits is the fix to make.

## A fresh start at the preset codes reads lower than the stepped run predicts
- Seen: tt 3.9954 GHz at the preset (band 52, acq 15, trk 10) where the stepped run's points
  predict ~4.000 GHz; ss 3.9815 GHz at (62, 17, 7) where ~4.000 GHz was predicted (~23 tracking
  steps at ss).
- Cause: an off band or acquisition bit leaves its capacitor on a floating inner node behind a
  switch whose subthreshold leakage (LVT, large at 125 C) slowly pulls that node toward the ring
  node's mean; until it settles (tens of ns) the off bit still loads the ring, and how much depends
  on where its inner node was left: at 0 V after a start from zero, near vdd - Vth after it was on.
- Fix: not made; the preset is measured as it is. Stacked (longer) switches would cut the leakage
  about tenfold at the cost of Ron; a keeper holding an off bit's inner node is the other choice.

## The transient stopped short of the last window
- Seen: ss, run bands_slow: "window 127.37 .. 138.903 ns is outside the data (.. 138.900 ns)".
- Cause: the bench wrote the stop time with four digits (`%.4e`), rounding it below the end of
  the last window.
- Fix: the stop time is written with nine digits and 5 ps past the last window.
