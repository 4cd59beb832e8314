* tdc_launch: launch of the Vernier conversion, tap buffers, RRD buffer
.subckt tdc_launch vdd vss p1 p2 p3 p4 p5 q1 q2 q3 q4 q5 qb1 qb2 qb3 qb4 qb5 rrd en slow fast rrdb hold pt1 pt2 pt3 pt4 pt5 pb5
* RRD buffer: drives the clocks of the 5 coarse and 4 counter arbiters and the replica.
Nr1n rr1 rrd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr1p rr1 rrd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr2n rrdb rr1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07   $ about 40 fins of clock load
Nr2p rrdb rr1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07

* margin m: replica taps 30% below the ring's, 0.1 fF moves it 12.5 ps at tt
* replica stage 1: NAND(rrdb, en); the ring stage's cell and tap load
N1re r1 en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1ra r1 rrdb ru1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1rb ru1 rrdb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1rc r1 rrdb rd1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1rd rd1 en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1ln rl1 r1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a tap's load: its buffer inverter
N1lp rl1 r1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctap1 r1 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* replica stage 2: second input tied high; the ring stage's cell and tap load
N2re r2 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2ra r2 r1 ru2 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2rb ru2 r1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2rc r2 r1 rd2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2rd rd2 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2ln rl2 r2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a tap's load: its buffer inverter
N2lp rl2 r2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctap2 r2 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* replica stage 3: second input tied high; the ring stage's cell and tap load
N3re r3 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3ra r3 r2 ru3 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3rb ru3 r2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3rc r3 r2 rd3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3rd rd3 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3ln rl3 r3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a tap's load: its buffer inverter
N3lp rl3 r3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctap3 r3 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* hold: an unresolved coarse latch keeps its value, which the select decodes
Nh1n hb rl3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ hold buffer: rl3 carries the load of a ring tap's pt inverter
Nh1p hb rl3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nh2n hold hb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ drives 5 latches (30 fins of gate)
Nh2p hold hb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* replica stage 4: second input tied high; the ring stage's cell and tap load
N4re r4 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4ra r4 r3 ru4 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4rb ru4 r3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4rc r4 r3 rd4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4rd rd4 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4ln rl4 r4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a tap's load: its buffer inverter
N4lp rl4 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctap4 r4 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* replica stage 5: second input tied high; the ring stage's cell and tap load
N5re r5 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5ra r5 r4 ru5 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N5rb ru5 r4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N5rc r5 r4 rd5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5rd rd5 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N5ln rl5 r5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a tap's load: its buffer inverter
N5lp rl5 r5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctap5 r5 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* replica stage 6: second input tied high; the ring stage's cell and tap load
N6re r6 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N6ra r6 r5 ru6 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N6rb ru6 r5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N6rc r6 r5 rd6 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N6rd rd6 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N6ln rl6 r6 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ a tap's load: its buffer inverter
N6lp rl6 r6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctap6 r6 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* replica stage 7: second input tied high; the ring stage's cell and tap load
N7re r7 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N7ra r7 r6 ru7 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N7rb ru7 r6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N7rc r7 r6 rd7 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N7rd rd7 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ctap7 r7 vss {0.42f*cscale}                   $ the ring's 0.60f less 30%: sets margin m (below)
* arm at RRD + 4 t_s: after tap c+2's first toggle, before its second
* fast path after the replica, as a falling tap's branch: buffer inverter, open gate, NAND3
Nfin xfb r7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08         $ stage 7's tap buffer
Nfip xfb r7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdn xfd xfb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07        $ the pt inverter's load, as at a tap
Nfdp xfd xfb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nfcn xfc xfb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07        $ the counter's load, as at pb5
Nfcp xfc xfb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nfgn xf vdd xfb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08         $ the open complement gate
Nfgp xf vss xfb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfon xf vss xfd vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08         $ the closed true gate, as at a tap
Nfop xf vdd xfd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3pa gf r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3pb gf vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3pc gf xf vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3na gf xf gfa vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nf3nb gfa vdd gfb vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nf3nc gfb r4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* fast merge, as the slow one: gf on one pull-up, four held off
Nf5p1 fast gf vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf5p2 fast vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf5p3 fast vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf5p4 fast vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf5p5 fast vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf5r fast rl4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* tap 1: buffers; polarity x1 = q1 ? pt1 : pb1; select e = XNOR(q4, q5) (tap 4 last, launch tap 1)
N1in pb1 p1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ the tap's only load: one-fin inverter
N1ip pb1 p1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1jn pt1 pb1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ true copy for the arbiter and the mux: two fins, sharp
N1jp pt1 pb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1dn pd1 pb1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ dummy: pb1 loaded as pb5, which also clocks the counter
N1dp pd1 pb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1tn x1 q1 pt1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ true gate, open when q1 = 1
N1tp x1 qb1 pt1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1cn x1 qb1 pb1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ complement gate, open when q1 = 0
N1cp x1 q1 pb1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1sn e1 q4 q5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ XNOR: q5 when q4 = 1
N1sp e1 qb4 q5 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1un e1 qb4 qb5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ XNOR: qb5 when q4 = 0
N1up e1 q4 qb5 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N13pa g1 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NAND3(x, e, arm), x nearest the output
N13pb g1 e1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N13pc g1 x1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N13na g1 x1 g1a vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N13nb g1a e1 g1b vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N13nc g1b r4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* tap 2: buffers; polarity x2 = q2 ? pt2 : pb2; select e = XNOR(q5, q1) (tap 0 last, launch tap 2)
N2in pb2 p2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ the tap's only load: one-fin inverter
N2ip pb2 p2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2jn pt2 pb2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ true copy for the arbiter and the mux: two fins, sharp
N2jp pt2 pb2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2dn pd2 pb2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ dummy: pb2 loaded as pb5, which also clocks the counter
N2dp pd2 pb2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2tn x2 q2 pt2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ true gate, open when q2 = 1
N2tp x2 qb2 pt2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2cn x2 qb2 pb2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ complement gate, open when q2 = 0
N2cp x2 q2 pb2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2sn e2 q5 q1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ XNOR: q1 when q5 = 1
N2sp e2 qb5 q1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2un e2 qb5 qb1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ XNOR: qb1 when q5 = 0
N2up e2 q5 qb1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N23pa g2 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NAND3(x, e, arm), x nearest the output
N23pb g2 e2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N23pc g2 x2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N23na g2 x2 g2a vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N23nb g2a e2 g2b vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N23nc g2b r4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* tap 3: buffers; polarity x3 = q3 ? pt3 : pb3; select e = XNOR(q1, q2) (tap 1 last, launch tap 3)
N3in pb3 p3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ the tap's only load: one-fin inverter
N3ip pb3 p3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3jn pt3 pb3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ true copy for the arbiter and the mux: two fins, sharp
N3jp pt3 pb3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3dn pd3 pb3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ dummy: pb3 loaded as pb5, which also clocks the counter
N3dp pd3 pb3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3tn x3 q3 pt3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ true gate, open when q3 = 1
N3tp x3 qb3 pt3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3cn x3 qb3 pb3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ complement gate, open when q3 = 0
N3cp x3 q3 pb3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3sn e3 q1 q2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ XNOR: q2 when q1 = 1
N3sp e3 qb1 q2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3un e3 qb1 qb2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ XNOR: qb2 when q1 = 0
N3up e3 q1 qb2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N33pa g3 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NAND3(x, e, arm), x nearest the output
N33pb g3 e3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N33pc g3 x3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N33na g3 x3 g3a vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N33nb g3a e3 g3b vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N33nc g3b r4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* tap 4: buffers; polarity x4 = q4 ? pt4 : pb4; select e = XNOR(q2, q3) (tap 2 last, launch tap 4)
N4in pb4 p4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ the tap's only load: one-fin inverter
N4ip pb4 p4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4jn pt4 pb4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ true copy for the arbiter and the mux: two fins, sharp
N4jp pt4 pb4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4dn pd4 pb4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ dummy: pb4 loaded as pb5, which also clocks the counter
N4dp pd4 pb4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4tn x4 q4 pt4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ true gate, open when q4 = 1
N4tp x4 qb4 pt4 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4cn x4 qb4 pb4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ complement gate, open when q4 = 0
N4cp x4 q4 pb4 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4sn e4 q2 q3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ XNOR: q3 when q2 = 1
N4sp e4 qb2 q3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4un e4 qb2 qb3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ XNOR: qb3 when q2 = 0
N4up e4 q2 qb3 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N43pa g4 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NAND3(x, e, arm), x nearest the output
N43pb g4 e4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N43pc g4 x4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N43na g4 x4 g4a vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N43nb g4a e4 g4b vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N43nc g4b r4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* tap 5: buffers; polarity x5 = q5 ? pt5 : pb5; select e = XNOR(q3, q4) (tap 3 last, launch tap 5)
N5in pb5 p5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ the tap's only load: one-fin inverter
N5ip pb5 p5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5jn pt5 pb5 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ true copy for the arbiter and the mux: two fins, sharp
N5jp pt5 pb5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N5tn x5 q5 pt5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ true gate, open when q5 = 1
N5tp x5 qb5 pt5 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5cn x5 qb5 pb5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ complement gate, open when q5 = 0
N5cp x5 q5 pb5 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5sn e5 q3 q4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ XNOR: q4 when q3 = 1
N5sp e5 qb3 q4 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5un e5 qb3 qb4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ XNOR: qb4 when q3 = 0
N5up e5 q3 qb4 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N53pa g5 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08     $ NAND3(x, e, arm), x nearest the output
N53pb g5 e5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N53pc g5 x5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N53na g5 x5 g5a vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N53nb g5a e5 g5b vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N53nc g5b r4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* slow merge: five parallel pull-ups, one reset; every tap sees the same node
* a series NAND5 gave each tap its own delay: an input charges the stack nodes above it
Ns5p1 slow g1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns5p2 slow g2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns5p3 slow g3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns5p4 slow g4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns5p5 slow g5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns5r slow rl4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ reset while not armed (rl4 = NOT r4): slow floats low from the arm to the launch
* wire loads
Cwxfc xfc vss {cw}
Cwhb hb vss {cw}
Cwhold hold vss {cw}
Cwpd4 pd4 vss {cw}
Cwpd3 pd3 vss {cw}
Cwpd2 pd2 vss {cw}
Cwpd1 pd1 vss {cw}
Cwrr1 rr1 vss {cw}
Cwrrdb rrdb vss {cw}
Cwr1 r1 vss {cw}
Cwr2 r2 vss {cw}
Cwr3 r3 vss {cw}
Cwr4 r4 vss {cw}
Cwr5 r5 vss {cw}
Cwr6 r6 vss {cw}
Cwr7 r7 vss {cw}
Cwru1 ru1 vss {cw}
Cwru2 ru2 vss {cw}
Cwru3 ru3 vss {cw}
Cwru4 ru4 vss {cw}
Cwru5 ru5 vss {cw}
Cwru6 ru6 vss {cw}
Cwru7 ru7 vss {cw}
Cwrd1 rd1 vss {cw}
Cwrd2 rd2 vss {cw}
Cwrd3 rd3 vss {cw}
Cwrd4 rd4 vss {cw}
Cwrd5 rd5 vss {cw}
Cwrd6 rd6 vss {cw}
Cwrd7 rd7 vss {cw}
Cwrl1 rl1 vss {cw}
Cwrl2 rl2 vss {cw}
Cwrl3 rl3 vss {cw}
Cwrl4 rl4 vss {cw}
Cwrl5 rl5 vss {cw}
Cwrl6 rl6 vss {cw}
Cwxfb xfb vss {cw}
Cwxfd xfd vss {cw}
Cwxf xf vss {cw}
Cwgf gf vss {cw}
Cwgfa gfa vss {cw}
Cwgfb gfb vss {cw}
Cwfast fast vss {cw}
Cwslow slow vss {cw}
Cwpb1 pb1 vss {cw}
Cwpt1 pt1 vss {cw}
Cwx1 x1 vss {cw}
Cwe1 e1 vss {cw}
Cwg1 g1 vss {cw}
Cwg1a g1a vss {cw}
Cwg1b g1b vss {cw}
Cwpb2 pb2 vss {cw}
Cwpt2 pt2 vss {cw}
Cwx2 x2 vss {cw}
Cwe2 e2 vss {cw}
Cwg2 g2 vss {cw}
Cwg2a g2a vss {cw}
Cwg2b g2b vss {cw}
Cwpb3 pb3 vss {cw}
Cwpt3 pt3 vss {cw}
Cwx3 x3 vss {cw}
Cwe3 e3 vss {cw}
Cwg3 g3 vss {cw}
Cwg3a g3a vss {cw}
Cwg3b g3b vss {cw}
Cwpb4 pb4 vss {cw}
Cwpt4 pt4 vss {cw}
Cwx4 x4 vss {cw}
Cwe4 e4 vss {cw}
Cwg4 g4 vss {cw}
Cwg4a g4a vss {cw}
Cwg4b g4b vss {cw}
Cwpb5 pb5 vss {cw}
Cwpt5 pt5 vss {cw}
Cwx5 x5 vss {cw}
Cwe5 e5 vss {cw}
Cwg5 g5 vss {cw}
Cwg5a g5a vss {cw}
Cwg5b g5b vss {cw}
.ends tdc_launch
