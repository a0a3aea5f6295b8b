#!/usr/bin/env tclsh
# ============================================================================
# corner.tcl  -  model header of one corner for block benches
# ============================================================================

# Corner table
# Same corners as signoff/dll.limits.toml, so a block bench run by hand sees
# the models that signoff gives the loop.
set corners {
    tt_1v80_27c   {tt 1.80  27  typical typical nom nom}
    ss_1v71_125c  {ss 1.71 125  high    high    high high}
    ff_1v89_n40c  {ff 1.89 -40  low     low     low  low}
}

proc header {name} {
    global corners env
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    lassign [dict get $corners $name] process vdd temp res cap resfile capfile
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* $name" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach part [list parameters_fet_$process parameters_res_$resfile parameters_cap_$capfile \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$part.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: corner.tcl CORNER"
        exit 2
    }
    puts [header [lindex $argv 0]]
}
