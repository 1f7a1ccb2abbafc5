# Cells of sha and their connections, read by the netlist writer and the layout

namespace eval lamhold::topology {
    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
        mim  sky130_fd_pr__cap_mim_m3_1
        res  sky130_fd_pr__res_xhigh_po_0p35
    }

    # pins in model order: d g s b for a transistor, top and bottom plate
    # for a MIM capacitor, r0 r1 and substrate for a resistor
    variable cells {
        sha_channel {
            ports {VDD VSS IN OUT PHA PHAB PHB PHBB NOUT NSW VB1 VB2 VX}
            sizes channel
            devices {
                XBIN   bin    {VDD IN M VSS}
                XSW    sinksw {M PHB SD VSS}
                XST    steer  {VX PHBB SD VSS}
                XSINK  sink   {SD NSW VSS VSS}
                XS1    s1     {M PHB VB1 VDD}
                XCH    ch     {N M}
                XS2    s2     {N PHA VB2 VSS}
                XS2P   s2p    {N PHAB VB2 VDD}
                XBOUT  bout   {VDD N OUT VSS}
                XOSINK osink  {OUT NOUT VSS VSS}
            }
        }
        sha_bias {
            ports {VDD VSS IBIAS PHB NOUT NSW VB1 VB2 VX}
            sizes bias
            devices {
                XREF    ref    {IBIAS IBIAS VSS VSS}
                XB1     b1     {VDD VDD VB1 VSS}
                XB1SINK b1sink {VB1 IBIAS VSS VSS}
                XPDN    pdn    {PB IBIAS VSS VSS}
                XPREF   pref   {PB PB VDD VDD}
                XB2SRC  b2src  {VB2 PB VDD VDD}
                XSWSRC  swsrc  {NSW PB VDD VDD}
                XSWREF  swref  {NSW NSW VSS VSS}
                XVX     vx     {VDD VB1 VX VSS}
                XB2     b2     {VSS VG2 VB2 VB2}
                XOSRC   osrc   {NOUT PB VDD VDD}
                XOREF   oref   {NOUT NOUT VSS VSS}
                XNC     cancel {NOUT PHB}
                XRTOP   rtop   {VDD VG2 VSS}
                XRBOT   rbot   {VG2 VSS VSS}
                XDCB1   dcb1   {VB1 VSS}
                XDCB2   dcb2   {VB2 VSS}
                XDCB2B  dcb2   {VB2 VSS}
                XDCBIAS dcbias {IBIAS VSS}
            }
        }
        sha_phases {
            ports {VDD VSS CLK PHA PHAB PHB PHBB}
            sizes phases
            devices {
                XABN  bufn  {PHAB CLK VSS VSS}
                XABP  bufp  {PHAB CLK VDD VDD}
                XAN   bufn  {PHA PHAB VSS VSS}
                XAP   bufp  {PHA PHAB VDD VDD}
                XNBN  invn  {NB PHA VSS VSS}
                XNBP  invp  {NB PHA VDD VDD}
                XB3N  drvn  {PHB NB VSS VSS}
                XB3P  drvp  {PHB NB VDD VDD}
                XB2N  bufn  {PHBB PHA VSS VSS}
                XB2P  bufp  {PHBB PHA VDD VDD}
            }
        }
        sha {
            ports {VDD VSS INP INN OUTP OUTN CLK IBIAS}
            cells {
                XP    sha_channel {VDD VSS INP OUTP PHA PHAB PHB PHBB NOUT NSW VB1 VB2 VX}
                XN    sha_channel {VDD VSS INN OUTN PHA PHAB PHB PHBB NOUT NSW VB1 VB2 VX}
                XBIAS sha_bias    {VDD VSS IBIAS PHB NOUT NSW VB1 VB2 VX}
                XPH   sha_phases  {VDD VSS CLK PHA PHAB PHB PHBB}
            }
        }
    }

    # The pfet channel replaces the channel and the bias of the cells above
    # and keeps their instance names and size keys. Its cancel capacitor is
    # on PHBB, because the outputs fall at the hold edge.
    variable pfet {
        sha_channel {
            ports {VDD VSS IN OUT PHA PHAB PHB PHBB NOUT NSW VB1 VB2 VX}
            sizes channel
            devices {
                XBIN   bin    {VSS IN M M}
                XSW    sinksw {M PHBB SD VDD}
                XST    steer  {VX PHB SD VDD}
                XSINK  sink   {SD NSW VDD VDD}
                XS1    s1     {M PHBB VB1 VSS}
                XCH    ch     {N M}
                XS2    s2     {N PHA VB2 VSS}
                XS2P   s2p    {N PHAB VB2 VDD}
                XBOUT  bout   {VSS N OUT OUT}
                XOSINK osink  {OUT NOUT VDD VDD}
            }
        }
        sha_bias {
            ports {VDD VSS IBIAS PHBB NOUT NSW VB1 VB2 VX}
            sizes bias
            devices {
                XREF    ref    {IBIAS IBIAS VSS VSS}
                XB1     b1     {VSS VSS VB1 VB1}
                XB1SINK b1sink {VB1 PB VDD VDD}
                XPDN    pdn    {PB IBIAS VSS VSS}
                XPREF   pref   {PB PB VDD VDD}
                XB2SRC  b2src  {VB2 IBIAS VSS VSS}
                XSWSRC  swsrc  {NSW IBIAS VSS VSS}
                XSWREF  swref  {NSW NSW VDD VDD}
                XVX     vx     {VSS VB1 VX VX}
                XB2     b2     {VDD VG2 VB2 VSS}
                XOSRC   osrc   {NOUT IBIAS VSS VSS}
                XOREF   oref   {NOUT NOUT VDD VDD}
                XNC     cancel {NOUT PHBB}
                XRTOP   rtop   {VDD VG2 VSS}
                XRBOT   rbot   {VG2 VSS VSS}
                XDCB1   dcb1   {VB1 VSS}
                XDCB2   dcb2   {VB2 VSS}
                XDCB2B  dcb2   {VB2 VSS}
                XDCBIAS dcbias {PB VDD}
            }
        }
    }

    # device type of each size key of the channel and the bias, by polarity
    variable types {
        nfet {
            channel {bin nfet sinksw nfet steer nfet sink nfet s1 pfet ch mim
                s2 nfet s2p pfet bout nfet osink nfet}
            bias {ref nfet b1 nfet b1sink nfet pdn nfet pref pfet b2src pfet
                swsrc pfet swref nfet vx nfet b2 pfet osrc pfet oref nfet cancel mim
                rtop res rbot res dcb1 mim dcb2 mim dcbias mim}
        }
        pfet {
            channel {bin pfet sinksw pfet steer pfet sink pfet s1 nfet ch mim
                s2 nfet s2p pfet bout pfet osink pfet}
            bias {ref nfet b1 pfet b1sink pfet pdn nfet pref pfet b2src nfet
                swsrc nfet swref pfet vx pfet b2 nfet osrc nfet oref pfet cancel mim
                rtop res rbot res dcb1 mim dcb2 mim dcbias mim}
        }
    }
}

# The cells of sha with the channel of one polarity. The top cell wires the
# bias by its port names, so it follows the bias of the polarity.
proc lamhold::topology::cells_of {polarity} {
    variable cells
    variable pfet
    switch -- $polarity {
        nfet {return $cells}
        pfet {}
        default {error "polarity: expected nfet or pfet, got '$polarity'"}
    }
    set found $cells
    dict for {cell body} $pfet {
        dict set found $cell $body
    }
    set top [dict get $found sha cells]
    set index [expr {[lsearch -exact $top XBIAS] + 2}]
    lset top $index [dict get $pfet sha_bias ports]
    dict set found sha cells $top
    return $found
}
