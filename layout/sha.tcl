# Magic layout of sha, drawn from the sizes file with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sha.tcl

set root [pwd]
source $root/lamhold/topology.tcl
source $root/lamhold/sizes.tcl
source $root/layout/draw.tcl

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

    # rows: channel P and its mirror image below the routing channel,
    # hold capacitors, bias and phases above it
    set lower {}
    foreach name {XSINK XSW XST XBIN XS1 XS2 XS2P XBOUT XOSINK} {
        lappend lower [list XP $name]
    }
    set upper [list {XP XCH}]
    foreach name {XREF XSWREF XB1SINK XB1 XVX XPDN XPREF XB2SRC XSWSRC XB2 XOSRC XOREF XNC XRTOP XRBOT XDCBIAS XDCB1 XDCB2 XDCB2B} {
        lappend upper [list XBIAS $name]
    }
    foreach {name key pins} [dict get $lamhold::topology::cells sha_phases devices] {
        lappend upper [list XPH $name]
    }
    lappend upper {XN XCH}

    draw::block $sizes $lower $upper

    # hold nodes of both channels, named as the extracted netlist names them
    foreach net {XP_M XP_N XN_M XN_N} {
        draw::label_net $net
    }

    select top cell
    save sha
    gds write ../gds/sha.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
