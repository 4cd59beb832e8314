# jitter: random-jitter estimate at 4 GHz (an estimate: no periodic noise analysis here)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl dcochar.tcl]
source [file join $root tcl jitter.tcl]
source [file join $root tcl tdcchar.tcl]
source [file join $root tcl duty.tcl]

namespace eval jbench {
    # kicks: charge, pulse edges and top (s), spacing in DCO cycles, phases a node
    variable dq 1e-15
    variable kick_edge 2e-12
    variable kick_top 6e-12
    variable spacing 2
    variable phases 8
    # bias-point steps on vbn and vbp (V)
    variable dvb 0.010
    # time steps a DCO cycle in the kick run
    variable steps 100
    # frequencies of the noise runs: bias (its spectrum over the band); the ring's are 1 MHz
    # (flicker) and the DCO's frequency (white)
    variable nz_bias "dec 5 1e4 1e9"
    # the noise runs' gmin steps and AC solves warn; counted and reported, not failed
    variable allow [list {Warning: singular matrix:  check node}]
    # workers, one ngspice each (one thread, one folder), and the ring's noise decks
    variable workers 4
    variable ring_parts 3
}

# One step in its own process, in folder dir: vernier (the TDC's fine step), points (one
# dcochar run of the code points in DIR/points.txt), noise NAME FILE... (the deck DIR/NAME.sp,
# which writes the files). Writes DIR/result.txt: a dict of result and cpu_s (its ngspice runs'
# CPU seconds).
proc jbench::job {kind dir args} {
    variable allow
    file mkdir $dir
    file delete -force [file join $dir result.txt]
    switch -- $kind {
        vernier { set r [jbench::vernier_step $dir] }
        points {
            # DIR/points.txt: {points opts}; the first point is held from en's rise, discarded
            set f [file join $dir points.txt]
            if {![file exists $f]} { error "jitter: $f is missing" }
            set fh [open $f r]; lassign [read $fh] pts opts; close $fh
            set r [dcochar::run $dir run [concat [lrange $pts 0 0] $pts] $opts]
        }
        noise {
            set files [lassign $args name]
            set f [file join $dir $name.sp]
            if {![file exists $f]} { error "jitter: $f is missing" }
            set fh [open $f r]; set text [read $fh]; close $fh
            spice::run $dir $name $text $files $allow
            set r {}
        }
        default { error "jitter: '$kind' is not a job" }
    }
    set fh [open [file join $dir result.txt] w]
    puts $fh [dict create result $r cpu_s $spice::cpu]
    close $fh
}

# The codes nearest 4 GHz and K_DCO there by dcochar::measure's procedure, each of its two runs
# cut into decks side by side: the band ladder at acquisition 15, tracking 16 (and acquisition 0
# and tracking 0 at the top band), the period fit and the preset; then the preset with
# acquisition -1 and +1, and with tracking 12 and 20; the acquisition nearest 4 GHz of the three
# and the tracking code from K_DCO. The memory and supply points of its second run are left out
# (no figure here reads them). more: jobs run beside the second runs. Returns a dict: band4 acq4
# trk4 f_preset_hz kdco_hz f_hz, and more's results.
proc jbench::codes {dir {more {}}} {
    variable workers
    set f0 4.0e9
    set ladder {{63 15 16} {62 15 16} {61 15 16} {57 15 16} {51 15 16} {45 15 16} {39 15 16}
                {31 15 16} {63 0 16} {63 15 0}}
    set fhz {}
    lassign [jbench::points $dir ladder [jitter::parts $ladder $workers] {ncyc 3 nset 2}] r
    foreach p $ladder x $r {
        lappend fhz [list {*}$p [dict get $x f]]
    }
    set m [dcochar::fit $fhz]
    # the acquisition and tracking steps there as the period squared (dcochar::measure)
    set k [expr {(1.0 / $f0) / [dcochar::period $m 63 15 16]}]
    lassign [dcochar::preset $fhz $f0 [expr {[dict get $m wacq_s] * $k * $k}] \
                 [expr {[dict get $m wtrk_s] * $k * $k}]] b4 a4
    set a4 [expr {max(1, min(30, $a4))}]
    set am [expr {$a4 - 1}]; set ap [expr {$a4 + 1}]
    set near [list [list [list $b4 $a4 16] [list $b4 $am 16]] [list [list $b4 $ap 16]] \
                  [list [list $b4 $a4 12] [list $b4 $a4 20]]]
    lassign [jbench::points $dir near $near {ncyc 5 nset 3} $more] r res
    lassign [lmap x $r {dict get $x f}] fa fm fp f12 f20
    foreach p [concat {*}$near] x $r { lappend fhz [list {*}$p [dict get $x f]] }
    set kdco [expr {($f20 - $f12) / 8.0}]
    set fn $fa
    foreach a [list $am $ap] f [list $fm $fp] {
        if {abs($f - $f0) < abs($fn - $f0)} { set fn $f; set a4 $a }
    }
    set t4 [dcochar::trk_for $fn 16 $kdco $f0]
    return [dict merge $res [dict create band4 $b4 acq4 $a4 trk4 $t4 kdco_hz $kdco \
                                 f_preset_hz [expr {$fn + $kdco * ($t4 - 16)}] f_hz $fhz]]
}

# Groups of code points, a deck each (DIR/NAMEk), side by side with the jobs `more`. Returns
# {results res}: the results of every group's points in order (dcochar::run), and more's.
proc jbench::points {dir name groups opts {more {}}} {
    set jobs {}
    set k 0
    foreach g $groups {
        set gdir [file join $dir $name$k]
        file mkdir $gdir
        set fh [open [file join $gdir points.txt] w]; puts $fh [list $g $opts]; close $fh
        lappend jobs [list $name$k points $gdir]
        incr k
    }
    set res [jbench::parallel [concat $more $jobs]]
    set out {}
    for {set i 0} {$i < $k} {incr i} {
        set r [dict get $res $name$i]
        if {[llength $r] != [llength [lindex $groups $i]]} {
            error "jitter: deck $name$i gave [llength $r] points for [llength [lindex $groups $i]]"
        }
        lappend out {*}$r
        dict unset res $name$i
    }
    return [list $out $res]
}

# Jobs {name kind dir args} side by side on the workers; their CPU is added to the bench's.
# Returns a dict name -> result. Errors with a failed job's output.
proc jbench::parallel {jobs} {
    variable workers
    set argv [lmap j $jobs {
        lassign $j name kind dir
        file delete -force [file join $dir result.txt]
        list $name [list [info nameofexecutable] [file join [spice::root] bench jitter.tcl] job $kind $dir {*}[lrange $j 3 end]]
    }]
    set err [catch {duty::pool $argv $workers} msg]
    set out [dict create]
    foreach j $jobs {
        lassign $j name kind dir
        set f [file join $dir result.txt]
        if {![file exists $f]} {
            if {!$err} { error "jitter: job $name wrote no $f" }
            continue
        }
        set fh [open $f r]; set d [read $fh]; close $fh
        if {[catch {dict get $d cpu_s} c] || ![spice::isnum $c] || ![dict exists $d result]} {
            error "jitter: $f is not a job's result"
        }
        set spice::cpu [expr {$spice::cpu + $c}]
        dict set out $name [dict get $d result]
    }
    if {$err} { error "jitter: $msg" }
    return $out
}

# The top level of a deck: supplies, the bias and the DCO's own lines (from its subcircuit,
# so that the ring's nodes can be kicked and held), its bank lines and en through kit INVx1 as
# the logic drives them, ck loaded as in bench dco. code: {band acq trk}; en: the PWL of the
# en inverter's input (the logic's en inverted). Returns the list of lines.
proc jbench::top {flat code en {bias {}}} {
    set c [spice::corner]; set vdd [dict get $c vdd]
    lassign $code b a t
    set v [concat [dcochar::bits $b 6] [dcochar::bits $a 5] [dcochar::therm $t 32]]
    set lines {}
    for {set k 5} {$k >= 0} {incr k -1} { lappend lines band$k }
    for {set k 4} {$k >= 0} {incr k -1} { lappend lines acq$k }
    for {set k 31} {$k >= 0} {incr k -1} { lappend lines trk$k }
    # every port of the DCO must be a net this deck drives or loads
    foreach p [dict get $flat ports] {
        if {$p ni [concat $lines {vdd vss en vbp vbn ck ckb}]} {
            error "jbench::top: the DCO's port '$p' is not a net of this bench"
        }
    }
    set body {}
    lappend body "Vdco vdd 0 {vdd}" "Vdrv vddl 0 {vdd}" "Vss vss 0 0"
    lappend body "Vjl jlo 0 0" "Vjh jhi 0 {vdd}"
    foreach n $lines x $v {
        lappend body "Xi_$n 0 vddl [expr {$x ? "jhi" : "jlo"}] $n INVx1_ASAP7_75t_L" "Cw_$n $n 0 {cw}"
    }
    lappend body "Vjen jen 0 $en" "Xi_en 0 vddl jen en INVx1_ASAP7_75t_L" "Cw_en en 0 {cw}"
    foreach x $bias { lappend body $x }
    lappend body "* the DCO's lines (spice/dco.sp), at the top level"
    foreach l [dict get $flat body] { lappend body $l }
    lappend body "* ck load as in bench dco: 6 kit INVx2 inputs and 1 fF"
    for {set k 0} {$k < 6} {incr k} { lappend body "Xl$k 0 vddl ck y$k INVx2_ASAP7_75t_L" "Cy$k y$k 0 {cw}" }
    lappend body "Cl ck 0 {1f*cscale}" "Cwck ck 0 {cw}" "Cwckb ckb 0 {cw}"
    return $body
}

# The kick run: the bias on from the start (its operating point from the DC solution), the
# ring's en at 20 ps; steps of +-dvb on vbn, then on vbp, in series with the bias's outputs;
# then kicks of dq into each ring node in turn. Returns a dict: deck, tstop, kicks ({t node}
# each, t the pulse's middle), windows ({name t0 t1}), t_k0 (first kick), tmax.
proc jbench::kick_deck {flat code T vb} {
    variable dq; variable kick_edge; variable kick_top; variable spacing; variable phases
    variable dvb; variable steps
    set ring [dict get $flat ring]
    set nr [llength $ring]
    # windows (s): settled base, vbn stepped up and down, vbp stepped up and down, base again
    # (a window holds five cycles; a step's gap lets the ring and the bias follow it)
    set w0 3.5e-9; set wl [expr {max(1.25e-9, 5 * $T)}]; set gap [expr {max(0.3e-9, 1.2 * $T)}]
    set wins {}; set t $w0; set pn [list 0 0]; set pp [list 0 0]
    foreach {name sn sp} {base 0 0 vbn+ 1 0 vbn- -1 0 vbp+ 0 1 vbp- 0 -1 base2 0 0} {
        if {$name ne "base"} {
            lappend pn [format %.4e $t] [lindex $pn end] [format %.4e [expr {$t + 50e-12}]] [expr {$sn * $dvb}]
            lappend pp [format %.4e $t] [lindex $pp end] [format %.4e [expr {$t + 50e-12}]] [expr {$sp * $dvb}]
            set t [expr {$t + $gap}]
        }
        lappend wins [list $name $t [expr {$t + $wl}]]
        set t [expr {$t + $wl}]
    }
    set t_k0 [expr {$t + $T}]
    set kicks {}
    set I [expr {$dq / ($kick_top + $kick_edge)}]
    set src [dict create]
    for {set j 0} {$j < $nr * $phases} {incr j} {
        set node [lindex $ring [expr {$j % $nr}]]
        set p [expr {$j / $nr}]
        set tk [expr {$t_k0 + $j * $spacing * $T + $p * $T / double($phases)}]
        lappend kicks [list $tk $node]
        set a [expr {$tk - $kick_top / 2 - $kick_edge}]
        dict lappend src $node [format "%.5e 0 %.5e %.4e %.5e %.4e %.5e 0" $a \
            [expr {$a + $kick_edge}] $I [expr {$a + $kick_edge + $kick_top}] $I \
            [expr {$a + 2 * $kick_edge + $kick_top}]]
    }
    set tstop [expr {[lindex $kicks end 0] + $spacing * $T}]
    set bias [list "Vbs vddb 0 {vdd}" "Xb vddb 0 enb vbp_b vbn_b bias" \
                  "* the bias's en: high from the start (the ring's en rises at 20 ps)" \
                  "Xi_enb 0 vddl jlo enb INVx1_ASAP7_75t_L" "Cw_enb enb 0 {cw}" \
                  "* bias-point steps in series with the bias's outputs" \
                  "Vsn vbn vbn_b PWL([join $pn])" "Vsp vbp vbp_b PWL([join $pp])" \
                  "* the start (uic): the bias at its own operating point, the ring held by en" \
                  [format ".ic v(vbn_b)=%.6f v(vbn)=%.6f v(vbp_b)=%.6f v(vbp)=%.6f v(xb.enb)=0 v(enb)=%.4f" \
                       [lindex $vb 0] [lindex $vb 0] [lindex $vb 1] [lindex $vb 1] [dict get [spice::corner] vdd]]]
    set body [jbench::top $flat $code "PWL(0 {vdd} 20p {vdd} 30p 0)" $bias]
    lappend body "* charge kicks: [format %.2f [expr {$dq * 1e15}]] fC each, into one ring node at a time"
    foreach node $ring {
        lappend body "Ik_$node 0 $node PWL(0 0 [join [dict get $src $node]])"
    }
    set tmax [expr {$T / $steps}]
    set vecs [concat [lmap n $ring {string cat v( $n )}] v(vbn) v(vbp)]
    set ctl [list "tran 0.1p [format %.6e $tstop] 0 [format %.3e $tmax] uic" \
                 "set wr_singlescale" "set wr_vecnames" "wrdata kick.dat $vecs"]
    set deck [spice::deck "jitter: DCO kicks, corner [dict get [spice::corner] corner]" {} \
                  [join $body \n] $ctl "method=trap"]
    return [dict create deck $deck tstop $tstop kicks $kicks windows $wins t_k0 $t_k0 tmax $tmax]
}

# The bias alone at its operating point (en high): {vbn vbp}, for the kick run's start.
proc jbench::bias_op {dir} {
    set body [list "Vbs vddb 0 {vdd}" "Vdrv vddl 0 {vdd}" "Vjl jlo 0 0" \
                  "Xi_enb 0 vddl jlo enb INVx1_ASAP7_75t_L" "Cw_enb enb 0 {cw}" \
                  "Xb vddb 0 enb vbp vbn bias"]
    set deck [spice::deck "jitter: bias operating point" {} [join $body \n] \
                  [list "op" "print v(vbn) v(vbp)"]]
    set log [spice::run $dir biasop $deck]
    foreach n {vbn vbp} {
        if {![regexp -line "^v\\($n\\) = (\\S+)" $log -> v($n)] || ![spice::isnum $v($n)]} {
            error "jbench::bias_op: no v($n) in [file join $dir biasop.log]"
        }
    }
    return [list $v(vbn) $v(vbp)]
}

# A frozen deck: the DCO with every ring node held by a source, the current noise of each
# hold source as a voltage (1 V a A, noiseless) on s_<node>; with bias 0 vbn and vbp are held
# too, with bias {Kn Kp} the bias runs and fs carries Kn v(vbn) + Kp v(vbp) (Hz). ops: a list of
# {node v1 .. vN vbn vbp} (node: the output of that op; the values for the ring in order);
# every op is one noise analysis of `sweep`. Returns {deck files}.
proc jbench::noise_deck {flat code ops sweep {bias {}}} {
    set ring [dict get $flat ring]
    set held {}
    foreach n $ring { lappend held "Vh_$n $n 0 DC 0" "Hs_$n s_$n 0 Vh_$n 1" "Rs_$n s_$n 0 1e6" }
    lappend held "Vdum jdum 0 DC 0 AC 1" "Rdum jdum 0 1k"
    if {$bias eq ""} {
        lappend held "Vhb vbn 0 DC 0" "Vhp vbp 0 DC 0"
    } else {
        lassign $bias kn kp
        lappend held "Vbs vddb 0 {vdd}" "Xi_enb 0 vddl jlo enb INVx1_ASAP7_75t_L" "Cw_enb enb 0 {cw}" \
            "Xb vddb 0 enb vbp vbn bias" \
            "* the bias's frequency noise: Kn v(vbn) + Kp v(vbp), Hz (noiseless sources)" \
            "Efn fa 0 vbn 0 [format %.6e $kn]" "Efp fs fa vbp 0 [format %.6e $kp]" "Rfs fs 0 1e6"
    }
    set body [jbench::top $flat $code "DC 0" $held]
    set ctl {}; set files {}; set i 0
    foreach op $ops {
        set vals [lassign $op node]
        if {[llength $vals] != [llength $ring] + 2} { error "jbench::noise_deck: op '$op' has [llength $vals] values" }
        foreach n $ring v [lrange $vals 0 end-2] { lappend ctl [format "alter @vh_%s\[dc\] = %.6f" $n $v] }
        if {$bias eq ""} {
            lappend ctl [format "alter @vhb\[dc\] = %.6f" [lindex $vals end-1]] \
                [format "alter @vhp\[dc\] = %.6f" [lindex $vals end]]
            set out "v(s_$node)"
        } else {
            set out "v(fs)"
        }
        lappend ctl "noise $out vdum $sweep 1" "setplot noise[expr {2 * $i + 1}]" "wrdata nz$i.dat all"
        lappend files nz$i.dat
        incr i
    }
    set ctl [concat [list "set wr_singlescale" "set wr_vecnames"] $ctl]
    # a 1 Tohm shunt at every node: each frozen point's DC solution takes fewer gmin steps
    # (its noise lies ten orders below the devices')
    set deck [spice::deck "jitter: DCO frozen at points of its cycle, corner [dict get [spice::corner] corner]" \
                  {} [join $body \n] $ctl "rshunt=1e12"]
    # KLU breaks .noise: the default sparse solver
    set deck [string map {".option klu " ".option sparse "} $deck]
    return [list $deck $files]
}

# Mean period (s) of the rising crossings within t0..t1 (least-squares slope); at least 3.
proc jbench::period {rises t0 t1} {
    set r {}
    foreach t $rises { if {$t >= $t0 && $t <= $t1} { lappend r $t } }
    if {[llength $r] < 3} { error "jbench::period: [llength $r] rising crossings in [expr {$t0*1e9}]..[expr {$t1*1e9}] ns" }
    set n [llength $r]; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set i 0
    foreach t $r {
        set sx [expr {$sx + $i}]; set sy [expr {$sy + $t}]
        set sxx [expr {$sxx + $i * $i}]; set sxy [expr {$sxy + $i * $t}]
        incr i
    }
    expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}
}

# The kick run's results: a dict of T (s, fitted), f_base (Hz), kn kp (Hz/V), the fit's rms
# residual (s), samples (per ring node, in ring order: {x h t_op}, h in rad/C), ops (frozen
# points: per kick {node v(ring...) vbn vbp}), bias_ops (the same at `phases` even phases), drift_ppm.
proc jbench::kicks {file kd flat} {
    variable dq; variable dvb; variable phases
    set ring [dict get $flat ring]
    set vdd [dict get [spice::corner] vdd]
    set d [spice::read_wrdata $file]
    set t [dict get $d time]
    set rises [spice::crossings $t [dict get $d v([lindex $ring 0])] [expr {$vdd / 2}] rise]
    # each window: its frequency and the mean of vbn and vbp at the ring over its cycles; the
    # sensitivities by least squares f = f0 + Kn vbn + Kp vbp over the windows, so that the bias's
    # own slow settling (vbp still moves by a few mV after the start) is counted as what it is
    set T [dict get $kd T_est]
    set A {}; set y {}; set per [dict create]
    foreach w [dict get $kd windows] {
        lassign $w name a b
        set p [jbench::period $rises $a $b]
        dict set per $name $p
        set vn [freq::mean $t [dict get $d v(vbn)] $a $b]
        set vp [freq::mean $t [dict get $d v(vbp)] $a $b]
        lappend A [list 1.0 $vn $vp]; lappend y [expr {1.0 / $p}]
    }
    lassign [jitter::lsq $A $y] f00 kn kp
    set fb [expr {2.0 / ([dict get $per base] + [dict get $per base2])}]
    set drift [expr {1e6 * ([dict get $per base] / [dict get $per base2] - 1.0)}]
    # crossings of every ring node, both ways, from two cycles before the first kick
    set T [dict get $kd T_est]
    set tk0 [dict get $kd t_k0]
    set cross {}
    foreach n $ring {
        foreach dir {rise fall} {
            foreach x [spice::crossings $t [dict get $d v($n)] [expr {$vdd / 2}] $dir] {
                if {$x > $tk0 - 3 * $T} { lappend cross [list $x $n/$dir] }
            }
        }
    }
    set kt [lmap k [dict get $kd kicks] {lindex $k 0}]
    set fit [jitter::kick_steps $cross $kt $T]
    set Tf [dict get $fit T]
    set xs [jitter::phases $kt $rises $Tf]
    # the reference cycle for the frozen points: the last whole cycle before the kicks
    set r0 ""
    foreach r $rises { if {$r + $Tf < $tk0 - 0.5 * $T} { set r0 $r } }
    if {$r0 eq ""} { error "jbench::kicks: no whole cycle before the first kick" }
    set samples [dict create]; set ops {}
    foreach k [dict get $kd kicks] x $xs s [dict get $fit steps] {
        lassign $k tk node
        # phase advance per coulomb: a step to later crossings is a negative phase
        set h [expr {-2.0 * $jitter::pi * $s / $Tf / $dq}]
        set top [expr {$r0 + $x * $Tf}]
        dict lappend samples $node [list $x $h $top]
        lappend ops [concat $node [jbench::at $t $d [concat [lmap n $ring {string cat v( $n )}] v(vbn) v(vbp)] $top]]
    }
    set bops {}
    for {set p 0} {$p < $phases} {incr p} {
        set top [expr {$r0 + $p * $Tf / double($phases)}]
        lappend bops [concat [lindex $ring 0] [jbench::at $t $d [concat [lmap n $ring {string cat v( $n )}] v(vbn) v(vbp)] $top]]
    }
    return [dict create T $Tf f_base $fb kn $kn kp $kp rms [dict get $fit rms] used [dict get $fit used] \
                samples [lmap n $ring {dict get $samples $n}] ops $ops bias_ops $bops drift_ppm $drift]
}

# Values of the vectors `names` of a wrdata dict at time tq (linear interpolation).
proc jbench::at {t d names tq} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$tq < [lindex $t 0] || $tq > [lindex $t end]} { error "jbench::at: $tq is outside the run" }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $tq} { set lo $m } else { set hi $m }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set u [expr {$tb > $ta ? ($tq - $ta) / ($tb - $ta) : 0.0}]
    lmap n $names {
        set va [lindex [dict get $d $n] $lo]; set vb [lindex [dict get $d $n] $hi]
        expr {$va + $u * ($vb - $va)}
    }
}

# The budget's PNG: phase noise by source at the output (dBc/Hz) and the free-running DCO.
proc jbench::plot {png b title} {
    set W 560; set H 360; set x0 64; set x1 540; set y0 40; set y1 310
    set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    if {![file exists $font]} { error "jbench::plot: font $font is missing" }
    set lmin -170.0; set lmax -50.0
    set fa [lindex [dict get $b grid] 0]; set fb [lindex [dict get $b grid] end]
    set sx [expr {($x1 - $x0) / log10($fb / $fa)}]
    set cmd [list convert -size ${W}x$H xc:white -font $font -pointsize 11 -fill none]
    for {set l $lmin} {$l <= $lmax} {set l [expr {$l + 20}]} {
        set y [expr {int($y1 - ($l - $lmin) / ($lmax - $lmin) * ($y1 - $y0))}]
        lappend cmd -stroke gray80 -draw "line $x0,$y $x1,$y" -stroke none -fill black \
            -annotate +[expr {$x0 - 34}]+[expr {$y + 4}] [format %.0f $l] -fill none
    }
    foreach f {1e5 1e6 1e7 1e8} lab {100k 1M 10M 100M} {
        set x [expr {int($x0 + log10($f / $fa) * $sx)}]
        lappend cmd -stroke gray80 -draw "line $x,$y0 $x,$y1" -stroke none -fill black \
            -annotate +[expr {$x - 10}]+[expr {$y1 + 14}] $lab -fill none
    }
    set colours {free gray50 dco_white blue dco_flicker red dco_bias orange tdc green4 trk purple}
    set curves [dict merge [dict create free [dict get $b free]] [dict get $b curves]]
    set ly [expr {$y0 + 12}]
    foreach {k c} $colours {
        set pts {}
        foreach p [dict get $curves $k] {
            lassign $p f l
            set l [expr {max($lmin, min($lmax, $l))}]
            lappend pts [format %.1f,%.1f [expr {$x0 + log10($f / $fa) * $sx}] \
                             [expr {$y1 - ($l - $lmin) / ($lmax - $lmin) * ($y1 - $y0)}]]
        }
        lappend cmd -stroke $c -strokewidth 1.5 -draw "polyline [join $pts]" -strokewidth 1 \
            -draw "line [expr {$x1 - 120}],$ly [expr {$x1 - 100}],$ly" -stroke none -fill black \
            -annotate +[expr {$x1 - 96}]+[expr {$ly + 4}] [expr {$k eq "free" ? "DCO free-running" : $k}] -fill none
        incr ly 14
    }
    lappend cmd -stroke gray40 -draw "rectangle $x0,$y0 $x1,$y1" -stroke none -fill black \
        -annotate +10+18 $title -annotate +6+[expr {$y0 - 6}] "L(f), dBc/Hz" \
        -annotate +[expr {($x0 + $x1) / 2 - 40}]+[expr {$H - 8}] "offset frequency, Hz" $png
    exec {*}$cmd
}

# The TDC's fine step at the corner: the Vernier line alone with its arbiters, the slow input
# launched about four steps ahead of the fast one, each through a kit buffer from 100 ohm; the
# slope of the lines' edge lead over stages 1 to 8 (tdcchar::vstep, as the TDC bench's pre-run).
proc jbench::vernier_step {dir} {
    set c [spice::corner]; set vdd [dict get $c vdd]
    set b "Vdd vdd 0 pwl(0 0 30p {vdd})\n"
    append b "Vs ss 0 pwl(0 0 300p 0 320p {vdd})\nVf fs 0 pwl(0 0 330p 0 350p {vdd})\n"
    append b "Rs ss sr {100*rscale}\nRf fs fr {100*rscale}\n"
    append b "xbs 0 vdd sr si BUFx2_ASAP7_75t_L\nxbf 0 vdd fr fi BUFx2_ASAP7_75t_L\n"
    append b "xv vdd 0 si fi q7 q6 q5 q4 q3 q2 q1 q0 vernier\n"
    foreach n {sr fr si fi} { append b "Cw$n $n 0 {cw}\n" }
    foreach q {q0 q1 q2 q3 q4 q5 q6 q7} { append b "C$q $q 0 {0.5f*cscale}\n" }
    set vs [lmap k {1 2 3 4 5 6 7 8} {string cat "v(xv.s" $k ")"}]
    set vf [lmap k {1 2 3 4 5 6 7 8} {string cat "v(xv.f" $k ")"}]
    set ctl [list "tran 1p 1.2n 0 2p uic" "set wr_singlescale" "set wr_vecnames" "wrdata vern.dat [join [concat $vs $vf] " "]"]
    set deck [spice::deck "Vernier line alone: fine step" {vernier.sp} $b $ctl "method=gear maxord=2"]
    spice::run $dir vern $deck vern.dat
    set w [spice::read_wrdata [file join $dir vern.dat]]
    set t [dict get $w time]
    set es {}; set ef {}
    # the first edges after the launch (the lines' nodes also rise once as the supply ramps)
    foreach n $vs { lappend es [lindex [lmap x [spice::crossings $t [dict get $w $n] [expr {$vdd / 2.0}] rise] {expr {$x > 300e-12 ? $x : [continue]}}] 0] }
    foreach n $vf { lappend ef [lindex [lmap x [spice::crossings $t [dict get $w $n] [expr {$vdd / 2.0}] rise] {expr {$x > 300e-12 ? $x : [continue]}}] 0] }
    if {"" in $es || "" in $ef} { error "jitter: a Vernier stage did not rise in $dir" }
    return [tdcchar::vstep $es $ef]
}

proc jbench::main {argv} {
    variable nz_bias; variable dq; variable ring_parts
    if {[llength $argv]} { error "jitter: no options are taken ('$argv')" }
    set c [spice::corner]
    set dir [spice::env dir]
    puts "# estimate: ngspice has no periodic noise analysis and its devices are silent in transient;"
    puts "# the DCO's phase noise comes from charge kicks (its impulse sensitivity) and .noise at frozen"
    puts "# points of its cycle, the quantisers from their steps, all through the linear loop model"
    set vb [jbench::bias_op [file join $dir kick]]
    # the DCO's codes, the TDC's step beside their second runs
    set ch [jbench::codes [file join $dir char] [list [list vernier vernier [file join $dir vernier]]]]
    set tdc [format %.3f [dict get $ch vernier]]
    set code [list [dict get $ch band4] [dict get $ch acq4] [dict get $ch trk4]]
    puts [format "# codes nearest 4 GHz: band %d, acquisition %d, tracking %d, %.5f GHz, K_DCO %.3f MHz a unit" \
              {*}$code [expr {[dict get $ch f_preset_hz] / 1e9}] [expr {[dict get $ch kdco_hz] / 1e6}]]
    set f4 [dict get $ch f_preset_hz]
    set kdco [dict get $ch kdco_hz]
    set fh [open [file join [spice::root] spice dco.sp] r]; set flat [jitter::flatten [read $fh]]; close $fh
    set T [expr {1.0 / $f4}]
    set kd [jbench::kick_deck $flat $code $T $vb]
    dict set kd T_est $T
    spice::run [file join $dir kick] kick [dict get $kd deck] kick.dat
    set r [jbench::kicks [file join $dir kick kick.dat] $kd $flat]
    set fb [dict get $r f_base]
    # ring nodes: one frozen point a kick, the node's own Norton noise, in decks of consecutive
    # kicks; the bias: its frequency noise through the measured sensitivities, averaged over the
    # cycle; all side by side
    set jobs {}; set ring {}
    set k 0
    foreach part [jitter::parts [dict get $r ops] $ring_parts] {
        set pdir [file join $dir noise_ring p$k]
        file mkdir $pdir
        lassign [jbench::noise_deck $flat $code $part [format "lin 2 1e6 %.6e" $fb]] deck files
        set fh [open [file join $pdir ring.sp] w]; puts -nonewline $fh $deck; close $fh
        lappend jobs [list ring$k noise $pdir ring {*}$files]
        foreach f $files { lappend ring [file join $pdir $f] }
        incr k
    }
    set bdir [file join $dir noise_bias]
    file mkdir $bdir
    lassign [jbench::noise_deck $flat $code [dict get $r bias_ops] $nz_bias [list [dict get $r kn] [dict get $r kp]]] deck bfiles
    set fh [open [file join $bdir bias.sp] w]; puts -nonewline $fh $deck; close $fh
    lappend jobs [list bias noise $bdir bias {*}$bfiles]
    jbench::parallel $jobs
    set nsing 0
    foreach j $jobs {
        lassign $j name kind jdir dname
        set fh [open [file join $jdir $dname.log] r]; set log [read $fh]; close $fh
        incr nsing [llength [regexp -all -line -inline {singular matrix} $log]]
    }
    # the noise files follow the kicks (node by node within a phase): sample m of ring node i is
    # kick m * nr + i
    set samples {}; set nr [llength [dict get $r samples]]; set i 0
    foreach node [dict get $r samples] {
        set ns {}; set m 0
        foreach s $node {
            set nd [jitter::read_noise [lindex $ring [expr {$m * $nr + $i}]] $fb]
            lappend ns [dict create x [lindex $s 0] h [lindex $s 1] white [dict get $nd white] \
                            flicker [dict get $nd flicker]]
            incr m
        }
        lappend samples $ns
        incr i
    }
    if {[llength $ring] != $nr * $m} { error "jbench: [llength $ring] noise files for [expr {$nr * $m}] kicks" }
    lassign [jitter::dco_coeffs $samples] aw af devs
    set bs {}
    foreach f $bfiles {
        set nd [jitter::read_noise [file join $bdir $f] $fb]
        set bf [dict get $nd f]
        if {$bs eq ""} { set bs [dict get $nd total] } else { set bs [lmap a $bs b [dict get $nd total] {expr {$a + $b}}] }
    }
    set bs [lmap a $bs {expr {$a / [llength $bfiles]}}]
    set p [dict create aw $aw af $af bias_f $bf bias_s $bs f0 $fb tdc_ps $tdc trk_hz $kdco \
               alpha [expr {368 / 4096.0}] rho [expr {9 / 4096.0}] lat 0 g 1.0 fref 250e6 ntf 0]
    set b [jitter::budget $p]
    puts "# largest part: [lindex [jitter::largest [dict get $b parts]] 0]"
    set i 0
    foreach node [dict get $r samples] n [dict get $flat ring] {
        set st [jitter::isf [lmap s $node {lindex $s 0}] [lmap s $node {lindex $s 1}]]
        puts [format "# node %s: h_rms %.3e rad/C, h_dc %+.3e rad/C (%d kicks)" $n [dict get $st rms] [dict get $st dc] [llength $node]]
    }
    set top {}
    dict for {d v} $devs { lappend top [list $d $v] }
    foreach x [lrange [lsort -real -decreasing -index 1 $top] 0 5] {
        puts [format "# flicker: %s %.1f%% of the ring's flicker term" [lindex $x 0] [expr {100.0 * [lindex $x 1] / $af}]]
    }
    puts "# noise runs: $nsing singular-matrix warnings (gmin stepping and AC solves), judged by the finite spectra read"
    spice::figure rj_rms_ps [format %.3f [dict get $b total_ps]]
    dict for {k v} [dict get $b parts] { spice::figure rj_${k}_ps [format %.3f $v] }
    spice::figure dco_l1mhz_dbc [format %.2f [expr {[lindex [dict get $b free] 60 1]}]]
    spice::figure dco_f_ghz [format %.5f [expr {$fb / 1e9}]]
    spice::figure trk_step_ppm [format %.1f [expr {1e6 * $kdco / $f4}]]
    spice::figure tdc_delta_ps $tdc
    spice::figure kicks [llength [dict get $r ops]]
    spice::figure kick_fit_rms_fs [format %.2f [expr {[dict get $r rms] * 1e15}]]
    spice::figure kn_ghz_v [format %.4f [expr {[dict get $r kn] / 1e9}]]
    spice::figure kp_ghz_v [format %.4f [expr {[dict get $r kp] / 1e9}]]
    spice::figure settle_drift_ppm [format %.1f [dict get $r drift_ppm]]
    jbench::plot [file join $dir phase_noise.png] $b \
        "phase noise at 4 GHz, corner [dict get $c corner], by source (estimate; bench jitter, schematic)"
    spice::report_cpu
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "job"} {
        if {[catch {jbench::job {*}[lrange $::argv 1 end]} msg]} { puts stderr $msg; exit 1 }
        exit 0
    }
    if {[catch {jbench::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
