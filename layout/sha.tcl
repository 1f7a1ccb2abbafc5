# Magic layout of sha, drawn from the sizes file with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sha.tcl

set root [pwd]
source $root/lamhold/topology.tcl
source $root/lamhold/sizes.tcl
source $root/layout/draw.tcl

if {[info exists env(LAMHOLD_SIZES)]} {
    set sizesfile $env(LAMHOLD_SIZES)
} else {
    set sizesfile specs/sha.sizes.tcl
}
if {[catch {lamhold::sizes::read $sizesfile} sizes]} {
    puts stderr "layout: $sizes"
    quit -noprompt
    exit 1
}

file mkdir build/mag build/gds
cd build/mag
drc off
snap internal
load sha -force

# rows: channel P and its mirror image below the routing channel,
# hold capacitors, bias and phases above it
set channel [dict get $lamhold::topology::cells sha_channel devices]
set order {XSINK XSW XBIN XS1 XS2 XBOUT XOSINK}
set lower {}
foreach name $order {
    lappend lower [list XP $name]
}
set upper [list {XP XCH}]
foreach name {XREF XB1SINK XB1 XPDN XPREF XB2SRC XB2 XRTOP XRBOT XDCBIAS XDCB1 XDCB2} {
    lappend upper [list XBIAS $name]
}
foreach {name key pins} [dict get $lamhold::topology::cells sha_phases devices] {
    lappend upper [list XPH $name]
}
lappend upper {XN XCH}

draw::block $sizes $lower $upper

# labels on the hold nodes of both channels
draw::label_net XP_M
draw::label_net XP_N
draw::label_net XN_M
draw::label_net XN_N

save sha
gds write ../gds/sha.gds
quit -noprompt
