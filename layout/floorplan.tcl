# Floorplan of sha, row by row
#
# Channel P runs from the left edge inwards and channel N is its mirror
# image. In the upper row B_in, the sink switch and S1 lie beside C_H on the
# side of M, and S2 and B_out on the side of N. The shared bias and the
# phase generator sit between the channels. The V_G2 resistor is turned on
# its side, since standing it would set the height of the upper row at 46 um.

namespace eval draw {
    variable floorplan {
        lower {
            channel {XSINK XST XOSINK}
            centre {
                {XBIAS XDCB2} {XBIAS XDCBIAS} {XBIAS XREF} {XBIAS XPDN} {XBIAS XB1SINK} {XBIAS XB1}
                {XBIAS XVX} {XBIAS XSWREF} {XBIAS XOREF} {XBIAS XNC} {XBIAS XDCB2B}
            }
        }
        upper {
            channel {XBIN XSW XS1 XCH XS2 XS2P XBOUT}
            centre {
                {XBIAS XSWSRC} {XBIAS XDCB1} {XBIAS XPREF} {XBIAS XB2SRC} {XBIAS XB2}
                {XPH XABN} {XPH XABP} {XPH XAN} {XPH XAP} {XPH XNBN} {XPH XNBP}
                {XPH XB3N} {XPH XB3P} {XPH XB2N} {XPH XB2P}
                {XBIAS XRTOP} {XBIAS XRBOT} {XBIAS XOSRC}
            }
        }
        turned {{XBIAS XRTOP}}
    }
}
