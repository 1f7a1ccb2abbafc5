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
            ports {VDD VSS IN OUT PHA PHAB PHB NBIAS VB1 VB2}
            sizes channel
            devices {
                XBIN   bin    {VDD IN M VSS}
                XSW    sinksw {M PHB SD VSS}
                XSINK  sink   {SD NBIAS VSS VSS}
                XS1    s1     {M PHB VB1 VDD}
                XCH    ch     {N M}
                XS2    s2     {N PHA VB2 VSS}
                XS2P   s2p    {N PHAB VB2 VDD}
                XBOUT  bout   {VDD N OUT VSS}
                XOSINK osink  {OUT NBIAS VSS VSS}
            }
        }
        sha_bias {
            ports {VDD VSS IBIAS VB1 VB2}
            sizes bias
            devices {
                XREF    ref    {IBIAS IBIAS VSS VSS}
                XB1     b1     {VDD VDD VB1 VSS}
                XB1SINK b1sink {VB1 IBIAS VSS VSS}
                XPDN    pdn    {PB IBIAS VSS VSS}
                XPREF   pref   {PB PB VDD VDD}
                XB2SRC  b2src  {VB2 PB VDD VDD}
                XB2     b2     {VSS VG2 VB2 VB2}
                XRTOP   rtop   {VDD VG2 VSS}
                XRBOT   rbot   {VG2 VSS VSS}
                XDCB1   dcb1   {VB1 VSS}
                XDCB2   dcb2   {VB2 VSS}
                XDCBIAS dcbias {IBIAS VSS}
            }
        }
        sha_phases {
            ports {VDD VSS CLK PHA PHAB PHB}
            sizes phases
            devices {
                XI0N  invn  {CK1 CLK VSS VSS}
                XI0P  invp  {CK1 CLK VDD VDD}
                XI1N  invn  {CK CK1 VSS VSS}
                XI1P  invp  {CK CK1 VDD VDD}
                XD1N  dlyn  {D1 CK VSS VSS}
                XD1P  dlyp  {D1 CK VDD VDD}
                XD2N  dlyn  {D2 D1 VSS VSS}
                XD2P  dlyp  {D2 D1 VDD VDD}
                XD3N  dlyn  {D3 D2 VSS VSS}
                XD3P  dlyp  {D3 D2 VDD VDD}
                XD4N  dlyn  {CKD D3 VSS VSS}
                XD4P  dlyp  {CKD D3 VDD VDD}
                XNA1  gaten {NA CK NX VSS}
                XNA2  gaten {NX CKD VSS VSS}
                XNAP1 gatep {NA CK VDD VDD}
                XNAP2 gatep {NA CKD VDD VDD}
                XAN   bufn  {PHA NA VSS VSS}
                XAP   bufp  {PHA NA VDD VDD}
                XABN  invn  {PHAB PHA VSS VSS}
                XABP  invp  {PHAB PHA VDD VDD}
                XNO1  gaten {NB CK VSS VSS}
                XNO2  gaten {NB CKD VSS VSS}
                XNOP1 gatep {NY CK VDD VDD}
                XNOP2 gatep {NB CKD NY VDD}
                XB1N  invn  {B1 NB VSS VSS}
                XB1P  invp  {B1 NB VDD VDD}
                XB2N  bufn  {B2 B1 VSS VSS}
                XB2P  bufp  {B2 B1 VDD VDD}
                XB3N  drvn  {PHB B2 VSS VSS}
                XB3P  drvp  {PHB B2 VDD VDD}
            }
        }
        sha {
            ports {VDD VSS INP INN OUTP OUTN CLK IBIAS}
            cells {
                XP    sha_channel {VDD VSS INP OUTP PHA PHAB PHB IBIAS VB1 VB2}
                XN    sha_channel {VDD VSS INN OUTN PHA PHAB PHB IBIAS VB1 VB2}
                XBIAS sha_bias    {VDD VSS IBIAS VB1 VB2}
                XPH   sha_phases  {VDD VSS CLK PHA PHAB PHB}
            }
        }
    }
}
