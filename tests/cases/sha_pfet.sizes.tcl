# Starting sizes and levels of sha, pfet channel. A Tcl dict; w is the width of one finger.
# Lengths and widths in um, currents in uA, voltages in V.
polarity pfet
levels {
    ibias_ua     50
    vcm_v        0.95
    fs_diff_vpp  2.0
}
channel {
    bin    {type pfet w 15   l 0.5 nf 16}
    sinksw {type pfet w 10   l 0.5 nf 8}
    steer  {type pfet w 10   l 0.5 nf 8}
    sink   {type pfet w 15   l 2.5 nf 36}
    s1     {type nfet w 10   l 0.5 nf 10}
    ch     {type mim  w 15.6 l 15.6}
    s2     {type nfet w 5    l 0.5 nf 2}
    s2p    {type pfet w 5    l 0.5 nf 2}
    bout   {type pfet w 10   l 0.5 nf 20}
    osink  {type pfet w 25   l 2   nf 32}
}
bias {
    ref    {type nfet w 25   l 2.5 nf 2}
    b1     {type pfet w 10   l 0.5 nf 8}
    b1sink {type pfet w 25   l 2   nf 8}
    pdn    {type nfet w 25   l 2.5 nf 2}
    pref   {type pfet w 25   l 2   nf 4}
    b2src  {type nfet w 25   l 2.5 nf 4}
    b2     {type nfet w 10   l 0.5 nf 4}
    swsrc  {type nfet w 25   l 2.5 nf 4}
    swref  {type pfet w 15   l 2.5 nf 12}
    vx     {type pfet w 15   l 0.5 nf 16}
    osrc   {type nfet w 25   l 2.5 nf 4}
    oref   {type pfet w 25   l 2   nf 8}
    cancel {type mim  w 5.7  l 5.7}
    rtop   {type res  w 0.35 l 6}
    rbot   {type res  w 0.35 l 40}
    dcb1   {type mim  w 25   l 25}
    dcb2   {type mim  w 30   l 30}
    dcbias {type mim  w 15   l 15}
}
phases {
    invn   {type nfet w 4    l 0.5 nf 2}
    invp   {type pfet w 4    l 0.5 nf 4}
    bufn   {type nfet w 5    l 0.5 nf 2}
    bufp   {type pfet w 5    l 0.5 nf 4}
    drvn   {type nfet w 10   l 0.5 nf 4}
    drvp   {type pfet w 10   l 0.5 nf 8}
}
