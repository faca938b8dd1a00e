crashbackups stop
drc off

proc schematic_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text "\n"] {
        if {[string equal -nocase [lindex $line 0] ".subckt"] && [lindex $line 1] eq $cell} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string first "=" $word] >= 0} break
                lappend ports $word
            }
            return $ports
        }
    }
    error "$path has no .subckt $cell"
}

proc verilog_directions {path} {
    set directions [dict create]
    if {![file exists $path]} {
        return $directions
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {match direction name} [regexp -all -inline {\m(input|output|inout)\s+(?:wire\s+)?(\w+)} $text] {
        dict set directions $name $direction
    }
    return $directions
}

if {[catch {
    set cell $env(CELL)
    set gds [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/$cell.gds"}]
    set schematic [expr {[info exists env(SCHEMATIC)] ? $env(SCHEMATIC) : "cells/$cell.spice"}]
    set verilog [expr {[info exists env(VERILOG)] ? $env(VERILOG) : "cells/$cell.v"}]
    set lef [expr {[info exists env(LEF)] ? $env(LEF) : "build/lef/$cell.lef"}]
    if {![file exists $gds]} {
        error "no layout $gds"
    }
    set ports [schematic_ports $schematic $cell]
    set directions [verilog_directions $verilog]
    file mkdir [file dirname $lef]
    file delete -force $lef

    # the kit's PCells stay as drawn
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds has no cell $cell"
    }
    load $cell
    select top cell
    edit

    # Magic reads text labels (10/25) as plain labels, and labels of inner nets (ngate in bias)
    # must not become pins, so only the schematic's ports are made, in its order.
    # make is given its index because without one Magic 8.3.629 spins forever.
    set index 1
    foreach port $ports {
        port $port make $index
        if {[port $port exists -quiet] ne "1"} {
            error "port $port of $schematic has no label in $gds"
        }
        port $port index $index

        # a block's macro check compares these directions with the cell's Verilog
        set direction inout
        if {[dict exists $directions $port]} {
            set direction [dict get $directions $port]
        }
        port $port class $direction
        switch -- $port {
            vdd {port $port use power}
            vss {port $port use ground}
        }
        incr index
    }

    # pins where the labels are, one obstruction per layer over the rest, and no GatPoly
    property LEFclass BLOCK
    lef write $lef -hide -nomaster

    # the written abstract
    if {![file exists $lef]} {
        error "Magic wrote no $lef"
    }
    set handle [open $lef]
    set text [read $handle]
    close $handle
    foreach port $ports {
        if {![regexp "\n  PIN $port\n" $text]} {
            error "$lef has no PIN $port"
        }
    }
} problem]} {
    puts stderr "lef.tcl: $problem"
    exit 1
}
puts "wrote $lef"
exit 0
