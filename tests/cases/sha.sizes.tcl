# The hand-set sizes and levels of sha, nfet channel, as the tests use them. A Tcl dict;
# w is the width of one finger. Lengths and widths in um, currents in uA, voltages in V.
levels {
    ibias_ua     50
    vcm_v        2.0
    fs_diff_vpp  2.0
}
channel {
    bin    {type nfet w 15   l 0.5 nf 8}
    sinksw {type nfet w 10   l 0.5 nf 4}
    steer  {type nfet w 10   l 0.5 nf 4}
    sink   {type nfet w 25   l 2.5 nf 12}
    s1     {type pfet w 10   l 0.5 nf 10}
    ch     {type mim  w 15.6 l 15.6}
    s2     {type nfet w 5    l 0.5 nf 2}
    s2p    {type pfet w 5    l 0.5 nf 2}
    bout   {type nfet w 10   l 0.5 nf 6}
    osink  {type nfet w 25   l 2.5 nf 16}
}
bias {
    ref    {type nfet w 25   l 2.5 nf 2}
    b1     {type nfet w 10   l 0.5 nf 4}
    b1sink {type nfet w 25   l 2.5 nf 4}
    pdn    {type nfet w 25   l 2.5 nf 2}
    pref   {type pfet w 10   l 1   nf 2}
    b2src  {type pfet w 10   l 1   nf 4}
    b2     {type pfet w 10   l 0.5 nf 4}
    swsrc  {type pfet w 10   l 1   nf 4}
    swref  {type nfet w 25   l 2.5 nf 4}
    vx     {type nfet w 15   l 0.5 nf 8}
    osrc   {type pfet w 10   l 1   nf 4}
    oref   {type nfet w 25   l 2.5 nf 4}
    cancel {type mim  w 5.7  l 5.7}
    rtop   {type res  w 0.35 l 40}
    rbot   {type res  w 0.35 l 8}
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
