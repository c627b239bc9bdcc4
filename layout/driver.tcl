# ----------------------------------------------------------------------------
# driver.tcl    Driver unit and common-centroid driver array
# ----------------------------------------------------------------------------

# Device sizes as in xschem/driver_unit.sch and driver.sch: total width
# (um), length (um), fingers
array set size {
    MG1P {40   0.13 8}
    MG1N {16   0.13 4}
    MG2P {170  0.13 34}
    MG2N {60   0.13 12}
    ME1P {40   0.13 8}
    ME1N {16   0.13 4}
    ME2P {150  0.13 30}
    ME2N {120  0.13 24}
    MP1P {30   0.13 6}
    MP1N {12   0.13 3}
    MP2P {120  0.13 24}
    MP2N {48   0.13 10}
    MN1P {30   0.13 6}
    MN1N {12   0.13 3}
    MN2P {120  0.13 24}
    MN2N {48   0.13 10}
    MPP  {200  0.13 40}
    MPN  {200  0.13 40}
    MSA  {300  0.13 60}
    MSB  {300  0.13 60}
    MCS  {1000 1    100}
    MKP0 {8    0.13 2}
    MKP1 {8    0.13 2}
    MKN0 {12   0.13 3}
    MKN1 {12   0.13 3}
    MK   {40   0.13 8}
    MKB  {160  0.13 32}
    MKIP {24   0.13 5}
    MKIN {12   0.13 3}
    MDL  {100  4    22}
    RB   {1    4}
    MRP  {0.67 0.13 1}
    MRA  {1    0.13 1}
    MRB  {1    0.13 1}
    MRC  {3.33 1    1}
    MRF  {200  0.13 40}
    MRS  {0.5  1    1}
    MDC  {100  4    22}
    MDR  {100  4    22}
}
set mcs_rows   2                 ;# current source folded into rows
set mdl_count  4                 ;# MDL devices of the unit's VB filter
set mdc_count  7                 ;# MDC devices of VBN decoupling
set mdr_count  4                 ;# MDR devices of VR decoupling
set out_dir    [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc pitch {l} { return [expr {$l + 0.38}] }

proc diff_width {nf l} { return [expr {$nf * [pitch $l] + 0.3}] }

# Place a MOS with its diffusion's left edge at x and its top at top.
# Returns a dict: left right top bottom gl gr (gate strap ends) cols.
proc mos {name type w l nf x top} {
    set wf [snap [expr {double($w) / $nf}]]
    set dw [diff_width $nf $l]
    set bottom [expr {$top - $wf}]
    if {$type eq "pmos"} {
        box [snap [expr {$x - 0.31}]]um [snap [expr {$bottom - 0.31}]]um \
            [snap [expr {$x - 0.31}]]um [snap [expr {$bottom - 0.31}]]um
    } else {
        box [snap $x]um [snap [expr {$bottom - 0.18}]]um [snap $x]um [snap [expr {$bottom - 0.18}]]um
    }
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf conn_gates 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$x + 0.15 + $k * [pitch $l]}]
    }
    return [dict create left $x right [expr {$x + $dw}] top $top bottom $bottom \
        gl [lindex $cols 0] gr [lindex $cols end] cols $cols]
}

# Columns of one parity (0 even, 1 odd)
proc parity {dev p} {
    set out {}
    set k 0
    foreach c [dict get $dev cols] {
        if {$k % 2 == $p} { lappend out $c }
        incr k
    }
    return $out
}

# M2 strap over one parity of columns, in a band of the diffusion
proc strap {dev p y1 y2} {
    set cols [parity $dev $p]
    rect metal2 [expr {[lindex $cols 0] - 0.13}] $y1 [expr {[lindex $cols end] + 0.13}] $y2
    foreach c $cols {
        rect via1 [expr {$c - 0.1}] [expr {$y1 + 0.05}] [expr {$c + 0.1}] [expr {$y2 - 0.05}]
    }
}

proc upper {dev p} {
    set t [dict get $dev top]
    strap $dev $p [expr {$t - 1.3}] [expr {$t - 0.2}]
}

proc lower {dev p} {
    set b [dict get $dev bottom]
    strap $dev $p [expr {$b + 0.2}] [expr {$b + 1.3}]
}

# Gate strap brought up to an M2 track above the diffusion
proc gate {dev} {
    set t [dict get $dev top]
    set x1 [expr {[dict get $dev gl] - 0.13}]
    set x2 [expr {[dict get $dev gr] + 0.13}]
    rect metal1 $x1 [expr {$t + 0.14}] $x2 [expr {$t + 0.44}]
    rect metal2 $x1 [expr {$t + 0.14}] $x2 [expr {$t + 0.44}]
    rect via1 [expr {$x1 + 0.06}] [expr {$t + 0.19}] [expr {$x2 - 0.06}] [expr {$t + 0.39}]
}

# M2 gate track between two x at a device row's top
proc track {top x1 x2} {
    rect metal2 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.44}]
}

# Supply columns carried down in M1 to the tap strip
proc drop {dev p ybot} {
    foreach c [parity $dev $p] {
        rect metal1 [expr {$c - 0.13}] $ybot [expr {$c + 0.13}] [expr {[dict get $dev bottom] + 0.1}]
    }
}

proc via2 {x1 y1 x2 y2} { rect via2 $x1 $y1 $x2 $y2 }

# Tap strip: substrate (psd) or well (nsd), with M1 over it
proc tap {kind x1 x2 yb} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $yb $x2 [expr {$yb + 0.5}]
    rect metal1 $x1 [expr {$yb + 0.1}] $x2 [expr {$yb + 0.4}]
    rect $c [expr {$x1 + 0.1}] [expr {$yb + 0.17}] [expr {$x2 - 0.1}] [expr {$yb + 0.33}]
}

# Stack of vias from M1 to M5 on a square
proc stack {x y} {
    foreach v {via1 via2 via3 via4} m {metal1 metal2 metal3 metal4} {
        rect $m [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
    rect metal5 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    foreach v {via1 via2 via3 via4} {
        rect $v [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc dim {name} {
    global size
    return $size($name)
}

proc wf {name} {
    lassign [dim $name] w l nf
    return [expr {double($w) / $nf}]
}

proc dwidth {name} {
    lassign [dim $name] w l nf
    return [diff_width $nf $l]
}

proc place {name type x top {label ""}} {
    lassign [dim $name] w l nf
    if {$label eq ""} { set label $name }
    return [mos $label $type $w $l $nf $x $top]
}

# ----------------------------------------------------------------------------
# Driver unit
# ----------------------------------------------------------------------------

# One inverter pair of a signal path. Side 1 runs left to right into the
# stack, side -1 is its mirror on the right. Returns the row's tap ranges.
proc chain {side n1 p1 p2 n2 top x} {
    upvar 1 g g
    if {$side > 0} {
        set d(n2) [place $n2 nmos [expr {$g(xcr) - [dwidth $n2]}] $top]
        set d(p2) [place $p2 pmos [expr {$g(xp2) - [dwidth $p2]}] $top]
        set d(p1) [place $p1 pmos $g(xp1) $top]
        set d(n1) [place $n1 nmos $g(xn1) $top]
    } else {
        set d(n2) [place $n2 nmos $g(xcl) $top]
        set d(p2) [place $p2 pmos $g(xq2) $top]
        set d(p1) [place $p1 pmos $g(xq1) $top]
        set d(n1) [place $n1 nmos $g(xm1) $top]
    }
    foreach k {n1 p1 p2 n2} { gate $d($k) }

    # input track from the lane
    if {$side > 0} {
        track $top [expr {$x - 0.15}] [dict get $d(p1) gr]
    } else {
        track $top [dict get $d(p1) gl] [expr {$x + 0.15}]
    }
    via2 [expr {$x - 0.1}] [expr {$top + 0.19}] [expr {$x + 0.1}] [expr {$top + 0.39}]

    # first stage drains and the second stage gates
    set t1 [expr {$top - 1.3}]
    set t2 [expr {$top - 0.2}]
    foreach k {n1 p1 p2 n2} { upper $d($k) 1 }
    set a [parity $d(n1) 1]
    set b [parity $d(p1) 1]
    set xs [lsort -real [concat $a $b]]
    rect metal2 [expr {[lindex $xs 0] - 0.13}] $t1 [expr {[lindex $xs end] + 0.13}] $t2
    set xs [lsort -real [concat [parity $d(p2) 1] [parity $d(n2) 1]]]
    rect metal2 [expr {[lindex $xs 0] - 0.13}] $t1 [expr {[lindex $xs end] + 0.13}] $t2
    if {$side > 0} {
        track $top [dict get $d(p2) gl] [dict get $d(n2) gr]
        set c [lindex $b end]
        set xg [dict get $d(p2) gl]
        rect metal3 [expr {$c - 0.2}] [expr {$top - 1.05}] [expr {$xg + 0.25}] [expr {$top + 0.44}]
        via2 [expr {$xg - 0.05}] [expr {$top + 0.19}] [expr {$xg + 0.15}] [expr {$top + 0.39}]
    } else {
        track $top [dict get $d(n2) gl] [dict get $d(p2) gr]
        set c [lindex $b 0]
        set xg [dict get $d(p2) gr]
        rect metal3 [expr {$xg - 0.25}] [expr {$top - 1.05}] [expr {$c + 0.2}] [expr {$top + 0.44}]
        via2 [expr {$xg - 0.15}] [expr {$top + 0.19}] [expr {$xg + 0.05}] [expr {$top + 0.39}]
    }
    via2 [expr {$c - 0.1}] [expr {$top - 1.0}] [expr {$c + 0.1}] [expr {$top - 0.5}]

    # second stage drains to the stack gate
    if {$side > 0} {
        set c [lindex [parity $d(n2) 1] end]
        set xo [expr {[dict get $d(n2) right] + 0.6}]
        rect metal3 [expr {$c - 0.2}] [expr {$top - 1.05}] [expr {$xo + 0.2}] [expr {$top + 0.44}]
        track $top [expr {$xo - 0.25}] $g(stackgate)
    } else {
        set c [lindex [parity $d(n2) 1] 0]
        set xo [expr {[dict get $d(n2) left] - 0.6}]
        rect metal3 [expr {$xo - 0.2}] [expr {$top - 1.05}] [expr {$c + 0.2}] [expr {$top + 0.44}]
        track $top $g(stackgate) [expr {$xo + 0.25}]
    }
    via2 [expr {$c - 0.1}] [expr {$top - 1.0}] [expr {$c + 0.1}] [expr {$top - 0.5}]
    via2 [expr {$xo - 0.1}] [expr {$top + 0.19}] [expr {$xo + 0.1}] [expr {$top + 0.39}]

    # sources to the taps
    set tb $g(tb)
    foreach k {n1 p1 p2 n2} { drop $d($k) 0 [expr {$tb + 0.1}] }
    set pl [expr {[dict get $d(n1) left] - 0.2}]
    set pr [expr {[dict get $d(n1) right] + 0.2}]
    set ql [expr {[dict get $d(n2) left] - 0.2}]
    set qr [expr {[dict get $d(n2) right] + 0.2}]
    return [list $pl $pr $ql $qr]
}

# Vertical M3 jumpers between two strap bands over x1..x2
proc jumpers {x1 x2 ya1 ya2 yb1 yb2 {skip {}}} {
    for {set x [expr {$x1 + 0.6}]} {$x <= $x2 - 0.6} {set x [expr {$x + 1.6}]} {
        if {$skip ne "" && abs($x) < $skip} { continue }
        rect metal3 [expr {$x - 0.3}] [expr {$ya1 + 0.05}] [expr {$x + 0.3}] [expr {$yb2 - 0.05}]
        via2 [expr {$x - 0.2}] [expr {$ya1 + 0.15}] [expr {$x + 0.2}] [expr {$ya2 - 0.15}]
        via2 [expr {$x - 0.2}] [expr {$yb1 + 0.15}] [expr {$x + 0.2}] [expr {$yb2 - 0.15}]
    }
}

# one row of an NMOS with its gate on the VB lane and its first diffusion
# dropped to the row's tap
proc vb_row {name label below vb uleft uright} {
    set tb [expr {$below + 0.8}]
    set top [expr {$tb + 0.95 + [wf $name]}]
    lappend ::unit(rows) [list $tb $top]
    set d [place $name nmos [expr {-[dwidth $name] / 2.0}] $top $label]
    gate $d
    drop $d 0 [expr {$tb + 0.1}]
    track $top [expr {$vb - 0.15}] [dict get $d gl]
    via2 [expr {$vb - 0.1}] [expr {$top + 0.19}] [expr {$vb + 0.1}] [expr {$top + 0.39}]
    tap p $uleft $uright $tb
    return [list $d $tb $top]
}

proc unit_cell {} {
    global size mcs_rows mdl_count
    load driver_unit
    cellname writeable driver_unit true

    # stack columns
    lassign $size(MCS) w l nf
    set size(MCS_ROW) [list [expr {double($w) / $mcs_rows}] $l [expr {$nf / $mcs_rows}]]
    set g(xpp) [expr {-0.4 - [dwidth MPP]}]
    set g(xpn) 0.4
    set leftmost  [expr {min($g(xpp), -[dwidth MSA] / 2.0, -[dwidth MSB] / 2.0)}]
    set rightmost [expr {max($g(xpn) + [dwidth MPN], [dwidth MSA] / 2.0, [dwidth MSB] / 2.0)}]

    # left signal paths, right to left from the stack
    foreach role {1N 1P 2P 2N} {
        set most($role) [expr {max([dwidth MG$role], [dwidth ME$role], [dwidth MP$role])}]
    }
    set g(xcr) [expr {$leftmost - 2.0}]
    set g(xp2) [expr {$g(xcr) - $most(2N) - 1.2}]
    set g(xp1) [expr {$g(xp2) - $most(2P) - 1.0 - $most(1P)}]
    set g(xn1) [expr {$g(xp1) - 1.2 - $most(1N)}]
    set lane(P)   [expr {$g(xn1) - 0.8}]
    set lane(G)   [expr {$lane(P) - 0.8}]
    set lane(E)   [expr {$lane(G) - 0.8}]
    set lane(VBN) [expr {$lane(E) - 0.8}]
    set lane(VB)  [expr {$lane(VBN) - 0.8}]
    set uleft [expr {min($lane(VB) - 0.9, -[dwidth MCS_ROW] / 2.0 - 0.6, -[dwidth MDL] / 2.0 - 0.6)}]

    # right signal path, left to right from the stack
    set g(xcl) [expr {$rightmost + 2.0}]
    set g(xq2) [expr {$g(xcl) + [dwidth MN2N] + 1.2}]
    set g(xq1) [expr {$g(xq2) + [dwidth MN2P] + 1.0}]
    set g(xm1) [expr {$g(xq1) + [dwidth MN1P] + 1.2}]
    set lane(N)  [expr {$g(xm1) + [dwidth MN1N] + 0.8}]
    set lane(VR) [expr {$lane(N) + 0.8}]

    # keeper columns right of the switches: NAND and inverter in the STOP
    # row, pass gate in the START row
    set x [expr {[dwidth MSB] / 2.0 + 1.5}]
    foreach name {MKN1 MKP1 MKP0 MKN0 MKIN MKIP} gap {1.2 1.0 1.2 1.2 1.2 0} {
        set kx($name) $x
        set x [expr {$x + [dwidth $name] + $gap}]
    }
    set kx(MK)  [expr {[dwidth MSA] / 2.0 + 1.5}]
    set kx(MKB) [expr {$kx(MK) + [dwidth MK] + 1.5}]
    set kend [expr {max($x, $kx(MKB) + [dwidth MKB]) + 1.2}]
    set uright [expr {max($lane(VR) + 0.9, [dwidth MCS_ROW] / 2.0 + 0.6, [dwidth MDL] / 2.0 + 0.6, $kend)}]

    # VB filter capacitors at the bottom
    set top -0.8
    for {set r 0} {$r < $mdl_count} {incr r} {
        lassign [vb_row MDL MDL$r $top $lane(VB) $uleft $uright] d tb top
        drop $d 1 [expr {$tb + 0.1}]
        if {$r == 0} { set vblow [expr {$top + 0.14}] }
    }

    # rows of current source, gates on VB
    set taps {}
    for {set r 0} {$r < $mcs_rows} {incr r} {
        lassign [vb_row MCS_ROW MCS$r $top $lane(VB) $uleft $uright] d tb top
        upper $d 1
        lappend xbands [list [expr {$top - 1.3}] [expr {$top - 0.2}]]
        set rbrow $tb
    }
    rect metal3 [expr {$lane(VB) - 0.15}] $vblow [expr {$lane(VB) + 0.15}] [expr {$top + 0.44}]

    # VB filter resistor beside the VBN lane, in the upper source row
    lassign $size(RB) w l
    set xr [expr {$lane(VBN) + 0.6}]
    set yr [expr {$rbrow + 1.5}]
    box [snap $xr]um [snap $yr]um [snap $xr]um [snap $yr]um
    magic::gencell sg13g2::rppd RB w $w l $l guard 0 bar 0 doports 0
    set yt [expr {$yr + $l + 0.485}]
    rect metal2 [expr {$lane(VBN) - 0.15}] $yt [expr {$xr + 0.5}] [expr {$yt + 0.37}]
    via2 [expr {$lane(VBN) - 0.1}] [expr {$yt + 0.085}] [expr {$lane(VBN) + 0.1}] [expr {$yt + 0.285}]
    set lane0(VBN) $yt
    rect metal2 [expr {$lane(VB) - 0.15}] [expr {$yr + 0.005}] [expr {$xr + 0.5}] [expr {$yr + 0.375}]
    via2 [expr {$lane(VB) - 0.1}] [expr {$yr + 0.09}] [expr {$lane(VB) + 0.1}] [expr {$yr + 0.29}]

    # START and STOP switches, each with its path
    set rows {{MSB MG1N MG1P MG2P MG2N E} {MSA MG1N MG1P MG2P MG2N G}}
    set bands {}
    foreach row $rows {
        lassign $row dev n1 p1 p2 n2 in
        if {$in eq "E"} { foreach k {n1 p1 p2 n2} { set $k [string map {MG ME} [set $k]] } }
        set g(tb) [expr {$top + 0.8}]
        set wmax [expr {max([wf $dev], [wf $n1], [wf $p1], [wf $p2], [wf $n2], [wf MK], [wf MKB], [wf MKP0], [wf MKN0], [wf MKIP], [wf MKIN])}]
        set top [expr {$g(tb) + 0.95 + $wmax}]
        lappend ::unit(rows) [list $g(tb) $top]
        set d [place $dev nmos [expr {-[dwidth $dev] / 2.0}] $top]
        gate $d
        lower $d 0
        upper $d 1
        set g(stackgate) [dict get $d gl]
        lassign [chain 1 $n1 $p1 $p2 $n2 $top $lane($in)] pl pr ql qr
        set lane0($in) [expr {$top + 0.14}]
        tap p $uleft $pr $g(tb)
        tap n $g(xp1) $g(xp2) $g(tb)
        tap p $ql [expr {[dict get $d right] + 1.0}] $g(tb)
        lappend taps $g(tb)
        lappend bands [list $d $g(tb) $top]
        if {$in eq "E"} { set nwbot [expr {$g(tb) - 0.31}] }
    }
    lassign [lindex $bands 0] msb tbb topb
    lassign [lindex $bands 1] msa tba topa

    # keeper in the STOP row: KG = NAND(GSA, GSB), KA its inverse
    foreach name {MKN1 MKP1 MKP0 MKN0 MKIN MKIP} {
        set type [expr {[string index $name 2] eq "P" || $name eq "MKIP" ? "pmos" : "nmos"}]
        set kp($name) [place $name $type $kx($name) $topb]
        gate $kp($name)
        upper $kp($name) 1
    }
    foreach name {MKN1 MKP1 MKP0 MKIN MKIP} { drop $kp($name) 0 [expr {$tbb + 0.1}] }
    lower $kp(MKN0) 0
    set x0 [expr {[dict get $msb right] + 1.0}]
    tap p $x0 [expr {[dict get $kp(MKN1) right] + 0.2}] $tbb
    tap n [dict get $kp(MKP1) left] [dict get $kp(MKP0) right] $tbb
    tap p [expr {[dict get $kp(MKN0) left] - 0.2}] [expr {[dict get $kp(MKIN) right] + 0.2}] $tbb
    tap n [dict get $kp(MKIP) left] [dict get $kp(MKIP) right] $tbb
    tap p [expr {[dict get $kp(MKIP) right] + 1.0}] $uright $tbb

    # GSB from the STOP switch, GSA down from the START switch
    track $topb [dict get $msb gr] [dict get $kp(MKP1) gr]
    track $topb [dict get $kp(MKP0) gl] [dict get $kp(MKN0) gr]
    set xa [expr {[dict get $msa right] + 0.6}]
    track $topa [dict get $msa gr] [expr {$xa + 0.15}]
    via2 [expr {$xa - 0.1}] [expr {$topa + 0.19}] [expr {$xa + 0.1}] [expr {$topa + 0.39}]
    set xp [expr {[dict get $kp(MKP0) gl] + 0.2}]
    rect metal3 [expr {$xa - 0.15}] [expr {$topb + 0.14}] [expr {$xa + 0.15}] [expr {$topa + 0.44}]
    rect metal3 [expr {$xa - 0.15}] [expr {$topb + 0.14}] [expr {$xp + 0.15}] [expr {$topb + 0.44}]
    via2 [expr {$xp - 0.1}] [expr {$topb + 0.19}] [expr {$xp + 0.1}] [expr {$topb + 0.39}]

    # KS between the series NMOS, on M3 under the gate level
    set c1 [parity $kp(MKN1) 1]
    set xs [expr {([lindex $c1 0] + [lindex $c1 end]) / 2.0}]
    set c0 [parity $kp(MKN0) 0]
    set xn [expr {([lindex $c0 0] + [lindex $c0 end]) / 2.0}]
    set lb [expr {[dict get $kp(MKN0) bottom] + 0.2}]
    via2 [expr {$xs - 0.1}] [expr {$topb - 1.0}] [expr {$xs + 0.1}] [expr {$topb - 0.5}]
    rect metal3 [expr {$xs - 0.2}] [expr {$lb + 0.05}] [expr {$xs + 0.2}] [expr {$topb - 0.45}]
    rect metal3 [expr {$xs - 0.2}] [expr {$lb + 0.05}] [expr {$xn + 0.2}] [expr {$lb + 1.05}]
    via2 [expr {$xn - 0.1}] [expr {$lb + 0.3}] [expr {$xn + 0.1}] [expr {$lb + 0.8}]

    # KG from the NAND drains to the inverter gates, KA between the inverter drains
    set xg [expr {[dict get $kp(MKN0) right] + 0.6}]
    set c [lindex [parity $kp(MKP1) 1] 0]
    rect metal2 [expr {$c - 0.13}] [expr {$topb - 1.3}] [expr {$xg + 0.15}] [expr {$topb - 0.2}]
    rect metal2 [expr {$xg - 0.15}] [expr {$topb - 1.3}] [expr {$xg + 0.15}] [expr {$topb + 0.44}]
    track $topb [expr {$xg - 0.15}] [dict get $kp(MKIP) gr]
    set c [lindex [parity $kp(MKIN) 1] 0]
    set e [lindex [parity $kp(MKIP) 1] end]
    rect metal2 [expr {$c - 0.13}] [expr {$topb - 1.3}] [expr {$e + 0.13}] [expr {$topb - 0.2}]

    # pass gate of T to VR in the START row
    foreach name {MK MKB} type {nmos pmos} {
        set kp($name) [place $name $type $kx($name) $topa]
        gate $kp($name)
        upper $kp($name) 1
        lower $kp($name) 0
    }
    set c [lindex [parity $msa 1] end]
    set e [lindex [parity $kp(MKB) 1] end]
    rect metal2 [expr {$c - 0.13}] [expr {$topa - 1.3}] [expr {$e + 0.13}] [expr {$topa - 0.2}]
    set lb [expr {[dict get $kp(MK) bottom] + 0.2}]
    set c [lindex [parity $kp(MK) 0] 0]
    rect metal2 [expr {$c - 0.13}] $lb [expr {$lane(VR) + 0.15}] [expr {$lb + 1.1}]
    via2 [expr {$lane(VR) - 0.1}] [expr {$lb + 0.3}] [expr {$lane(VR) + 0.1}] [expr {$lb + 0.8}]
    set lane0(VR) [expr {$lb + 0.05}]
    tap p $x0 [expr {[dict get $kp(MKB) left] - 1.0}] $tba
    tap n [dict get $kp(MKB) left] [dict get $kp(MKB) right] $tba
    tap p [expr {[dict get $kp(MKB) right] + 1.0}] $uright $tba

    # The keeper's taps split the switch rows' tap strips. The middle
    # pieces join the pair row's tap on an M1 strap beside MSA, the piece
    # under MKN0 and MKIN bridges on M2 to the edge piece, and the NAND's
    # and inverter's well taps rise on M1 to the pass gate's.
    set xs [expr {[dict get $msa right] + 0.8}]
    rect metal1 [expr {$xs - 0.2}] [expr {$tbb + 0.1}] [expr {$xs + 0.2}] [expr {$topa + 1.2}]
    set x1 [expr {[dict get $kp(MKIN) right] - 0.1}]
    set x2 [expr {[dict get $kp(MKIP) right] + 1.5}]
    rect metal2 [expr {$x1 - 0.15}] [expr {$tbb + 0.1}] [expr {$x2 + 0.15}] [expr {$tbb + 0.4}]
    foreach x [list $x1 $x2] {
        rect via1 [expr {$x - 0.1}] [expr {$tbb + 0.15}] [expr {$x + 0.1}] [expr {$tbb + 0.35}]
    }
    foreach name {MKP0 MKIP} {
        set x1 [dict get $kp($name) right]
        set x2 [expr {$x1 + ($name eq "MKP0" ? 0.6 : 0.4)}]
        rect metal1 [expr {$x1 - 0.1}] [expr {$tbb + 0.1}] [expr {$x2 + 0.2}] [expr {$tbb + 0.4}]
        rect metal1 [expr {$x2 - 0.2}] [expr {$tbb + 0.1}] [expr {$x2 + 0.2}] [expr {$tba + 0.4}]
    }

    # KG and KA up to the pass gate
    via2 [expr {$xg - 0.1}] [expr {$topb + 0.19}] [expr {$xg + 0.1}] [expr {$topb + 0.39}]
    set xm [expr {[dict get $kp(MK) gr] - 0.2}]
    rect metal3 [expr {$xg - 0.15}] [expr {$topb + 0.14}] [expr {$xg + 0.15}] [expr {$topa + 0.44}]
    rect metal3 [expr {$xm - 0.15}] [expr {$topa + 0.14}] [expr {$xg + 0.15}] [expr {$topa + 0.44}]
    via2 [expr {$xm - 0.1}] [expr {$topa + 0.19}] [expr {$xm + 0.1}] [expr {$topa + 0.39}]
    set xk [lindex [parity $kp(MKIN) 0] 1]
    if {$xk < [dict get $kp(MKB) gl] + 0.2 || $xk > [dict get $kp(MKB) gr] - 0.2} {
        error "KA riser misses the MKB gate"
    }
    via2 [expr {$xk - 0.1}] [expr {$topb - 1.0}] [expr {$xk + 0.1}] [expr {$topb - 0.5}]
    rect metal3 [expr {$xk - 0.15}] [expr {$topb - 1.05}] [expr {$xk + 0.15}] [expr {$topa + 0.44}]
    via2 [expr {$xk - 0.1}] [expr {$topa + 0.19}] [expr {$xk + 0.1}] [expr {$topa + 0.39}]

    # steering pair with the P and N paths
    set g(tb) [expr {$top + 0.8}]
    set wmax [expr {max([wf MPP], [wf MPN], [wf MP1N], [wf MP1P], [wf MP2P], [wf MP2N])}]
    set top [expr {$g(tb) + 0.95 + $wmax}]
    lappend ::unit(rows) [list $g(tb) $top]
    set mpp [place MPP nmos $g(xpp) $top]
    set mpn [place MPN nmos $g(xpn) $top]
    foreach d [list $mpp $mpn] { gate $d; lower $d 0; upper $d 1 }
    set g(stackgate) [dict get $mpp gl]
    lassign [chain 1 MP1N MP1P MP2P MP2N $top $lane(P)] pl pr ql qr
    set g(stackgate) [dict get $mpn gr]
    lassign [chain -1 MN1N MN1P MN2P MN2N $top $lane(N)] sl sr rl rr
    set lane0(P) [expr {$top + 0.14}]
    set lane0(N) [expr {$top + 0.14}]
    tap p $uleft $pr $g(tb)
    tap n $g(xp1) $g(xp2) $g(tb)
    tap p $ql $rr $g(tb)
    tap n $g(xq2) [expr {$g(xq1) + [dwidth MN1P]}] $g(tb)
    tap p $sl $uright $g(tb)
    set tb4 $g(tb)

    # wells of the signal paths
    rect nwell [expr {$g(xp1) - 0.41}] [expr {$nwbot - 0.1}] [expr {$g(xp2) + 0.41}] [expr {$top + 0.41}]
    rect nwell [expr {$g(xq2) - 0.41}] [expr {$tb4 - 0.41}] [expr {$g(xq1) + [dwidth MN1P] + 0.41}] [expr {$top + 0.41}]

    # wells of the keeper, the pass gate's meeting the pair row's
    rect nwell [expr {[dict get $kp(MKB) left] - 0.41}] [expr {$tba - 0.41}] [expr {[dict get $kp(MKB) right] + 0.41}] [expr {$tb4 - 0.41}]
    rect nwell [expr {[dict get $kp(MKP1) left] - 0.41}] [expr {$tbb - 0.41}] [expr {[dict get $kp(MKP0) right] + 0.41}] [expr {$tba - 0.41}]
    rect nwell [expr {[dict get $kp(MKIP) left] - 0.41}] [expr {$tbb - 0.41}] [expr {[dict get $kp(MKIP) right] + 0.41}] [expr {$tba - 0.41}]

    # the pair's row tap reaches VSS only through the top tap
    foreach x [list [expr {$g(xcr) + 1.0}] [expr {$g(xcl) - 1.0}]] {
        rect metal1 [expr {$x - 0.2}] [expr {$tb4 + 0.1}] [expr {$x + 0.2}] [expr {$top + 1.2}]
    }

    # top tap and the unit's outline
    set tbt [expr {$top + 0.8}]
    tap p $uleft $uright $tbt
    set utop [expr {$tbt + 0.5}]
    rect metal1 $uleft 0 [expr {$uleft + 0.4}] $utop
    rect metal1 [expr {$uright - 0.4}] 0 $uright $utop

    # tail nodes X, Y and T between the rows
    set sw [expr {min([dwidth MSB], [dwidth MCS_ROW]) / 2.0}]
    set mb [dict get $msb bottom]
    foreach band $xbands {
        lassign $band xa xb
        jumpers -$sw $sw $xa $xb [expr {$mb + 0.2}] [expr {$mb + 1.3}]
    }
    set sw [expr {[dwidth MSB] / 2.0}]
    set mt [dict get $msb top]
    set ab [dict get $msa bottom]
    jumpers -$sw $sw [expr {$mt - 1.3}] [expr {$mt - 0.2}] [expr {$ab + 0.2}] [expr {$ab + 1.3}]
    set at [dict get $msa top]
    set pb [dict get $mpp bottom]
    set sw [expr {min([dwidth MSA] / 2.0, $rightmost)}]
    jumpers -$sw $sw [expr {$at - 1.3}] [expr {$at - 0.2}] [expr {$pb + 0.2}] [expr {$pb + 1.3}] 1.0

    # outputs up to the unit's top edge
    foreach d [list $mpp $mpn] name {OUTP OUTN} {
        set x1 [dict get $d left]
        set x2 [dict get $d right]
        set t [dict get $d top]
        rect metal3 $x1 [expr {$t - 1.25}] $x2 $utop
        for {set x [expr {$x1 + 0.5}]} {$x <= $x2 - 0.5} {set x [expr {$x + 1.0}]} {
            via2 [expr {$x - 0.2}] [expr {$t - 1.15}] [expr {$x + 0.2}] [expr {$t - 0.35}]
        }
        pin $name metal3 $x1 [expr {$utop - 0.4}] $x2 $utop
    }

    # input lanes up to the unit's top edge
    foreach name {VBN E G P N VR} {
        set x $lane($name)
        rect metal3 [expr {$x - 0.15}] $lane0($name) [expr {$x + 0.15}] $utop
        pin $name metal3 [expr {$x - 0.15}] [expr {$utop - 0.4}] [expr {$x + 0.15}] $utop
    }

    # supplies: VDD on M5 over the wells, VSS on the bottom tap
    set vl [expr {($g(xp1) + $g(xp2)) / 2.0}]
    set vr [expr {($g(xq1) + $g(xq2)) / 2.0}]
    foreach tb [concat $taps $tb4] { stack $vl [expr {$tb + 0.25}] }
    stack $vr [expr {$tb4 + 0.25}]
    foreach x [list $vl $vr] {
        rect metal5 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] [expr {$tb4 + 0.4}]
    }
    set xw [expr {([dict get $kp(MKIP) left] + [dict get $kp(MKIP) right]) / 2.0}]
    stack $xw [expr {$tba + 0.25}]
    rect metal5 [expr {$xw - 0.8}] 0 [expr {$xw + 0.8}] [expr {$tba + 0.4}]
    rect metal5 $uleft 0 $uright 0.8
    pin VDD metal5 $uleft 0 [expr {$uleft + 1.0}] 0.8
    pin VSS metal1 [expr {$uleft + 1.2}] 0.1 [expr {$uleft + 2.2}] 0.4

    set ::unit(left)  $uleft
    set ::unit(right) $uright
    set ::unit(top)   $utop
    set ::unit(tbt)   $tbt
    foreach name {VBN E G P N VR} { set ::unit($name) $lane($name) }
    foreach d [list $mpp $mpn] name {OUTP OUTN} { set ::unit($name) [list [dict get $d left] [dict get $d right]] }
    select top cell
    save driver_unit
}

# ----------------------------------------------------------------------------
# Dummy column
# ----------------------------------------------------------------------------

# Shorted devices in every row of the unit, for the array's ends
proc dummy_cell {} {
    global unit
    load driver_dummy
    set width 3.6
    foreach row $unit(rows) {
        lassign $row tb top
        set d [mos DUM[incr n] nmos 18 0.13 4 0.63 $top]
        drop $d 0 [expr {$tb + 0.1}]
        drop $d 1 [expr {$tb + 0.1}]
        rect metal1 [expr {[dict get $d gl] - 0.13}] [expr {$top + 0.14}] \
            [expr {[dict get $d gr] + 0.13}] [expr {$top + 0.95}]
        tap p 0 $width $tb
    }
    tap p 0 $width $unit(tbt)
    rect metal1 0 0 0.4 $unit(top)
    rect metal1 [expr {$width - 0.4}] 0 $width $unit(top)
    rect metal5 0 0 $width 0.8
    save driver_dummy
    return $width
}

# ----------------------------------------------------------------------------
# Driver array
# ----------------------------------------------------------------------------

# Groups of the 2 x 4 array, top row then bottom row: the group of four on
# the corners, the two of group 2 and the single units about the centre.
set plan {{3 0 2 3} {3 2 1 3}}

# Channel tracks from the bottom; each group's four nets, then the outputs
set order {1 2 out 0 3}

proc array_cell {} {
    global unit plan order size mdc_count mdr_count
    set wd [dummy_cell]
    load driver
    set wu [expr {$unit(right) - $unit(left)}]
    set hu $unit(top)

    # channel tracks
    set y [expr {$hu + 0.8}]
    set tracks(ITAIL) $y
    set y [expr {$y + 0.7}]
    set yvr $y
    set y [expr {$y + 0.7}]
    foreach g $order {
        if {$g eq "out"} {
            set yc [expr {$y + 2.75}]
            set y [expr {$y + 6.1}]
            continue
        }
        foreach s {G E P N} {
            set tracks($s$g) $y
            set y [expr {$y + 0.7}]
        }
    }
    # the outputs' centre line sits midway between the rows
    set hc [expr {2.0 * max($yc - $hu, $y + 0.5 - $yc)}]
    set ya [expr {$hu + $hc}]
    set ytop [expr {$ya + $hu}]

    # units, dummies and the units' origins
    set x0 $wd
    set xend [expr {$x0 + 4 * $wu}]
    foreach yrow [list $ya 0] flip {v 0} {
        box 0 [snap $yrow]um 0 [snap $yrow]um
        getcell driver_dummy $flip
        box [snap $xend]um [snap $yrow]um [snap $xend]um [snap $yrow]um
        getcell driver_dummy $flip
    }
    for {set k 0} {$k < 4} {incr k} {
        set xo($k) [expr {$x0 + $k * $wu - $unit(left)}]
        set xl [expr {$x0 + $k * $wu}]
        foreach yrow [list $ya 0] flip {v 0} r {0 1} {
            set g [lindex $plan $r $k]
            box [snap $xl]um [snap $yrow]um [snap $xl]um [snap $yrow]um
            getcell driver_unit $flip
            # stubs from the unit's pins to the group's tracks
            foreach s {G E P N} {
                set x [expr {$xo($k) + $unit($s)}]
                set yt $tracks($s$g)
                if {$r == 0} { set y1 $yt; set y2 $ya } else { set y1 $hu; set y2 [expr {$yt + 0.3}] }
                rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
                rect via3 [expr {$x - 0.1}] [expr {$yt + 0.05}] [expr {$x + 0.1}] [expr {$yt + 0.25}]
                set reach($s$g) [expr {$x + 0.3}]
            }
        }
        set x [expr {$xo($k) + $unit(VBN)}]
        rect metal3 [expr {$x - 0.15}] $hu [expr {$x + 0.15}] $ya
        rect via3 [expr {$x - 0.1}] [expr {$tracks(ITAIL) + 0.05}] [expr {$x + 0.1}] [expr {$tracks(ITAIL) + 0.25}]
        set reach(ITAIL) [expr {$x + 0.3}]
        set x [expr {$xo($k) + $unit(VR)}]
        rect metal3 [expr {$x - 0.15}] $hu [expr {$x + 0.15}] $ya
        rect via3 [expr {$x - 0.1}] [expr {$yvr + 0.05}] [expr {$x + 0.1}] [expr {$yvr + 0.25}]
        if {$k == 0} { set vrleft [expr {$x - 0.3}] }
        foreach s {OUTP OUTN} {
            lassign $unit($s) a b
            rect metal3 [expr {$xo($k) + $a}] $hu [expr {$xo($k) + $b}] $ya
            set xm($s$k) [expr {$xo($k) + ($a + $b) / 2.0}]
        }
    }
    set xall [expr {$xend + $wd}]

    # signal tracks, each labelled at the left end and ending at its last stub
    foreach name [array names tracks] {
        set yt $tracks($name)
        rect metal4 0 $yt $reach($name) [expr {$yt + 0.3}]
        pin $name metal4 0 $yt 0.6 [expr {$yt + 0.3}]
    }

    # output trees: every unit's output meets the channel's centre line,
    # and the pair and the two pairs join at their midpoints
    foreach s {OUTP OUTN} sign {1 -1} {
        set ys [expr {$yc + $sign * 1.75}]
        for {set k 0} {$k < 4} {incr k} {
            set x $xm($s$k)
            rect metal4 [expr {$x - 1.0}] [expr {min($yc - $sign * 0.3, $ys + $sign * 1.0)}] \
                [expr {$x + 1.0}] [expr {max($yc - $sign * 0.3, $ys + $sign * 1.0)}]
            rect via3 [expr {$x - 0.8}] [expr {$yc - 0.2}] [expr {$x + 0.8}] [expr {$yc + 0.2}]
        }
        set mids {}
        foreach {a b} {0 1 2 3} {
            rect metal4 $xm($s$a) [expr {$ys - 1.0}] $xm($s$b) [expr {$ys + 1.0}]
            set mid [expr {($xm($s$a) + $xm($s$b)) / 2.0}]
            rect via4 [expr {$mid - 0.8}] [expr {$ys - 0.8}] [expr {$mid + 0.8}] [expr {$ys + 0.8}]
            lappend mids $mid
        }
        lassign $mids ml mr
        rect metal5 [expr {$ml - 1.0}] [expr {$ys - 1.0}] [expr {$mr + 1.0}] [expr {$ys + 1.0}]
        set xc [expr {($ml + $mr) / 2.0}]
        pin $s metal5 [expr {$xc - 1.0}] [expr {$ys - 1.0}] [expr {$xc + 1.0}] [expr {$ys + 1.0}]
    }

    # decoupling in rows below the array: VR's row first, gates on the
    # right-hand riser, then VBN's rows, gates on ITAIL at the left
    set xit 1.75
    set xvr [expr {$xall - 1.75}]
    set per [expr {int(($xend - $x0) / ([dwidth MDC] + 1.0))}]
    set top -0.8
    foreach name {MDR MDC} count [list $mdr_count $mdc_count] {
        set placed 0
        while {$placed < $count} {
            set tb [expr {$top - 0.95 - [wf $name]}]
            set n [expr {min($per, $count - $placed)}]
            set xs [expr {($xall - $n * ([dwidth $name] + 1.0) + 1.0) / 2.0}]
            for {set i 0} {$i < $n} {incr i} {
                set d [place $name nmos [expr {$xs + $i * ([dwidth $name] + 1.0)}] $top $name$placed]
                gate $d
                drop $d 0 [expr {$tb + 0.1}]
                drop $d 1 [expr {$tb + 0.1}]
                if {$i == 0} { set first $d }
                incr placed
            }
            if {$name eq "MDR"} {
                track $top [dict get $first gl] [expr {$xvr + 0.15}]
                via2 [expr {$xvr - 0.1}] [expr {$top + 0.19}] [expr {$xvr + 0.1}] [expr {$top + 0.39}]
                set yvrgate [expr {$top + 0.14}]
            } else {
                track $top [expr {$xit - 0.15}] [dict get $d gl]
                via2 [expr {$xit - 0.1}] [expr {$top + 0.19}] [expr {$xit + 0.1}] [expr {$top + 0.39}]
                set ygate [expr {$top + 0.14}]
            }
            tap p 0 $xall $tb
            set ylow $tb
            set top [expr {$tb - 0.8}]
        }
    }

    # replica of one unit above the array, at its centre
    set yr [expr {$ytop + 0.6}]
    tap p 0 $xall $yr
    set wmax [expr {max([wf MRP], [wf MRA], [wf MRB], [wf MRC], [wf MRS], [wf MRF])}]
    set rtop [expr {$yr + 1.75 + $wmax}]
    set span [expr {[dwidth MRP] + [dwidth MRA] + [dwidth MRB] + [dwidth MRC] + 3 * 1.2}]
    set x [expr {($xall - $span) / 2.0}]
    foreach name {MRP MRA MRB MRC} {
        set rep($name) [place $name nmos $x $rtop]
        gate $rep($name)
        set x [expr {[dict get $rep($name) right] + 1.2}]
    }
    foreach {a b} {MRP MRA MRA MRB MRB MRC} {
        set c1 [lindex [dict get $rep($a) cols] 1]
        set c0 [lindex [dict get $rep($b) cols] 0]
        rect metal1 [expr {$c1 - 0.13}] [expr {$rtop - 0.37}] [expr {$c0 + 0.13}] [expr {$rtop - 0.07}]
    }
    drop $rep(MRC) 1 [expr {$yr + 0.1}]

    # replica gates on VDD, brought down to the top rail
    set xv [expr {[dict get $rep(MRP) gl] - 1.2}]
    track $rtop [expr {$xv - 0.25}] [expr {[dict get $rep(MRB) gr] + 0.13}]
    foreach v {via2 via3 via4} m {metal3 metal4 metal5} {
        rect $m [expr {$xv - 0.25}] [expr {$rtop + 0.14}] [expr {$xv + 0.25}] [expr {$rtop + 0.44}]
    }
    foreach v {via2 via3 via4} {
        rect $v [expr {$xv - 0.1}] [expr {$rtop + 0.19}] [expr {$xv + 0.1}] [expr {$rtop + 0.39}]
    }
    rect metal5 [expr {$xv - 0.25}] [expr {$ytop - 0.8}] [expr {$xv + 0.25}] [expr {$rtop + 0.44}]

    # ITAIL: replica drain and source gate, decoupling gates, channel track
    set c [lindex [dict get $rep(MRP) cols] 0]
    rect metal1 [expr {$c - 0.13}] [expr {$yr + 0.85}] [expr {$c + 0.13}] [expr {[dict get $rep(MRP) bottom] + 0.1}]
    rect via1 [expr {$c - 0.1}] [expr {$yr + 0.95}] [expr {$c + 0.1}] [expr {$yr + 1.15}]
    set xr [expr {[dict get $rep(MRC) right] + 0.8}]
    rect metal2 [expr {$xit - 0.3}] [expr {$yr + 0.9}] $xr [expr {$yr + 1.2}]
    rect metal2 [expr {$xr - 0.3}] [expr {$yr + 0.9}] $xr [expr {$rtop + 0.44}]
    set rep(MRS) [place MRS nmos [expr {$xr + 0.8}] $rtop]
    gate $rep(MRS)
    track $rtop [dict get $rep(MRC) gr] [dict get $rep(MRS) gr]
    via2 [expr {$xit - 0.1}] [expr {$yr + 0.95}] [expr {$xit + 0.1}] [expr {$yr + 1.15}]
    rect metal3 [expr {$xit - 0.15}] $ygate [expr {$xit + 0.15}] [expr {$yr + 1.2}]
    set yt $tracks(ITAIL)
    rect via3 [expr {$xit - 0.1}] [expr {$yt + 0.05}] [expr {$xit + 0.1}] [expr {$yt + 0.25}]

    # VR generator: MRS sinks its share of ITAIL from the source of MRF
    drop $rep(MRS) 0 [expr {$yr + 0.1}]
    set c [lindex [dict get $rep(MRS) cols] 1]
    rect metal1 [expr {$c - 0.13}] [expr {$yr + 0.85}] [expr {$c + 0.13}] [expr {[dict get $rep(MRS) bottom] + 0.1}]
    rect via1 [expr {$c - 0.1}] [expr {$yr + 0.95}] [expr {$c + 0.1}] [expr {$yr + 1.15}]
    rect metal2 [expr {$c - 0.15}] [expr {$yr + 0.9}] [expr {$xvr + 0.3}] [expr {$yr + 1.2}]
    set rep(MRF) [place MRF nmos [expr {[dict get $rep(MRS) right] + 1.2}] $rtop]
    set d $rep(MRF)
    gate $d
    upper $d 1
    lower $d 0
    set c [lindex [parity $d 0] 0]
    rect metal2 [expr {$c - 0.13}] [expr {$yr + 0.9}] [expr {$c + 0.13}] [expr {[dict get $d bottom] + 1.3}]
    set xl [expr {[dict get $d right] + 0.45}]
    set c [lindex [parity $d 1] end]
    rect metal2 [expr {$c - 0.13}] [expr {$rtop - 1.3}] [expr {$xl + 0.15}] [expr {$rtop - 0.2}]
    rect metal2 [expr {$xl - 0.15}] [expr {$rtop - 1.3}] [expr {$xl + 0.15}] [expr {$rtop + 0.44}]
    track $rtop [dict get $d gr] [expr {$xl + 0.15}]
    set xl [expr {$xl + 0.1}]
    stack $xl [expr {$rtop + 0.29}]
    rect metal5 [expr {$xl - 0.25}] [expr {$ytop - 0.8}] [expr {$xl + 0.25}] [expr {$rtop + 0.44}]

    # VR: riser past the right dummy column to the channel and the decoupling
    rect metal3 [expr {$xvr - 0.15}] $yvrgate [expr {$xvr + 0.15}] [expr {$yr + 1.2}]
    via2 [expr {$xvr - 0.1}] [expr {$yr + 0.95}] [expr {$xvr + 0.1}] [expr {$yr + 1.15}]
    rect metal4 $vrleft $yvr [expr {$xvr + 0.15}] [expr {$yvr + 0.3}]
    rect via3 [expr {$xvr - 0.1}] [expr {$yvr + 0.05}] [expr {$xvr + 0.1}] [expr {$yvr + 0.25}]
    set ytop [expr {$rtop + 0.44}]

    # supplies: VSS on M1 at both ends, VDD on M5 at both ends
    rect metal1 0 $ylow 0.4 [expr {$yr + 0.5}]
    rect metal1 [expr {$xall - 0.4}] $ylow $xall [expr {$yr + 0.5}]
    set yv [expr {$ya + $hu}]
    rect metal5 0 [expr {$yv - 0.8}] $xall $yv
    rect metal5 0 0 $xall 0.8
    rect metal5 [expr {$xall - 0.8}] 0 $xall $yv
    pin VDD metal5 [expr {$xall - 0.8}] [expr {$hu + 1.0}] $xall [expr {$hu + 2.0}]
    pin VSS metal1 0 [expr {$hu + 1.0}] 0.4 [expr {$hu + 2.0}]
    set ::array(width) $xall
    set ::array(height) [expr {$ytop - $ylow}]
    select top cell
    save driver
}
# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

set out_dir [file normalize $out_dir]
file mkdir $out_dir
cd $out_dir
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
unit_cell
load driver_unit
gds write $out_dir/driver_unit.gds
array_cell
load driver
gds write $out_dir/driver.gds
puts "driver [snap $array(width)] x [snap $array(height)] um"
puts "unit [snap [expr {$unit(right) - $unit(left)}]] x [snap $unit(top)] um"
quit -noprompt
