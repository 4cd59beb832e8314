# plot_step: frequency step of a model run's word change as a small PNG
# tclsh bench/plot_step.tcl WORDS_DIR PNG TITLE  (WORDS_DIR: a model bench's words folder)
set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} { puts stderr "usage: plot_step.tcl WORDS_DIR PNG TITLE"; exit 2 }
    lassign $::argv wd png title
    if {[catch {model_bench::plot_words [file normalize $wd] [file normalize $png] $title} msg]} {
        puts stderr "plot_step: $msg"; exit 1
    }
}
