# Design failures: retimer, integer counter, output and duty corrector

Each note: what failed, in which run, the cause, the fix.

## Duty corrector ran 3.4% high at ss (single-stage amplifier)
- Seen: bench `dcc` at ss, 2.0 GHz, 60% input: spine duty 53.40% (row limit 52%); the average
  sat 21 mV above vdd/2 in a schematic run of the same case.
- Cause: the integrating amplifier was one stage (nmos pair, pmos mirror, capacitor on its
  output). To correct 60% input vc must sit near 0.22 V at ss; there the output-side stack of the
  pair leaves its saturation region, the gain falls to about 15 and the input must stand 20 mV
  off balance to hold vc. The offset moved with vc, so it depended on the input duty.
- Fix: a two-stage Miller integrator (`dcc_amp.sp`): stage 1's output stays at its mirror's gate
  voltage for any vc, and the pmos common-source stage swings vc. Same case afterwards: 50.25%.

## Amplifier gain too low with single devices
- Seen: DC sweep of the first amplifier at tt: 9 mV input offset at vc = 0.25 V.
- Cause: a 20 nm channel has an intrinsic gain near 10; two in series were not enough.
- Fix: four devices in series in the pair and the mirror (1.5 mV at vc = 0.25 V before the
  second stage was added).

## Spine duty and its RC average disagreed by 0.7% at 4 GHz
- Seen: schematic run at tt, 4 GHz, 50% input, equal pmos and nmos fins in the last buffer.
- Cause: the rise of the spine had a longer tail than its fall; the detector regulates the
  average, the row reads 50% crossings.
- Fix: last stage 36 pmos / 28 nmos fins: 0.2% apart.

## Counter stopped counting at ss, 7.7 GHz
- Seen: bench `clocking` at ss with ck at 7.7 GHz: bit 0 stuck, 160 count errors (at 4 GHz: none).
- Cause: at 125 C and 0.665 V the TSPC toggle loop (qb back to d through stage 1's two series
  pmos) does not settle in a 65 ps half period.
- Fix: none needed for the product: 7.7 GHz is the fastest band at ff; the slow corner's top band
  is about 4.1 GHz. The bench runs ss at 5.5 GHz (no errors in a schematic run) and states it.

## Operating point with singular-matrix warnings
- Seen: bench `dcc` at ss: gmin stepping warned of a singular matrix at a kit buffer's internal
  node; bench `clocking`: at the TSPC flops' internal nodes, which have no DC path.
- Fix: `dcc` goes straight to source stepping (`gminsteps=0`); `clocking` starts from zero with
  the supplies up (`uic`) and reads nothing before 0.5 ns.

## Open: timestep too small at en's rise, 2 GHz, 40% input
- Seen: bench `dcc` (power-up form) at tt and ff: ngspice stops with "timestep too small" at the
  clock input node `cki` about 20 ps after en rises (2.56 ns); the 4 GHz runs pass.
- Cause: not found yet. A wire load on `cki` did not help. Next: move en's rise away from the
  clock's edges, or slow en's edge.
