# Abstract view of thoram_colswitch, run by `make lef` as
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> thoram/layout/lef_colswitch.tcl GDS OUTDIR
set gds [lindex $argv end-1]
set outdir [lindex $argv end]

gds read $gds
load thoram_colswitch
select top cell

# port order, direction and use
set index 1
foreach {name class use} {V1 inout power V2 inout power V3 inout power V4 inout power
                          S1B input signal S2B input signal S3B input signal S4B input signal
                          VDDC inout power VSS inout ground} {
    port $name index $index
    port $name class $class
    port $name use $use
    incr index
}

# the switch abuts the top cell of a column, so it has no site of its own
property LEFclass BLOCK
property LEFsymmetry "Y"
lef write $outdir/thoram_colswitch.lef
quit -noprompt
