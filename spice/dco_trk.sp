* dco_trk -- one unit of the DCO's 32-unit unary tracking bank: a pmos varactor, gate on the ring
* node, source and drain on the line t. Line high (vdd): the channel inverts while the node is
* below vdd - |Vth|, most of the swing, and the unit loads the node with its gate capacitance
* (slower: high connects). Line low: the channel never forms and the unit leaves only its depletion
* and overlap capacitance. One device a unit and no floating plate: a switched capacitor whose
* plate floats when off conducted backwards below vss and made its off load depend on its history.
* Two fins give 359 ppm a unit at 4 GHz at tt (171 at ss, 396 at ff) with the 160-fin stage drive.
.subckt dco_trk vdd n t
Nv  t   n   t   vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ varactor: 3 fins gave 426 ppm at tt; 2 keep every corner below 500
.ends dco_trk
