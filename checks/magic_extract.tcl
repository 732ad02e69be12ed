# Magic extraction of one tuffslice cell, driven by checks/pex.py (never run by hand with
# relative paths: every path comes from the environment).
#
#   PEX_GDS   GDS file to read
#   PEX_TOP   top cell in it (<cell>_ctx for a context, <cell> for a single cell)
#   PEX_DUT   instance name of the cell under test inside PEX_TOP (e.g. hvinv_x1_0);
#             empty when PEX_TOP is the cell itself
#   PEX_DIR   run folder: .ext files and the netlists are written here
#   PEX_MODE  "lvs" (devices only, for netgen) or "rc" (devices with their junction
#             parameters, every wire resistance and capacitance: cthresh 0, rthresh 0)
#   PEX_PORTS the cell's pin names (its schematic's); its other labels (storage nodes)
#             only name their nets
#   PEX_SUBLABELS (optional) "keep" (default) or "drop": with "drop" the labels of the
#             subcells (prefixed by flattening) are erased, and only the top cell's own
#             labels name nets. A slice (checks/slices.py) holds several cells whose
#             internal labels share names (S1, CKA ...): kept without their prefix they
#             would give unconnected nets one name, which Magic merges.
#
# The context is flattened first (Magic's R extraction is only reliable flat). Flattening
# prefixes every label with its instance ("hvinv_x1_0.A"); the labels are re-written
# without the prefix, and the cell-under-test's labels become the ports of the flat cell,
# so the extracted .subckt has the cell's pin names (in Magic's order: read the .subckt
# line, never assume it).
#
# Output: $PEX_DIR/$PEX_TOP.$PEX_MODE.spice; the last line printed is "PEX-DONE".

foreach v {PEX_GDS PEX_TOP PEX_DUT PEX_DIR PEX_MODE PEX_PORTS} {
    if {![info exists env($v)]} { puts "PEX-ERROR: $v not set"; quit -noprompt }
}
set gds $env(PEX_GDS)
set top $env(PEX_TOP)
set dut $env(PEX_DUT)
set dir $env(PEX_DIR)
set mode $env(PEX_MODE)
set pins $env(PEX_PORTS)
set sublabels keep
if {[info exists env(PEX_SUBLABELS)]} { set sublabels $env(PEX_SUBLABELS) }
if {$sublabels ne "keep" && $sublabels ne "drop"} {
    puts "PEX-ERROR: PEX_SUBLABELS is '$sublabels', want keep or drop"
    quit -noprompt
}
set flat ${top}_flat

gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "PEX-ERROR: no cell $top in $gds"
    quit -noprompt
}
load $top
select top cell
flatten $flat
load $flat
select top cell
set bbox [box values]

# labels: record name, layer and place; erase them all; re-write them without prefix
select area
set recs {}
foreach l [lindex [what -list] 1] {
    set name [lindex $l 0]
    set layer [lindex $l 1]
    findlabel $name
    lappend recs [list $name $layer [box values]]
}
select clear
box values {*}$bbox
erase labels
set nport 0
set ports {}
foreach r $recs {
    lassign $r name layer b
    if {[regexp {^([^./]+)[./](.+)$} $name -> inst pin]} {
        if {$sublabels eq "drop"} { continue }
        set isdut [expr {$inst eq $dut}]
    } else {
        set pin $name
        set isdut [expr {$dut eq ""}]
    }
    box values {*}$b
    label $pin c $layer
    if {$isdut && [lsearch -exact $pins $pin] >= 0} {
        if {$sublabels eq "drop"} {
            # a slice's rail label spans the rail, over other nets' labels: name the label
            # (one port per name; its other labels only name the net)
            if {[lsearch -exact $ports $pin] < 0} {
                incr nport
                port $pin make $nport
                lappend ports $pin
            }
        } else {
            incr nport
            port make $nport
            lappend ports $pin
        }
    }
}
puts "PEX-PORTS: $ports"
select top cell

cd $dir
if {$mode eq "rc"} {
    extract do resistance
}
extract all
set out [file join $dir $top.$mode.spice]
ext2spice format ngspice
ext2spice hierarchy off
if {$mode eq "rc"} {
    select top cell
    extresist all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
} else {
    ext2spice lvs
    ext2spice hierarchy off
}
ext2spice subcircuit top on
ext2spice -o $out
puts "PEX-DONE"
quit -noprompt
