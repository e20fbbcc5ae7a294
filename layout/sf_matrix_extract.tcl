# ------------------------------------------------------------------------------
# sf_matrix_extract.tcl
# Switch matrix extracted flat for simulation
# ------------------------------------------------------------------------------

crashbackups stop
drc off
file mkdir build/extract
cd build/extract
foreach stale [glob -nocomplain *.ext *.spice] { file delete $stale }

# ---------------------------------------------------------------- ports
# The schematic's subcircuit line gives the port order.
set channel [open ../xschem/sf_matrix.spice]
set header {}
foreach line [split [read $channel] \n] {
    if {[string match -nocase ".subckt sf_matrix *" $line]} {
        set header [lrange $line 2 end]
    } elseif {[llength $header] && [string match "+*" $line]} {
        lappend header {*}[lrange $line 1 end]
    } elseif {[llength $header]} {
        break
    }
}
close $channel
set ports {}
foreach word $header {
    if {[string first = $word] < 0} { lappend ports $word }
}
if {![llength $ports]} { error "no sf_matrix subcircuit in the schematic netlist" }

# ---------------------------------------------------------------- layout
gds read ../layout/sf_matrix.gds
load sf_matrix
cellname rename sf_matrix sf_matrix_drawn
flatten sf_matrix
load sf_matrix
select top cell

set index 1
foreach port $ports {
    findlabel $port
    port make $index
    if {[port $port index] != $index} { error "port $port is not labelled in the layout" }
    incr index
}

# Inner nets are named at the points that the layout script wrote. A point
# off metal3 leaves its label on space, which the check below catches.
set channel [open ../layout/sf_matrix.nets]
set inner {}
foreach line [split [read $channel] \n] {
    if {[llength $line] != 3} { continue }
    lassign $line net x y
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
    lappend inner $net
}
close $channel

# ---------------------------------------------------------------- extraction
extract do local
extract do capacitance
extract no resistance
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o sf_matrix.partial.spice sf_matrix

# ---------------------------------------------------------------- names
set channel [open sf_matrix.partial.spice]
set netlist [read $channel]
close $channel
foreach net [concat $ports $inner] {
    if {![regexp "\[ \n\]$net\[ \n\]" $netlist]} { error "net $net is missing from the extraction" }
}
file rename -force sf_matrix.partial.spice sf_matrix.flat.spice

quit -noprompt
