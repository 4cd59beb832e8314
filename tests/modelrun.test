# Tests of tcl/modelrun.tcl: the period model, presets, initial phase, deck, phase log,
# calibration log, step response and the closed-loop transfer from a step response.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl modelrun.tcl]
source [file join $here .. tcl loopgain.tcl]
set cases [file join $here cases]

set A [expr {2.0**-4 + 2.0**-5 + 2.0**-8}]
set R [expr {2.0**-9 + 2.0**-11}]
proc near {x ref tol} {
    if {abs($x - $ref) <= $tol} { return ok }
    return "$x is not within $tol of $ref"
}
# step response of the z-domain loop (tcl/loopgain.tcl): char(x) Y = num(x) U, U a unit step
proc zstep {g alpha rho L n} {
    set m [loopgain::model $g $alpha $rho $L]
    set num [dict get $m num]; set ch [dict get $m char]
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set s 0.0
        for {set k 0} {$k < [llength $num]} {incr k} { if {$i - $k >= 0} { set s [expr {$s + [lindex $num $k]}] } }
        for {set k 1} {$k < [llength $ch]} {incr k} {
            if {$i - $k >= 0} { set s [expr {$s - [lindex $ch $k] * [lindex $y [expr {$i - $k}]]}] }
        }
        lappend y [expr {$s / [lindex $ch 0]}]
    }
    return $y
}

set offs10 {1 2 3 4 5 6 7 8 9 10}
set dco [dict create t0_s 100e-12 wband_s {320e-12 160e-12 80e-12 40e-12 20e-12 10e-12} \
    wacq_s 1.5e-12 wtrk_s 0.1e-12 band4 52 acq4 13 trk4 17 kdco_hz 1.4e6 kvdd_ppm_mv 2000]
set tdc [dict create t_s_ps 22.0 delta_ps 5.5 kcf 4.0 t_start_ps 20.0 m_fast_ps 8.0 \
    off {c0p0 1 c0p1 2 c1p0 3 c1p1 4 c2p0 5 c2p1 6 c3p0 7 c3p1 8 c4p0 9 c4p1 10} off_r0 0.5]

# band 52 = 110100: lines 3, 1, 0 connected (80 + 20 + 10 ps); acq 13: 18 LSB (27 ps); trk 17:
# 15 units (1.5 ps); t0 100 ps
test period-known {period model at band 52, acq 13, trk 17} -body {
    format %.4f [expr {[modelrun::period $dco 52 13 17] * 1e12}]
} -result 238.5000
test period-band-order {band bit 5 weighs most: band 31 is slower than band 32} -body {
    expr {[modelrun::period $dco 31 13 17] > [modelrun::period $dco 32 13 17]}
} -result 1
test period-missing {a DCO dict without wtrk_s fails} -body {
    modelrun::period [dict remove $dco wtrk_s] 52 13 17
} -returnCodes error -match glob -result {*has no wtrk_s}
test period-garbled {a band list of five fails} -body {
    modelrun::period [dict replace $dco wband_s {1 2 3 4 5}] 52 13 17
} -returnCodes error -match glob -result {*wband_s*is not 6 number(s)}

# at band 52, acq 13, trk 17: T = 238.5 ps; one unit faster 238.4 ps; ratio 1.5 / 0.1
test dco-gains {the period model's tracking gain and step ratio} -body {
    set g [modelrun::dco_gains $dco 52 13 17]
    list [near [dict get $g kdco_hz] [expr {1e12 / 238.4 - 1e12 / 238.5}] 1.0] [format %.2f [dict get $g ratio]] \
        [expr {[dict get $g kdco_hz] > 1.7e6 && [dict get $g kdco_hz] < 1.8e6}]
} -result {ok 15.00 1}
# the ring's own steps: band 52 (mid period 100 + 110 + 16 x 1.6 = 235.6 ps) steps 3 and 0.2 ps;
# band 20 = 010100 (lines 5, 3, 1, 0: 100 + 430 + 25.6 = 555.6 ps) steps 9 and 0.8 ps: exponents
# ln 3 / ln(555.6/235.6) and ln 4 / ln(555.6/235.6)
set s52 [dict create band 52 acq 13 wacq_s 3e-12 wtrk_s 0.2e-12]
set s20 [dict create band 20 acq 10 wacq_s 9e-12 wtrk_s 0.8e-12]
test steps-exponents {two step points give the reference and both exponents} -body {
    set st [dict get [modelrun::local_steps $dco $s52 $s20] steps]
    set l [expr {log(555.6 / 235.6)}]
    list [near [dict get $st tm_ref_s] 235.6e-12 1e-16] [near [dict get $st pacq] [expr {log(3.0) / $l}] 1e-9] \
        [near [dict get $st ptrk] [expr {log(4.0) / $l}] 1e-9] [dict get $st wacq_s]
} -result {ok ok ok 3e-12}
test steps-order {the points in the other order give the same steps at every band} -body {
    set a [modelrun::local_steps $dco $s52 $s20]
    set b [modelrun::local_steps $dco $s20 $s52]
    list [near [modelrun::period $a 36 7 9] [modelrun::period $b 36 7 9] 1e-18] \
        [near [modelrun::period $a 20 15 16] [modelrun::period $b 20 15 16] 1e-18]
} -result {ok ok}
test steps-period {at each point's band the steps are its own; acquisition 15, tracking 16 keep the fit's period} -body {
    set d [modelrun::local_steps $dco $s52 $s20]
    list [near [expr {[modelrun::period $d 52 12 16] - [modelrun::period $d 52 13 16]}] 3e-12 1e-18] \
        [near [expr {[modelrun::period $d 20 15 15] - [modelrun::period $d 20 15 16]}] 0.8e-12 1e-18] \
        [near [modelrun::period $d 20 15 16] [modelrun::period $dco 20 15 16] 1e-18] \
        [near [modelrun::period $dco 52 13 17] 238.5e-12 1e-18]
} -result {ok ok ok ok}
test steps-gains {the period model's gains follow the steps: ratio 15 at band 52 (3 / 0.2), 11.25 at 20} -body {
    set d [modelrun::local_steps $dco $s52 $s20]
    list [format %.2f [dict get [modelrun::dco_gains $d 52 13 17] ratio]] [format %.2f [dict get [modelrun::dco_gains $d 20 13 17] ratio]]
} -result {15.00 11.25}
test steps-pars {the Verilog-A parameters carry the steps; without them none is set} -body {
    set p [modelrun::dco_pars [modelrun::local_steps $dco $s52 $s20]]
    list [dict get $p WTRK_L] [dict exists [modelrun::dco_pars $dco] WTRK_L]
} -result {0.2e-12 0}
test steps-point-apart {a characterisation's own step point leaves the fit's model as it is} -body {
    near [modelrun::period [dict replace $dco step_point $s52] 52 13 17] 238.5e-12 1e-18
} -result ok
test steps-same-band {two points in one band fail} -body {
    modelrun::local_steps $dco $s52 [dict replace $s20 band 52]
} -returnCodes error -match glob -result {*share a mid period}
test steps-garbled {a step that is not above 0 fails} -body {
    modelrun::local_steps $dco $s52 [dict replace $s20 wtrk_s 0]
} -returnCodes error -match glob -result {*wtrk_s '0' is not above 0}
test steps-missing {a point without its acquisition step fails} -body {
    modelrun::local_steps $dco $s52 [dict remove $s20 wacq_s]
} -returnCodes error -match glob -result {*has no wacq_s}
test dco-pars {Verilog-A parameters: band weights by bit, pushing} -body {
    set p [modelrun::dco_pars $dco]
    list [dict get $p WB5] [dict get $p WB0] [dict get $p KVDD]
} -result {320e-12 10e-12 2000}
test tdc-pars {TDC behaviour: its own offsets by (c, parity)} -body {
    set p [modelrun::tdc_pars $tdc]
    list [dict get $p TDC_OFF_C0P0] [dict get $p TDC_OFF_C2P1] [dict get $p TDC_OFF_C4P1] [dict get $p TDC_OFF_R0]
} -result {1 6 10 0.5}
test tdc-list {offsets as a plain list of ten read alike} -body {
    set p [modelrun::tdc_pars [dict replace $tdc off {1 2 3 4 5 6 7 8 9 10}]]
    list [dict get $p TDC_OFF_C2P1] [dict get $p M_FAST]
} -result {6 8.0}
test tdc-garbled {an offset that is not a number fails} -body {
    modelrun::tdc_pars [dict replace $tdc off {1 2 3 4 x 6 7 8 9 10}]
} -returnCodes error -match glob -result {*holds 'x', not a number}
test tdc-nine {nine offsets fail} -body {
    modelrun::tdc_pars [dict replace $tdc off {1 2 3 4 5 6 7 8 9}]
} -returnCodes error -match glob -result {*is not ten offsets}
test presets {logic presets: codes, K_DCO, K_cf, T_ref/delta = 4000 ps / 5.5 ps} -body {
    set p [modelrun::presets $dco $tdc]
    list [dict get $p BAND] [dict get $p TRK] [dict get $p K_CF] [format %.3f [dict get $p T_REF_DELTA]] [dict get $p OFF_C1P1]
} -result {52 17 4.0 727.273 4}

# Lock point: T = 250 ps, T_RT = T_START, T_SU = 0, margin M_FAST = (mean offset + 1/2) delta:
# dt = T/2 = 125 ps, phase at t_r is -1/2 mod 1 = 0.5; 0.2 UI late: dt = 175 ps, phase 0.3;
# going back 1 ns from t_r (4 periods) keeps it.
set tp [dict create T_RT 20.0 T_START 20.0 T_SU 0.0 DELTA 5.0 M_FAST 30.0]
foreach k {C0P0 C0P1 C1P0 C1P1 C2P0 C2P1 C3P0 C3P1 C4P0 C4P1} v $offs10 { dict set tp TDC_OFF_$k $v }
test ph0-lock {initial phase at the lock point} -body {
    format %.4f [modelrun::ph0 250e-12 2e-9 1e-9 $tp 0.0]
} -result 0.5000
test ph0-late {0.2 UI late needs less phase: sign of the error} -body {
    format %.4f [modelrun::ph0 250e-12 2e-9 1e-9 $tp 0.2]
} -result 0.3000
test ph0-rt {a retimer 50 ps slower moves the lock point 50 ps earlier (0.2 UI)} -body {
    format %.4f [modelrun::ph0 250e-12 2e-9 1e-9 [dict replace $tp T_RT 70.0] 0.0]
} -result 0.7000
test ph0-margin {a Vernier margin 25 ps larger reads 25 ps more: lock 25 ps earlier (0.1 UI)} -body {
    format %.4f [modelrun::ph0 250e-12 2e-9 1e-9 [dict replace $tp M_FAST 55.0] 0.0]
} -result 0.6000

test deck-bits {deck: 56 phase-reader bits, d_cosim, the Verilog-A DCO with its parameters} -body {
    set d [modelrun::deck [dict create vdd 0.7 tstop 1e-7 tmax 5e-10 va {T0 1e-10 WTRK 1e-13} vvp x.vvp osdi /a/dco.osdi]]
    list [regexp -all -line {^B[pq]\d+ } $d] [regexp {acos \[p31_d} $d] [regexp {dcom dco \(t0=1e-10 wtrk=1e-13\)} $d] \
        [regexp {tran 10p 100n 0 500p} $d] [regexp {stop when v\(done\) > 0.35} $d] [regexp {N1 vdd 0 en b5 } $d]
} -result {56 1 1 1 1 1}

test phase-ok {phase log: four numbers a line} -body {
    lindex [modelrun::read_phase [file join $cases model_phase_ok.log]] 3
} -result {3 13000.0000 52.550000000 250.000000}
test phase-garbled {a field that is not a number fails} -body {
    modelrun::read_phase [file join $cases model_phase_garbled.log]
} -returnCodes error -match glob -result {*is not a number}
test phase-short {a short line fails} -body {
    modelrun::read_phase [file join $cases model_phase_short.log]
} -returnCodes error -match glob -result {*has 3 fields, not 4}
test phase-order {n that does not rise fails} -body {
    modelrun::read_phase [file join $cases model_phase_order.log]
} -returnCodes error -match glob -result {*n does not rise}
test phase-empty {an empty log fails} -body {
    modelrun::read_phase [file join $cases model_phase_empty.log]
} -returnCodes error -match glob -result {*is empty}
test phase-missing {a missing log fails} -body {
    modelrun::read_phase [file join $cases no_such.log]
} -returnCodes error -match glob -result {*is missing}

test steps-ok {steps log: the steps' edges and the end} -body {
    modelrun::read_steps [file join $cases model_steps_ok.log]
} -result {steps {1069 1269} signs {1 1} done 1469 requests {}}
test steps-requests {steps log with the manager's requests: time and word} -body {
    dict get [modelrun::read_steps [file join $cases model_steps_req.log]] requests
} -result {{12035001.000 8} {13203001.000 16}}
test steps-request-gap {a request out of order fails} -body {
    modelrun::read_steps [file join $cases model_steps_req_gap.log]
} -returnCodes error -match glob -result {*:3: 'request 2 13203001.000 16' does not parse}
test steps-garbled {a line that does not parse fails} -body {
    modelrun::read_steps [file join $cases model_steps_garbled.log]
} -returnCodes error -match glob -result {*:2: 'step one 1269 -1' does not parse}
test steps-missing {a missing steps log fails} -body {
    modelrun::read_steps [file join $cases no_such.log]
} -returnCodes error -match glob -result {*is missing}

test cal-ok {calibration log: the cal line's fields and the first-rotation lines} -body {
    set c [modelrun::read_cal [file join $cases model_cal_ok.log]]
    list [dict get $c first_rotation] [dict get $c cal k_cf] [dict get $c cal t_ref_delta] [dict get $c cal off_c4p1]
} -result {2 4.36328 723.380 0.95312}
test cal-garbled {a field that is not a number fails} -body {
    modelrun::read_cal [file join $cases model_cal_garbled.log]
} -returnCodes error -match glob -result {*:1: k_cf '4.3x328' is not a number}
test cal-order {fields out of order fail} -body {
    modelrun::read_cal [file join $cases model_cal_order.log]
} -returnCodes error -match glob -result {*:1: 'cal cycle 2481 * does not parse}
test cal-missing {a missing calibration log fails} -body {
    modelrun::read_cal [file join $cases no_such.log]
} -returnCodes error -match glob -result {*is missing}
# K_cf 4.36328 against a TDC of 24 ps / 5.5 ps (4.36364), and against 12 / 5.5 (half): +100%;
# T_ref/delta 723.38 against 4000 / 5.5 = 727.27: -0.535%
test cal-figures {calibrated against measured, both ways round, and a factor of 2} -body {
    set c [modelrun::read_cal [file join $cases model_cal_ok.log]]
    set a [modelrun::cal_figures $c [dict create kcf [expr {24.0 / 5.5}] delta_ps 5.5]]
    set b [modelrun::cal_figures $c [dict create kcf [expr {12.0 / 5.5}] delta_ps 11.0]]
    list [near [dict get $a kcf_err_pct] -0.0082 0.001] [near [dict get $a t_ref_delta_err_pct] -0.5348 0.001] \
        [near [dict get $b kcf_err_pct] 100.0 0.02] [near [dict get $b t_ref_delta_err_pct] 98.93 0.01] \
        [dict get $a first_rotation]
} -result {ok ok ok ok 2}
test cal-never {no cal line: the start never ended} -body {
    modelrun::cal_figures [dict create cal {} first_rotation 0] [dict create kcf 4.36 delta_ps 5.5]
} -returnCodes error -match glob -result {*never ended*}
test cal-failed {a failed start fails with its cause} -body {
    set c [modelrun::read_cal [file join $cases model_cal_ok.log]]
    dict set c cal fail 1; dict set c cal cause 7
    modelrun::cal_figures $c [dict create kcf 4.36 delta_ps 5.5]
} -returnCodes error -match glob -result {*failed, cause 7}

# x = ph - 16 n: 0.25 0.25 0.25 0.55 0.40; a 0.3 UI step at edge 3 (REF later: x jumps +0.3)
test step-known {step response: 0 at the step, half way back at 0.15} -body {
    set ph [modelrun::read_phase [file join $cases model_phase_ok.log]]
    lmap v [modelrun::step_response $ph 16 3 0.3 2 3] {format %.4f $v}
} -result {0.0000 0.5000}
test step-sign {the same phases as a step of -0.3 UI give the mirror image} -body {
    set ph [modelrun::read_phase [file join $cases model_phase_ok.log]]
    lmap v [modelrun::step_response $ph 16 3 -0.3 2 3] {format %.4f $v}
} -result {2.0000 1.5000}
test step-range {an edge past the log fails} -body {
    set ph [modelrun::read_phase [file join $cases model_phase_ok.log]]
    modelrun::step_response $ph 16 3 0.3 4 3
} -returnCodes error -match glob -result {*REF edge 5 is not in the phase log}

# Known answers: the z-domain loop's step response (plan's alpha, rho) through the transfer
# procedure gives loopgain's figures (L = 1: 5.771 MHz, 1.413 dB; L = 0: 5.136 MHz, 1.298 dB).
test transfer-plan {plan loop, L = 1: bandwidth and peaking within 1%} -body {
    set t [modelrun::transfer [zstep 1 $A $R 1 250]]
    list [near [dict get $t bw_mhz] [loopgain::bw_mhz 1 $A $R 1] 0.05] \
         [near [dict get $t peaking_db] [loopgain::peaking_db 1 $A $R 1] 0.015] [format %.2f [dict get $t bw_mhz]]
} -result {ok ok 5.77}
test transfer-latency {L = 0 and gain 0.8: the loopgain figures} -body {
    set t0 [modelrun::transfer [zstep 1 $A $R 0 250]]
    set t1 [modelrun::transfer [zstep 0.8 $A $R 1 250]]
    list [near [dict get $t0 bw_mhz] [loopgain::bw_mhz 1 $A $R 0] 0.05] \
         [near [dict get $t0 peaking_db] [loopgain::peaking_db 1 $A $R 0] 0.015] \
         [near [dict get $t1 bw_mhz] [loopgain::bw_mhz 0.8 $A $R 1] 0.05] \
         [near [dict get $t1 peaking_db] [loopgain::peaking_db 0.8 $A $R 1] 0.015]
} -result {ok ok ok ok}
test transfer-factor2 {alpha doubled more than doubles the bandwidth: a factor 2 is seen} -body {
    set t [modelrun::transfer [zstep 1 [expr {2 * $A}] $R 1 250]]
    list [near [dict get $t bw_mhz] [loopgain::bw_mhz 1 [expr {2 * $A}] $R 1] 0.1] \
         [expr {[dict get $t bw_mhz] > 2 * 5.771}]
} -result {ok 1}
test transfer-rho {rho doubled peaks more (about 2.5 dB): peaking follows damping} -body {
    set t [modelrun::transfer [zstep 1 $A [expr {2 * $R}] 1 250]]
    near [dict get $t peaking_db] [loopgain::peaking_db 1 $A [expr {2 * $R}] 1] 0.02
} -result ok
test transfer-scale {a response read at half the step (settling at 0.5) fails} -body {
    modelrun::transfer [lmap v [zstep 1 $A $R 1 250] {expr {$v / 2}}]
} -returnCodes error -match glob -result {*settles at 0.5*}
test transfer-unsettled {a response still moving (a ramp to 1.1) fails} -body {
    set y {}; for {set i 0} {$i < 60} {incr i} { lappend y [expr {1.1 * $i / 59.0}] }
    modelrun::transfer $y
} -returnCodes error -match glob -result {*has not settled*}
test transfer-short {fewer than 40 samples fail} -body {
    modelrun::transfer [zstep 1 $A $R 1 30]
} -returnCodes error -match glob -result {*fewer than*}
test transfer-garbled {a sample that is not a number fails} -body {
    modelrun::transfer [lreplace [zstep 1 $A $R 1 250] 10 10 nan]
} -returnCodes error -match glob -result {*is not a number}

# The built loop (half a REF cycle of latency): at g = 1 it is the plan's 5.42 MHz and 1.35 dB
# (design review L13), between loopgain's L = 0 and L = 1.
test built-plan {built loop at g = 1: 5.42 MHz, 1.35 dB} -body {
    set t [modelrun::transfer [modelrun::zstep [modelrun::built 1 1 $A $R] 250]]
    list [format %.2f [dict get $t bw_mhz]] [format %.2f [dict get $t peaking_db]]
} -result {5.42 1.35}
test built-between {built loop lies between L = 0 and L = 1} -body {
    set b [modelrun::zstep [modelrun::built 1 1 $A $R] 60]
    set z0 [zstep 1 $A $R 0 60]; set z1 [zstep 1 $A $R 1 60]
    expr {[lindex $b 5] < [lindex $z0 5] && [lindex $b 5] > [lindex $z1 5]}
} -result 1
test identify-known {gains 0.8 and 2 (rho doubled) are found, with their bandwidth and peaking} -body {
    set d [modelrun::identify [modelrun::zstep [modelrun::built 0.8 2 $A $R] 190] $A $R 250e6 {0 1}]
    set t [modelrun::transfer [modelrun::zstep [modelrun::built 0.8 2 $A $R] 400]]
    list [dict get $d lat] [near [dict get $d gp] 0.8 0.001] [near [dict get $d gi] 2.0 0.002] \
         [near [dict get $d bw_mhz] [dict get $t bw_mhz] 0.01] [near [dict get $d peaking_db] [dict get $t peaking_db] 0.01] \
         [expr {[dict get $d peaking_db] > 2.5}]
} -result {0 ok ok ok ok 1}
test identify-order {gains 2 and 0.8 (swapped) are told apart} -body {
    set d [modelrun::identify [modelrun::zstep [modelrun::built 2 0.8 $A $R] 190] $A $R 250e6 {0}]
    list [near [dict get $d gp] 2.0 0.002] [near [dict get $d gi] 0.8 0.001]
} -result {ok ok}
test identify-latency {a loop of one whole cycle of latency (L = 1) is read within 7% and 0.1 dB} -body {
    set d [modelrun::identify [zstep 1 $A $R 1 190] $A $R]
    list [near [dict get $d bw_mhz] [loopgain::bw_mhz 1 $A $R 1] [expr {0.07 * 5.771}]] \
         [near [dict get $d peaking_db] [loopgain::peaking_db 1 $A $R 1] 0.1] [expr {[dict get $d rms] < 0.02}]
} -result {ok ok 1}
test identify-pipeline {one more register stage (2.5 cycles): the latency is found, gains exact} -body {
    set d [modelrun::identify [modelrun::zstep [modelrun::built 0.6 0.7 $A $R 2] 190] $A $R 250e6 {1 2 3}]
    list [dict get $d lat] [near [dict get $d gp] 0.6 0.001] [near [dict get $d gi] 0.7 0.001]
} -result {2 ok ok}
test identify-garbled {a sample that is not a number fails} -body {
    modelrun::identify [lreplace [zstep 1 $A $R 1 190] 7 7 x] $A $R
} -returnCodes error -match glob -result {*is not a number}
test identify-short {fewer than 40 samples fail} -body {
    modelrun::identify [zstep 1 $A $R 1 20] $A $R
} -returnCodes error -match glob -result {*fewer than 40}
test identify-range {a response ten times too fast has no gain in range} -body {
    modelrun::identify [modelrun::zstep [modelrun::built 10 10 $A $R] 190] $A $R 250e6 {0}
} -returnCodes error -match glob -result {*at the end of*}

# DCO edges from a phase log: 16 periods of 250 ps a REF cycle from edge 0 at 1000 ps, phase 4.25
# there: the first edge 0.75 period later (1187.5 ps), then one every 250 ps
test edges-known {DCO edges read from the phase log} -body {
    set ph [modelrun::read_phase [file join $cases model_phase_ok.log]]
    set e [modelrun::dco_edges $ph 0 1 250e6]
    list [llength $e] [format %.1f [expr {[lindex $e 0] * 1e12}]] [format %.1f [expr {([lindex $e 1] - [lindex $e 0]) * 1e12}]]
} -result {32 1187.5 250.0}
test edges-missing {an edge past the phase log fails} -body {
    modelrun::dco_edges [modelrun::read_phase [file join $cases model_phase_ok.log]] 3 4 250e6
} -returnCodes error -match glob -result {*REF edge 5 is not in the phase log}

# REF edges every 4 ns from 1 ns; DCO edges of period T from 0.1 ns
proc edges {T t1 {T2 ""} {tsw 1}} {
    set e {}; set t 1e-10
    while {$t < $t1} {
        lappend e $t
        set t [expr {$t + (($T2 ne "" && $t >= $tsw) ? $T2 : $T)}]
    }
    return $e
}
set ref {}
for {set k 0} {$k <= 10} {incr k} { lappend ref [expr {1e-9 + 4e-9 * $k}] }
test ppm-known {a DCO 1000 ppm fast at word 16, and 1000 ppm slow} -body {
    set a [modelrun::cycle_ppm $ref [edges [expr {250e-12 / 1.001}] 50e-9] 16 250e6]
    set b [modelrun::cycle_ppm $ref [edges [expr {250e-12 / 0.999}] 50e-9] 16 250e6]
    list [llength $a] [near [lindex $a 0] 1000.0 0.5] [near [lindex $a end] 1000.0 0.5] [near [lindex $b 4] -1000.0 0.5]
} -result {10 ok ok ok}
test ppm-word {the same edges against word 8 read twice the frequency} -body {
    near [lindex [modelrun::cycle_ppm $ref [edges 250e-12 50e-9] 8 250e6] 3] 1e6 1.0
} -result ok
test ppm-step {a DCO that moves from 2 to 4 GHz at 15 ns: cycles before, across and after} -body {
    set p [modelrun::cycle_ppm $ref [edges 500e-12 50e-9 250e-12 15e-9] 16 250e6]
    list [near [lindex $p 2] -500000 1] [expr {[lindex $p 3] < -1000 && [lindex $p 3] > -500000}] [near [lindex $p 5] 0.0 1]
} -result {ok 1 ok}
test ppm-short {a REF edge with no DCO edge after it fails} -body {
    modelrun::cycle_ppm $ref [edges 250e-12 30e-9] 16 250e6
} -returnCodes error -match glob -result {*has no DCO edge after it}
test ppm-garbled {a DCO edge that is not a number fails} -body {
    modelrun::cycle_ppm $ref [lreplace [edges 250e-12 50e-9] 5 5 x] 16 250e6
} -returnCodes error -match glob -result {*is not a number}

# 50 cycles of 4 ns from 0; request at 10 ns; outside 500 ppm up to cycle 11 (+600, then -501),
# so settled at the end of cycle 11: 48 ns, 38 ns after the request
set sref {}
for {set k 0} {$k <= 50} {incr k} { lappend sref [expr {4e-9 * $k}] }
set sppm [concat {0 0 0} [lrepeat 7 -300000] {600 -501} [lrepeat 38 400]]
test settle-known {settling: the end of the last cycle outside, from the request} -body {
    set d [modelrun::settle_time $sref $sppm 10e-9]
    list [format %.1f [expr {[dict get $d settle_s] * 1e9}]] [dict get $d held]
} -result {38.0 38}
test settle-sign {outside on the fast side is outside too: +501 in place of -501} -body {
    set d [modelrun::settle_time $sref [lreplace $sppm 11 11 501] 10e-9]
    format %.1f [expr {[dict get $d settle_s] * 1e9}]
} -result 38.0
test settle-before {cycles outside that end before the request do not count} -body {
    set d [modelrun::settle_time $sref [lreplace $sppm 0 1 -9000 -9000] 10e-9]
    format %.1f [expr {[dict get $d settle_s] * 1e9}]
} -result 38.0
test settle-hold {fewer cycles inside than asked: not settled within the run} -body {
    modelrun::settle_time $sref $sppm 10e-9 500 40
} -returnCodes error -match glob -result {*38 cycles inside 500 ppm*not settled within the run}
test settle-still {a word that did not move the frequency fails} -body {
    modelrun::settle_time $sref [lrepeat 50 100] 10e-9
} -returnCodes error -match glob -result {*did not move}
test settle-late {a request after the last cycle fails} -body {
    modelrun::settle_time $sref $sppm 300e-9
} -returnCodes error -match glob -result {*no REF cycle ends after*}
test settle-count {edges and cycles that do not match fail} -body {
    modelrun::settle_time [lrange $sref 0 end-1] $sppm 10e-9
} -returnCodes error -match glob -result {*50 REF edges for 50 cycles}
test settle-garbled {a cycle error that is not a number fails} -body {
    modelrun::settle_time $sref [lreplace $sppm 20 20 nan] 10e-9
} -returnCodes error -match glob -result {*is not a number}

test words-ok {word-change columns and the two requests: 16 to 8 and back} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    set r [modelrun::requests $wl]
    list [llength $wl] [dict get [lindex $wl 7] word] [dict get [lindex $wl 7] status] $r
} -result {24 8 1 {{n 5 t 23001.000 from 16 to 8 ack_n 14} {n 17 t 71001.000 from 8 to 16 ack_n 22}}}
test words-garbled {settled 2 fails} -body {
    modelrun::word_log [lock::read_log [file join $cases model_words_garbled.log]]
} -returnCodes error -match glob -result {*cycle 9: settled '2' is not valid}
test words-short {a log without the word-change columns fails} -body {
    modelrun::word_log [lock::read_log [file join $cases model_words_short.log]]
} -returnCodes error -match glob -result {*has 3 further columns*}
test words-unanswered {a request never answered fails} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    modelrun::requests [lmap c $wl { if {[dict get $c n] >= 17} { dict set c ack 1 } else { set c } }]
} -returnCodes error -match glob -result {*at cycle 17 is never answered}

# settled rises on cycle 14 (59001 ps) after the request on cycle 5
test early-no {settling ends at 50 ns, settled rises after it} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    modelrun::settled_early $wl 5 50e-9
} -result 0
test early-yes {settling ends at 60 ns: settled at 59 ns is early} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    modelrun::settled_early $wl 5 60e-9
} -result 1
test early-stuck {a flag that never falls is early} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    modelrun::settled_early [lmap c $wl { dict set c settled 1 }] 5 50e-9
} -result 1
test early-never {a flag that never rises after settling fails} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    modelrun::settled_early $wl 17 200e-9
} -returnCodes error -match glob -result {*never rose*}
test early-missing {a request cycle outside the log fails} -body {
    set wl [modelrun::word_log [lock::read_log [file join $cases model_words_ok.log]]]
    modelrun::settled_early $wl 40 50e-9
} -returnCodes error -match glob -result {*cycle 40 is not in the log}

# log lines at 3001 + 4000 n ps; REF cycles of 4 ns from 1 ns
set wref {}
for {set k 0} {$k <= 24} {incr k} { lappend wref [expr {1e-9 + 4e-9 * $k}] }
set wppm [lrepeat 24 10.0]
test window-held {cycles 0..6 locked: held, worst phase 0.010 UI} -body {
    set d [modelrun::window_figures [lock::read_log [file join $cases model_words_ok.log]] $wref $wppm 0 28e-9]
    list [dict get $d lock_held] [format %.3f [dict get $d phi_max_ui]] [dict get $d lines]
} -result {1 0.010 7}
test window-worst {worst phase and frequency errors, the larger first and last, either sign} -body {
    set log [lock::read_log [file join $cases model_words_ok.log]]
    set p [lreplace $wppm 8 9 -700.0 300.0]
    set a [modelrun::window_figures $log $wref $p 30e-9 45e-9]
    set p [lreplace $wppm 12 13 200.0 -650.0]
    set b [modelrun::window_figures $log $wref $p 50e-9 58e-9]
    list [dict get $a lock_held] [dict get $a phi_max_ui] [dict get $a ppm_max] [dict get $b phi_max_ui] [dict get $b ppm_max]
} -result {0 0.3 700.0 0.25 650.0}
test window-empty {a window with no log line fails} -body {
    modelrun::window_figures [lock::read_log [file join $cases model_words_ok.log]] $wref $wppm 200e-9 300e-9
} -returnCodes error -match glob -result {*no log line*}
test window-garbled {a cycle error that is not a number fails} -body {
    modelrun::window_figures [lock::read_log [file join $cases model_words_ok.log]] $wref [lreplace $wppm 3 3 x] 0 28e-9
} -returnCodes error -match glob -result {*is not a number}

test deck-supply {a supply waveform: PWL from the corner's supply; the bridges keep their levels} -body {
    set d [modelrun::deck [dict create vdd 0.7 tstop 1e-7 tmax 5e-10 va {T0 1e-10} vvp x.vvp osdi /a/dco.osdi \
        vdd_pwl {1e-6 0.7 5e-6 0.665}]]
    list [regexp {Vdd vdd 0 PWL\(0 0.7 1e-6 0.7 5e-6 0.665\)} $d] [regexp {out_high=0.7 } $d]
} -result {1 1}
test run-pwl {a supply waveform whose time does not rise fails before it builds anything} -body {
    modelrun::run [file join [temporaryDirectory] mr] [dict create dco $dco tdc $tdc n_cycles 10 vdd_pwl {2e-6 0.7 1e-6 0.665}]
} -returnCodes error -match glob -result {*time 1e-6 s does not rise}

# The model bench's word-change figures on a synthetic run: REF rises at 1 + 4 n ns; the DCO at
# 4 GHz, from REF fall 13 at 2 GHz + 600 ppm, from fall 20 at 2 GHz, from fall 63 at 4 GHz.
# Requests toggle at 40 ns (to 8) and 240 ns (to 16). Word 8: cycle 19 (77..81 ns) is the last
# wholly at +600 ppm, so settled at 81 ns, 41 ns after the request; word 16: cycle 63 (253..257 ns)
# holds the switch, so 257 ns, 17 ns after. settled rises at 123 ns and 323 ns.
source [file join $here .. bench model.tcl]
proc synth_run {{early 0}} {
    set ph {}; set p 0.25; set log {}
    for {set n 0} {$n <= 140} {incr n} {
        set f1 [expr {$n <= 13 ? 4e9 : ($n <= 20 ? 2e9 * 1.0006 : ($n <= 63 ? 2e9 : 4e9))}]
        set f2 [expr {$n < 13 ? 4e9 : ($n < 20 ? 2e9 * 1.0006 : ($n < 63 ? 2e9 : 4e9))}]
        lappend ph [list $n [expr {1000.0 + 4000.0 * $n}] $p [expr {1e12 / $f1}]]
        set p [expr {$p + 2e-9 * $f1 + 2e-9 * $f2}]
        if {$n == 140} break
        set word [expr {$n < 13 || $n >= 63 ? 16 : 8}]
        set req [expr {$n >= 10 && $n < 60}]
        set ack [expr {$n >= 28 && $n < 75}]
        set st [expr {$n < 12 || ($n >= 30 && $n < 62) || $n >= 80 || ($early && $n == 18)}]
        lappend log [dict create n $n t [expr {3001.0 + 4000.0 * $n}] phi 0.0 fine 16 gear 0 lock $st q 0 d 0 \
            extra [list $word $req $ack $st [expr {1 - $st}]]]
    }
    return [list $log $ph [dict create steps {} signs {} done -1 requests {{40000.000 8} {240000.000 16}}]]
}
test bench-words {word-change figures: settling from each request, settled not early} -body {
    lassign [synth_run] log ph st
    model_bench::words $log $ph $st 250e6
} -output "settle_down_us = 0.0410\nsettled_early_down = 0\nsettle_up_us = 0.0170\nsettled_early_up = 0\n"
test bench-words-early {settled up at 75 ns, before 81 ns: early} -body {
    lassign [synth_run 1] log ph st
    model_bench::words $log $ph $st 250e6
} -output "settle_down_us = 0.0410\nsettled_early_down = 1\nsettle_up_us = 0.0170\nsettled_early_up = 0\n"
test bench-words-swapped {requests in the other order (8 asked second) fail} -body {
    lassign [synth_run] log ph st
    model_bench::words $log $ph [dict replace $st requests {{40000.000 16} {240000.000 8}}] 250e6
} -returnCodes error -match glob -result {*request down asked for word 16*}
test bench-words-one {a run with one request fails} -body {
    lassign [synth_run] log ph st
    model_bench::words $log $ph [dict replace $st requests {{40000.000 8}}] 250e6
} -returnCodes error -match glob -result {*1 word requests made and 2 seen*}

test run-opts {a run without n_cycles fails before it builds anything} -body {
    modelrun::run [file join [temporaryDirectory] mr] [dict create dco $dco tdc $tdc]
} -returnCodes error -match glob -result {*has no n_cycles}
test run-logic-key {an unknown logic parameter fails} -body {
    modelrun::run [file join [temporaryDirectory] mr] [dict create dco $dco tdc $tdc n_cycles 10 logic {NOPE 1}]
} -returnCodes error -match glob -result {*'NOPE' is not a logic parameter}

# One short run of the whole model (ngspice, OpenVAF, Icarus): preset mode, the DCO started 0.2 UI
# behind its lock point and trimmed to +300 ppm, a 0.3 UI REF step at edge 6 (REF later: phi_E
# falls by 0.3 UI in the log line of edge 7, since the logic logs the code it captured a cycle
# earlier).
test run-short {a 12-cycle run: start phase, frequency trim and the step's sign} -body {
    set dir [file join [temporaryDirectory] mr_run]
    set tdcx [dict replace $tdc off {0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95} off_r0 0.0 kcf 4.0 \
                  m_fast_ps 7.975]
    set log [modelrun::run $dir [dict create dco $dco tdc $tdcx n_cycles 12 start_phase_ui 0.2 \
        start_offset_ppm 300 phase_step_ui 0.3 step_cycle 6 logic {MODE 1 GEAR_OFF 1}]]
    set ph [modelrun::read_phase [file join $dir dco_phase.log]]
    set f0 [expr {([lindex $ph 1 2] - [lindex $ph 0 2]) / 4e-9 / 4e9 * 1e6 - 1e6}]
    list [near [dict get [lindex $log 2] phi] 0.2 0.03] \
         [near [expr {[dict get [lindex $log 7] phi] - [dict get [lindex $log 6] phi]}] -0.3 0.04] \
         [near $f0 300 1]
} -cleanup { file delete -force [file join [temporaryDirectory] mr_run] } -result {ok ok ok}

cleanupTests
