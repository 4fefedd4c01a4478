# netgen set-up of the project, read after the kit's own set-up (irtad.signoff.netgen_lvs writes the set-up file
# netgen is given: it sources the kit's file, then this one).
#
# Why: the kit's set-up merges devices before it compares them. Resistors in series become one device whose L is
# the sum; devices in parallel become one whose W (area, value) is the sum. One unit of N then reaches the
# tolerance with its error divided by N: one segment of a ten-segment chain drawn 1.2 % long, or two segments at
# +20 % and -20 %, compare as equal.
#
# What this file changes, for every device class of either netlist that has properties to compare:
#   - no series merging: each segment of a chain is compared with its own segment;
#   - parallel merging only of devices whose every compared property (all but the count M) agrees within the
#     kit's tolerance ('critical'). Such devices are counted in M, so a schematic line with m = N still matches
#     N drawn units, and a unit drawn past the tolerance stays a device of its own and fails.
# The kit's tolerances, permutable pins and ignored properties are kept as its set-up gives them.
#
# It ends by printing "irtad-netgen-per-unit: done"; irtad.signoff.netgen_lvs requires that line and no
# set-up error in netgen's log.

set irtad_classes 0
foreach irtad_c {1 2} {
    foreach irtad_dev [cells list -all -circuit$irtad_c] {
        set irtad_props [property "-circuit$irtad_c $irtad_dev"]
        if {[llength $irtad_props] == 0} {
            continue
        }
        property "-circuit$irtad_c $irtad_dev" series disable
        if {[property "-circuit$irtad_c $irtad_dev" series]} {
            error "irtad: series merging of $irtad_dev (circuit $irtad_c) is still on"
        }
        foreach irtad_p $irtad_props {
            set irtad_name [lindex $irtad_p 0]
            if {$irtad_name ne "M"} {
                property "-circuit$irtad_c $irtad_dev" parallel [list $irtad_name critical]
            }
        }
        puts "irtad-netgen-per-unit: circuit $irtad_c $irtad_dev: series off, parallel only of equal units"
        incr irtad_classes
    }
}
puts "irtad-netgen-per-unit: done ($irtad_classes device classes)"
