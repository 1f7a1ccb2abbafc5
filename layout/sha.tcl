# Magic layout of sha, drawn from the sizes file with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sha.tcl

set root [pwd]
source $root/lamhold/topology.tcl
source $root/lamhold/sizes.tcl
source $root/layout/draw.tcl
source $root/layout/floorplan.tcl

if {[info exists env(LAMHOLD_SIZES)]} {
    set sizesfile $env(LAMHOLD_SIZES)
} else {
    set sizesfile build/sha/sizes.tcl
}

# Magic carries on after a script error, so every step is caught and
# turned into an exit code.
if {[catch {
    set sizes [lamhold::sizes::read $sizesfile]
    lamhold::sizes::require $sizesfile $sizes nfet "the layout draws the nfet channel only"
    file delete -force build/mag build/gds/sha.gds
    file mkdir build/mag build/gds
    cd build/mag
    drc off
    snap internal
    load sha -force

    set lower [dict get $draw::floorplan lower]
    set upper [dict get $draw::floorplan upper]
    set turned [dict get $draw::floorplan turned]
    draw::covers $lower $upper $turned
    draw::block $sizes $lower $upper $turned

    # hold nodes of both channels, named as the extracted netlist names them
    foreach net {XP_M XP_N XN_M XN_N} {
        draw::label_net $net
    }

    # track lengths of the channel's own nets, for the log
    foreach net {XP_M XP_N XP_SD INP OUTP XN_M XN_N XN_SD INN OUTN} {
        lassign [dict get $draw::tracks $net] y size a b
        puts [format "sha: track %-5s %6.1f um" $net [expr {($b - $a) / 200.0}]]
    }

    select top cell
    save sha
    gds write ../gds/sha.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
