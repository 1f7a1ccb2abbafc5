# Hand prediction of the held differential gain of sha at tt

namespace eval lamhold::gain {
    # sky130_fd_pr__nfet_g5v0d10v5 in libs.tech/combined/continuous/models_fet.spice
    # (nhv_model.8 to nhv_model.21), with sw_polycd, sw_activecd,
    # sw_func_tox_hv_ratio and sw_func_nsd_pw_cj at their tt values
    variable nfet {
        k1     0.88325
        lpeb   -2.182e-7
        ndep   1.7e17
        tnom   30
        lint   7.6507e-8
        wint   2.1346e-8
        dlc    6.5995e-8
        epsrox 3.9
        cjswgs 5.47776e-11
        mjswgs 0.78692
        pbswgs 0.54958
    }

    # k2, lk2, wk2 and pk2 of the same models, by lmin lmax wmin wmax
    # in um, the width being that of one finger
    variable k2bins {
        {8   20.2 15 20 -0.039667    0            0             0}
        {4   8    15 20 -4.10016e-2  1.047271e-8  0             0}
        {2   4    15 20 -4.25688e-2  1.650177e-8  0             0}
        {1   2    15 20 -4.00796e-2  1.190425e-8  -1.246461e-8 2.302195e-14}
        {0.8 1    15 20 -3.92514e-2  1.120278e-8  6.232303e-8  -4.032213e-14}
        {0.6 0.8  15 20 -2.19361e-2  0            0             0}
        {0.5 0.6  15 20 2.50801e-2   -2.10156e-8  -8.750266e-8 3.911246e-14}
        {8   20.2 7  15 -0.039667    0            0             0}
        {4   8    7  15 -4.10016e-2  1.047271e-8  0             0}
        {2   4    7  15 -4.25688e-2  1.650177e-8  0             0}
        {1   2    7  15 -4.01544e-2  1.204241e-8  -1.134577e-8 2.095547e-14}
        {0.8 1    7  15 -3.88774e-2  1.09608e-8   5.672883e-8  -3.670276e-14}
        {0.6 0.8  7  15 -2.19361e-2  0            0             0}
        {0.5 0.6  7  15 2.13933e-2   -1.936763e-8 -3.235752e-8 1.446336e-14}
    }

    # dlc of phv_model, the same in every bin of sky130_fd_pr__pfet_g5v0d10v5
    variable pfet {dlc 4.4983e-8}

    # device types of B_in, B_out and S2 by the polarity of the channel
    variable followers {nfet {bin nfet bout nfet s2 nfet} pfet {bin pfet bout pfet s2 nfet}}

    # sky130_fd_pr__cap_mim_m3_1 in continuous/models_capacitors.spice, with
    # sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in um from parameters_cap_nom.spice
    variable mim {ca 2e-15 dw 0.15}

    # the same at the kit's high and low capacitor corners, from
    # parameters_cap_high.spice and parameters_cap_low.spice
    variable mim_passives {high {ca 2.23e-15 dw 0.245} low {ca 1.78e-15 dw 0.055}}

    # relative band of the measured gain about the prediction
    variable band 0.10

    # operating-point figures of the hold bench that the prediction reads
    variable inputs {vm_acq vout_hold vn_hold load_in load_out}
}

proc lamhold::gain::fail {source key message} {
    return -code error -errorcode {LAMHOLD GAIN} "$source: $key: $message"
}

proc lamhold::gain::number {source key value} {
    if {![string is double -strict $value]} {
        fail $source $key "expected a number, got '$value'"
    }
    return $value
}

# Surface potential 2*phiF of the nfet as BSIM4.5 takes it, at the model's TNOM, in V.
proc lamhold::gain::surface {} {
    variable nfet
    set kelvin [expr {[dict get $nfet tnom] + 273.15}]
    set thermal [expr {8.617087e-5 * $kelvin}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin * $kelvin / ($kelvin + 1108.0)}]
    set intrinsic [expr {1.45e10 * pow($kelvin / 300.15, 1.5)
        * exp(21.5565981 - $gap / (2.0 * $thermal))}]
    return [expr {0.4 + $thermal * log([dict get $nfet ndep] / $intrinsic)}]
}

# Body-effect factor eta = dVth/dVsb of one nfet, dimensionless, for the
# finger width w and length l in um and the source-to-bulk voltage vsb in V.
proc lamhold::gain::body_factor {w l vsb} {
    variable nfet
    variable k2bins
    number body_factor w $w
    number body_factor l $l
    number body_factor vsb $vsb
    if {$vsb < 0} {
        fail body_factor vsb "expected a reverse bias of 0 V or more, got $vsb"
    }
    set bin {}
    foreach entry $k2bins {
        lassign $entry lmin lmax wmin wmax
        if {$l >= $lmin && $l < $lmax && $w >= $wmin && $w < $wmax} {
            set bin $entry
            break
        }
    }
    if {$bin eq {}} {
        fail body_factor w "no nfet_g5v0d10v5 bin of the table holds w = $w um at l = $l um"
    }
    lassign $bin - - - - k2 lk2 wk2 pk2
    set leff [expr {$l * 1e-6 - 2 * [dict get $nfet lint]}]
    set weff [expr {$w * 1e-6 - 2 * [dict get $nfet wint]}]
    set k2 [expr {$k2 + $lk2 / $leff + $wk2 / $weff + $pk2 / ($leff * $weff)}]

    # The kit's LPEB scales K1 by sqrt(1 + LPEB/Leff), about 0.61 at
    # L = 0.5 um, so K1 alone would nearly double eta.
    set gamma [expr {[dict get $nfet k1] * sqrt(1 + [dict get $nfet lpeb] / $leff)}]
    return [expr {$gamma / (2 * sqrt([surface] + $vsb)) + $k2}]
}

# Small-signal gain of a source follower, V/V, from its body-effect factor
# and its load, (gds + g_sink)/gm, both dimensionless.
proc lamhold::gain::follower {eta load} {
    foreach name {eta load} {
        number follower $name [set $name]
        if {[set $name] < 0} {
            fail follower $name "expected 0 or more, got [set $name]"
        }
    }
    return [expr {1.0 / (1 + $eta + $load)}]
}

# Capacitance of a MIM capacitor of w by l um, in fF, at the nominal
# capacitor corner or at the high or low one.
proc lamhold::gain::mim_capacitance {w l {passives {}}} {
    variable mim
    variable mim_passives
    number mim_capacitance w $w
    number mim_capacitance l $l
    set cards $mim
    if {$passives ne ""} {
        if {![dict exists $mim_passives $passives]} {
            error "mim_capacitance: passives: expected high or low, got '$passives'"
        }
        set cards [dict get $mim_passives $passives]
    }
    set dw [dict get $cards dw]
    return [expr {[dict get $cards ca] * ($w + $dw) * ($l + $dw) * 1e15}]
}

# Capacitance from N to fixed nodes in hold, in fF, for the size dicts of
# both halves of S2 and of B_out, B_out's gain a_out and body factor
# eta_out, and N at vn volts. B_out is an nfet unless its type says pfet.
proc lamhold::gain::node_capacitance {s2 s2p bout a_out eta_out vn} {
    variable nfet
    variable pfet
    foreach {key value} $nfet {
        set $key $value
    }
    set type [expr {[dict exists $bout type] ? [dict get $bout type] : "nfet"}]
    if {$type eq "pfet"} {
        set dlc [dict get $pfet dlc]
    }

    # oxide and overlap as the supply hand sum takes them; the kit's
    # cgso equals its cgdo
    set toxe [dict get $lamhold::supply::models $type toxe]
    set cgdo [dict get $lamhold::supply::models $type cgdo]
    set cgso $cgdo
    set cox [expr {$epsrox * 8.8541878e-12 / $toxe}]

    # S2 nfet drain, overlap and gate-edge junction
    set overlap [dict get $lamhold::supply::models nfet cgdo]
    set width [expr {[dict get $s2 w] * [dict get $s2 nf] * 1e-6}]
    set switch [expr {$overlap * $width
        + $cjswgs * $width * pow(1 + $vn / $pbswgs, -$mjswgs)}]

    # drain areas of both halves at zero bias, which overstates them a little
    foreach half [list $s2 $s2p] type {nfet pfet} {
        lassign [lamhold::netlist::junctions [dict get $half w] [dict get $half nf]] area
        set switch [expr {$switch + [dict get $lamhold::supply::models $type cjs] * $area * 1e-12}]
    }
    set width [expr {[dict get $s2p w] * [dict get $s2p nf] * 1e-6}]
    set switch [expr {$switch + [dict get $lamhold::supply::models pfet cgdo] * $width}]

    # B_out gate in saturation, the source side bootstrapped by the follower
    set width [expr {[dict get $bout w] * [dict get $bout nf] * 1e-6}]
    set channel [expr {$cox * $width * ([dict get $bout l] * 1e-6 - 2 * $dlc)}]
    set gate [expr {$cgdo * $width
        + $eta_out / (3 * (1 + $eta_out)) * $channel
        + (1 - $a_out) * (2.0 / 3 * $channel + $cgso * $width)}]

    return [expr {($switch + $gate) * 1e15}]
}

# Held differential gain, V/V and inverted, from the two follower gains
# and C_H and C_N in the same unit.
proc lamhold::gain::held {a_in a_out c_h c_n} {
    foreach name {a_in a_out} {
        number held $name [set $name]
    }
    return [expr {-$a_in * $a_out * (1 - [lamhold::equations::gain_error $c_h $c_n])}]
}

# The prediction at tt from a sizes file and the operating-point figures of
# the hold bench, whose source names the run. Gains in V/V, capacitances in fF.
proc lamhold::gain::predict {sizesfile figures source} {
    variable inputs
    variable followers
    set sizes [lamhold::sizes::read $sizesfile]
    set polarity [lamhold::sizes::polarity $sizes]
    set channel [dict get $sizes channel]
    dict for {device expected} [dict get $followers $polarity] {
        set type [dict get $channel $device type]
        if {$type ne $expected} {
            fail $sizesfile channel.$device.type "the hand gain of the $polarity channel needs a $expected, got $type"
        }
    }

    # levels and loads of the run
    if {[catch {dict size $figures}] || [llength $figures] % 2} {
        fail $source figures "expected a dict of name and value"
    }
    foreach name $inputs {
        if {![dict exists $figures $name]} {
            fail $source $name missing
        }
        set $name [number $source $name [dict get $figures $name]]
    }
    foreach name $inputs {
        if {[set $name] < 0} {
            fail $source $name "expected 0 or more, got [set $name]"
        }
    }

    # the nfet followers have their bodies on VSS, the pfet followers on
    # their own sources, which leaves them no body effect
    foreach {device vsb name} [list bin $vm_acq eta_in bout $vout_hold eta_out] {
        set size [dict get $channel $device]
        if {$polarity eq "pfet"} {
            set $name 0.0
        } elseif {[catch {body_factor [dict get $size w] [dict get $size l] $vsb} $name]} {
            fail $sizesfile channel.$device [set $name]
        }
    }
    set a_in [follower $eta_in $load_in]
    set a_out [follower $eta_out $load_out]

    # the capacitive divider at N
    set ch [dict get $channel ch]
    set c_h [mim_capacitance [dict get $ch w] [dict get $ch l]]
    set c_n [node_capacitance [dict get $channel s2] [dict get $channel s2p] [dict get $channel bout] \
        $a_out $eta_out $vn_hold]

    return [dict create eta_in $eta_in eta_out $eta_out a_in $a_in a_out $a_out \
        c_h $c_h c_n $c_n divider [expr {1 - [lamhold::equations::gain_error $c_h $c_n]}] \
        gain [held $a_in $a_out $c_h $c_n]]
}

# Measured over predicted gain, less one.
proc lamhold::gain::deviation {measured predicted} {
    number deviation measured $measured
    number deviation predicted $predicted
    if {$predicted == 0} {
        fail deviation predicted "a zero prediction has no relative band"
    }
    return [expr {double($measured) / $predicted - 1}]
}

# 1 when the measured gain has the predicted sign and lies within the band.
proc lamhold::gain::agrees {measured predicted} {
    variable band
    set deviation [deviation $measured $predicted]
    return [expr {$measured * $predicted > 0 && abs($deviation) <= $band}]
}
