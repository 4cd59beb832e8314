# image: the routed layout as a PNG about 800 px wide, from OpenROAD's own view (offscreen)
# usage: tclsh flow/image.tcl work-folder picture.png
package require Tcl 8.6

# the OpenROAD script: cells and signal routing, supply stripes hidden
proc image_script {odb png width} {
    return [join [list \
        [list read_db $odb] \
        "gui::show {" \
        "  gui::set_display_controls {*} visible false" \
        "  gui::set_display_controls {Layers/*} visible true" \
        "  gui::set_display_controls {Nets/*} visible true" \
        "  gui::set_display_controls {Nets/Power} visible false" \
        "  gui::set_display_controls {Nets/Ground} visible false" \
        "  gui::set_display_controls {Instances/*} visible true" \
        "  gui::set_display_controls {Shape Types/*} visible true" \
        "  gui::set_display_controls {Misc/Scale bar} visible true" \
        "  gui::fit" \
        "  [list save_image -width $width $png]" \
        "} false"] \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} { puts stderr "usage: tclsh flow/image.tcl work-folder picture.png"; exit 2 }
    lassign $::argv work png
    set odb [file normalize [file join $work results asap7 adpll_ctrl base 5_route.odb]]
    set png [file normalize $png]
    if {![file exists $odb]} { puts stderr "image: $odb is missing: run `make flow`"; exit 1 }
    set script [file join [file dirname $odb] image.tcl]
    set raw [file join [file dirname $odb] image_full.png]
    set fh [open $script w]; puts -nonewline $fh [image_script $odb $raw 800]; close $fh
    file delete -force $png $raw
    set ::env(QT_QPA_PLATFORM) offscreen
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script 2>@1} msg] || ![file exists $raw]} {
        puts stderr "image: no picture written: $msg"; exit 1
    }
    # 8 colours: the full-colour view of 100k cells is a megabyte of noise
    if {[catch {exec convert $raw -colors 8 -strip $png} msg]} { puts stderr "image: $msg"; exit 1 }
    puts "image: $png"
}
