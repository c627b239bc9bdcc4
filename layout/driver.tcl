# ----------------------------------------------------------------------------
# driver.tcl    Driver unit and common-centroid driver array
# ----------------------------------------------------------------------------

# Coordinates are in um. A device is placed by the left edge x of its
# diffusion and its top; its fingers' columns sit at x + 0.15 + k * (l + 0.38)
# and its gate strap runs on Metal1 and Metal2 from top + 0.14 to top + 0.44.

# ----------------------------------------------------------------------------
# Sizes: total width (um), length (um), fingers
# ----------------------------------------------------------------------------

array set size {
    MG1P {40   0.13 8}
    MG1N {16   0.13 4}
    ME1P {40   0.13 8}
    ME1N {16   0.13 4}
    MWP1 {340  0.13 34}
    MWP2 {340  0.13 34}
    MWN1 {60   0.13 12}
    MWN2 {60   0.13 12}
    MS   {450  0.13 90}
    X1P  {30   0.13 6}
    X1N  {12   0.13 3}
    X2P  {120  0.13 24}
    X2N  {48   0.13 10}
    MPP  {200  0.13 40}
    MPN  {200  0.13 40}
    MCS0 {500  0.5  50}
    MCS1 {500  0.5  50}
    MDL  {100  4    10}
    MK   {40   0.13 8}
    MKB  {160  0.13 32}
    MKP0 {8    0.13 2}
    MKN0 {12   0.13 3}
    MKIP {24   0.13 5}
    MKIN {12   0.13 3}
    MDD  {500  2    50}
    RB   {1    4}
    MRP  {0.67 0.13 1}
    MRA  {1    0.13 1}
    MRB  {1    0.13 1}
    MRC  {3.33 1    1}
    MRF  {200  0.13 40}
    MRS  {0.5  1    1}
    MDC  {100  4    10}
    MDR  {100  4    10}
    DUM  {10   0.13 2}
}
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set s {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend s [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
    box {*}$s
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# MOS of the size table under a name, with its gate strap
proc mos {name kind type x top} {
    global size dev
    lassign $size($kind) w l nf
    set wf [expr {double($w) / $nf}]
    set bottom [expr {$top - $wf}]
    if {$type eq "pmos"} {
        set ox [expr {$x - 0.31}]; set oy [expr {$bottom - 0.31}]
    } else {
        set ox $x; set oy [expr {$bottom - 0.18}]
    }
    box [format %.3fum $ox] [format %.3fum $oy] [format %.3fum $ox] [format %.3fum $oy]
    magic::gencell sg13g2::sg13_lv_$type $name w [format %.3f $wf] l $l nf $nf conn_gates 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set p [expr {$l + 0.38}]
    set dev($name) [list $x $bottom $top $p $nf]
    set x1 [expr {$x + 0.02}]
    set x2 [expr {$x + 0.28 + $nf * $p}]
    rect metal1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.44}]
    rect metal2 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.44}]
    rect via1 [expr {$x1 + 0.06}] [expr {$top + 0.19}] [expr {$x2 - 0.06}] [expr {$top + 0.39}]
}

# Columns of one parity: strapped on Metal2 in the upper (u) or lower (l)
# band or between two written y, or dropped (d) on Metal1 to the strip at a
proc wire {name parity how {a ""} {b ""}} {
    lassign $::dev($name) x bottom top p nf
    if {$how eq "u"} { set y1 [expr {$top - 1.3}]; set y2 [expr {$top - 0.2}] }
    if {$how eq "l"} { set y1 [expr {$bottom + 0.2}]; set y2 [expr {$bottom + 1.3}] }
    if {[llength $how] == 2} { lassign $how y1 y2 }
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set c [expr {$x + 0.15 + $k * $p}]
        if {$how eq "d"} {
            rect metal1 [expr {$c - 0.13}] [expr {$a + 0.1}] [expr {$c + 0.13}] [expr {$bottom + 0.1}]
        } else {
            rect via1 [expr {$c - 0.1}] [expr {$y1 + 0.05}] [expr {$c + 0.1}] [expr {$y2 - 0.05}]
        }
    }
    if {$how ne "d"} {
        set c0 [expr {$x + 0.15 + $parity * $p - 0.13}]
        set c1 [expr {$x + 0.15 + ($nf - ($nf - $parity) % 2) * $p + 0.13}]
        if {$a ne ""} { set c0 [expr {min($c0, $a)}] }
        if {$b ne ""} { set c1 [expr {max($c1, $b)}] }
        rect metal2 $c0 $y1 $c1 $y2
    }
}

# Substrate (p) or well (n) tap strip with Metal1 over it
proc tap {kind x1 x2 yb} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $yb $x2 [expr {$yb + 0.5}]
    rect metal1 $x1 [expr {$yb + 0.1}] $x2 [expr {$yb + 0.4}]
    rect $c [expr {$x1 + 0.1}] [expr {$yb + 0.17}] [expr {$x2 - 0.1}] [expr {$yb + 0.33}]
}

# Metals a to b over one rectangle, joined by via arrays
proc stack {a b x1 y1 x2 y2} {
    for {set m $a} {$m <= $b} {incr m} {
        set e [expr {$m == 6 ? 0.35 : 0}]
        rect metal$m [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    for {set m $a} {$m < $b} {incr m} {
        set i [expr {$m == 6 ? 0.6 : ($m == 5 ? 0 : 0.05)}]
        rect via$m [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    }
}

# ----------------------------------------------------------------------------
# Pre-driver: two inverters from a steering input to a pair gate
# ----------------------------------------------------------------------------

# Drawn for the P side, its output at the right edge (x = 0), and placed
# mirrored for the N side. Tap strip at y = 0, row top at 5.95.
proc predriver {} {
    load driver_predriver
    cellname writeable driver_predriver true
    set top 5.95

    # name  size  type  x
    foreach {name kind type x} {
        X1N  X1N  nmos  -28.03
        X1P  X1P  pmos  -25.00
        X2P  X2P  pmos  -20.64
        X2N  X2N  nmos  -6.90
    } { mos $name $kind $type $x $top }

    # sources to the taps, drains on the upper band
    foreach name {X1N X1P X2P X2N} { wire $name 0 d 0 }
    wire X1N 1 u "" -24.3
    wire X1P 1 u "" -21.9
    wire X2P 1 u "" -6.3
    wire X2N 1 u "" -0.7
    tap p -28.23 -26.00 0
    tap n -25.00 -8.10 0
    tap p -7.10 -1.30 0
    rect nwell -25.41 -0.41 -7.69 6.36

    # input on the first gates, a Metal3 landing for the lane
    rect metal2 -26.30 6.09 -24.90 6.39
    rect via2 -27.20 6.14 -27.00 6.34
    rect metal3 -27.25 6.09 -26.95 6.39

    # first drains to the second gates
    rect metal2 -8.20 6.09 -6.80 6.39
    rect metal3 -22.55 4.70 -20.15 6.39
    rect via2 -22.45 4.75 -22.15 5.65
    rect via2 -20.50 6.14 -20.30 6.34

    # second drains out to the pair gate at the edge
    rect metal3 -1.10 4.70 -0.70 6.39
    rect via2 -1.00 4.75 -0.80 5.65
    rect via2 -1.00 6.14 -0.80 6.34
    rect metal2 -1.20 6.09 0.35 6.39
    save driver_predriver
}

# ----------------------------------------------------------------------------
# Driver unit
# ----------------------------------------------------------------------------

# Rows from the bottom: tap strip y, row top
#   A  0.00  10.95   VB filter, NOR pull-up, source
#   B 11.75  22.70   VB filter, NOR pull-up, source
#   C 23.50  29.45   input inverters, NOR pull-down, switch, keeper
#   D 30.25  36.20   pre-drivers and the pair
#   E 37.00  47.95   supply decoupling
#   F 48.75  59.70   supply decoupling
#   G 60.50  71.45   supply decoupling
# The top tap strip is at 72.25 and the unit ends at 72.75.
proc unit {} {
    load driver_unit
    cellname writeable driver_unit true

    # name  size  type  x  top
    foreach {name kind type x top} {
        MDL2 MDL  nmos -86.85 10.95
        MWP1 MWP1 pmos -41.29 10.95
        MCS0 MCS0 nmos -22.15 10.95
        MDL0 MDL  nmos  23.65 10.95
        MDL3 MDL  nmos -86.85 22.70
        MWP2 MWP2 pmos -41.29 22.70
        MCS1 MCS1 nmos -22.15 22.70
        MDL1 MDL  nmos  23.65 22.70
        MG1N MG1N nmos -56.68 29.45
        MG1P MG1P pmos -53.14 29.45
        ME1P ME1P pmos -47.76 29.45
        ME1N ME1N nmos -42.18 29.45
        MWN1 MWN1 nmos -38.64 29.45
        MWN2 MWN2 nmos -31.02 29.45
        MS   MS   nmos -23.10 29.45
        MKN0 MKN0 nmos  24.60 29.45
        MKP0 MKP0 pmos  27.63 29.45
        MKIP MKIP pmos  29.95 29.45
        MKIN MKIN nmos  34.00 29.45
        MK   MK   nmos  37.03 29.45
        MKB  MKB  pmos  42.61 29.45
        MPP  MPP  nmos -21.10 36.20
        MPN  MPN  nmos   0.40 36.20
        MDD0 MDD  nmos -59.65 47.95
        MDD1 MDD  nmos -59.65 59.70
        MDD2 MDD  nmos -59.65 71.45
    } { mos $name $kind $type $x $top }
    getcell driver_predriver child 0 0 parent -21.1um 30.25um
    getcell driver_predriver h child 0 0 parent 21.1um 30.25um

    # VB filter resistor between the VBN and VB lanes
    box -75.000um 38.500um -75.000um 38.500um
    magic::gencell sg13g2::rppd RB w 1 l 4 guard 0 bar 0 doports 0

    # taps: kind  x1  x2  strip
    foreach {kind x1 x2 y} {
        p -88.50 -42.55  0.00    n -41.29 -23.65  0.00    p -22.35  68.50  0.00
        p -88.50 -42.55 11.75    n -41.29 -23.65 11.75    p -22.35  68.50 11.75
        p -88.50 -54.14 23.50    n -53.14 -43.38 23.50    p -42.38  26.63 23.50
        n  27.63  32.80 23.50    p  33.80  41.61 23.50    n  42.61  59.23 23.50
        p  60.20  68.50 23.50
        p -88.50 -49.13 30.25    p -21.90  21.90 30.25    p  49.13  68.50 30.25
        p -88.50  68.50 37.00    p -88.50  68.50 48.75    p -88.50  68.50 60.50
        p -88.50  68.50 72.25
    } { tap $kind $x1 $x2 $y }
    foreach {x1 y1 x2 y2} {
        -41.70 -0.41 -23.24 23.11
        -53.55 23.09 -42.97 29.86
         27.22 23.09  33.21 29.86
         42.20 23.09  59.64 29.86
    } { rect nwell $x1 $y1 $x2 $y2 }
    rect metal1 -88.50 0 -88.10 72.75
    rect metal1 -22.60 30.35 -21.80 30.65
    rect metal1  21.80 30.35  22.60 30.65
    rect metal1  68.10 0  68.50 72.75

    # drains and sources: device  parity  band (u, l) or drop (d) to strip
    foreach {name parity how y} {
        MDL2 0 d 0      MDL2 1 d 0      MDL0 0 d 0      MDL0 1 d 0
        MDL3 0 d 11.75  MDL3 1 d 11.75  MDL1 0 d 11.75  MDL1 1 d 11.75
        MWP1 0 d 0      MWP1 0 {1.15 5.95} ""  MWP1 1 u ""     MWP2 0 l ""
        MCS0 0 d 0      MCS0 0 {1.15 5.95} ""    MCS0 1 u ""
        MCS1 0 d 11.75  MCS1 0 {12.90 17.70} "" MCS1 1 u ""
        MG1N 0 d 23.50  MG1P 0 d 23.50  ME1P 0 d 23.50  ME1N 0 d 23.50
        MWN1 0 d 23.50  MWN2 0 d 23.50  MKN0 0 d 23.50  MKP0 0 d 23.50
        MKIP 0 d 23.50  MKIN 0 d 23.50
        MS   0 l ""     MS   1 u ""     MK   0 l ""     MKB  0 l ""
        MPP  0 l ""     MPP  1 {33.90 36.00} ""
        MPN  0 l ""     MPN  1 {33.90 36.00} ""
        MDD0 0 d 37.00  MDD0 1 d 37.00  MDD0 0 l ""     MDD0 1 u ""
        MDD1 0 d 48.75  MDD1 1 d 48.75  MDD1 0 l ""     MDD1 1 u ""
        MDD2 0 d 60.50  MDD2 1 d 60.50  MDD2 0 l ""     MDD2 1 u ""
    } { wire $name $parity $how $y }
    # bands joined past their device: device  parity  band  from  to
    foreach {name parity how a b} {
        MWP2 1 u "" -23.70
        MG1N 1 u "" -52.40    MG1P 1 u "" -48.65
        ME1P 1 u "" -41.40    ME1N 1 u "" -39.95
        MWN1 1 u "" -30.30    MWN2 1 u "" -23.70
        MKN0 1 u "" 29.65     MKP0 1 u ""  ""
        MKIP 1 u "" 35.90     MKIN 1 u ""  ""
        MK   1 u "" 43.30     MKB  1 u "" 66.20
        MPP  0 l "" 0.50
    } { wire $name $parity $how $a $b }

    # gate straps joined at the gate level: x1  x2  y (row top + 0.14)
    foreach {x1 x2 y} {
         22.00  23.80 11.09    22.00  23.80 22.84
        -54.50 -53.00 29.59   -43.50 -42.00 29.59
        -24.20 -23.00 29.59    23.00  28.93 29.59
         29.25  30.00 29.59    32.70  34.10 29.59
         35.70  37.10 29.59    41.75  42.70 29.59
        -39.45 -38.50 29.59
    } { rect metal2 $x1 $y $x2 [expr {$y + 0.3}] }

    # risers on Metal3: net  x1  y1  x2  y2, with via2 landings
    foreach {x1 y1 x2 y2} {
        -76.55 11.09 -76.25 38.88
        -75.75 42.98 -75.45 72.75
        -55.65 29.59 -55.35 72.75
        -40.80 29.59 -40.50 72.75
         65.85 28.15  66.15 72.75
        -39.40 11.09 -39.00 29.89
        -25.40 22.84 -25.00 29.89
        -24.15 21.45 -23.75 29.89
         22.75 11.09  23.05 23.14
         29.30 28.15  29.60 29.89
         41.80 28.20  42.20 29.89
         35.40 28.20  42.20 29.10
        -49.15 26.65 -48.75 29.20
        -46.20 25.65 -45.80 29.20
         21.40 26.65  21.80 29.20
         38.80 24.65  39.20 27.05
         49.80 24.65  50.20 27.05
        -48.25 36.09 -47.95 72.75
         47.95 36.09  48.25 72.75
    } { rect metal3 $x1 $y1 $x2 $y2 }
    foreach {x y} {
        -76.40 11.24  -76.40 22.99  -55.50 29.74  -40.65 29.74  66.00 28.70
        -39.20 11.24  -39.20 29.74  -25.20 22.99  -25.20 29.74
        -23.95 21.95  -23.95 28.70  -23.95 29.74  22.90 11.24  22.90 22.99
         29.45 28.70   29.45 29.74   42.00 29.74  35.60 28.70
        -48.95 28.70  -46.00 28.70   21.60 28.70  39.00 25.20  50.00 25.20
    } { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

    # VB filter resistor heads to the lanes
    rect metal2 -76.55 38.505 -74.50 38.875
    rect via2   -76.50 38.59  -76.30 38.79
    rect metal2 -75.75 42.985 -74.50 43.355
    rect via2   -75.70 43.07  -75.50 43.27

    # tracks on Metal4: x1  y1  x2  y2, with via3 at the ends
    foreach {x1 y1 x2 y2} {
        -76.55 11.09  23.05 11.39
        -49.15 26.65 -39.00 27.05
        -46.20 25.65 -25.00 26.05
         21.40 26.65  50.20 27.05
    } { rect metal4 $x1 $y1 $x2 $y2 }
    foreach {x y} {
        -76.40 11.24  22.90 11.24  -48.95 26.85  -39.20 26.85
        -46.00 25.85  -25.20 25.85  21.60 26.85  39.00 26.85  50.00 26.85
    } { rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

    # X between the source rows and the switch, WM between the pull-ups,
    # T between the switch and the pair, on Metal3 jumpers
    for {set x -21.2} {$x < 21} {set x [expr {$x + 1.6}]} {
        rect metal3 [expr {$x - 0.25}] 9.70 [expr {$x + 0.25}] 25.70
        foreach y {9.75 21.50 24.70} {
            rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.95}]
        }
    }
    foreach x {-37.8 -36.2 -34.6 -29.4 -27.8 -26.2 -24.6} {
        rect metal3 [expr {$x - 0.25}] 9.70 [expr {$x + 0.25}] 13.95
        foreach y {9.75 12.95} {
            rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.95}]
        }
    }
    foreach x {-20.6 -19.0 -17.4 -15.8 -14.2 -12.6 -11.0 -9.4 -7.8 -6.2 -4.6 -3.0 -1.4
               1.4 3.0 4.6 6.2 7.8 9.4 11.0 12.6 14.2 15.8 17.4 19.0 20.6} {
        rect metal3 [expr {$x - 0.25}] 28.20 [expr {$x + 0.25}] 32.45
        foreach y {28.25 31.45} {
            rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.95}]
        }
    }

    # VSS of the source: the lower bands up to TopMetal2
    stack 2 7 -22.00 1.15 22.00 5.95
    for {set x -20.65} {$x < 21} {set x [expr {$x + 1.6}]} {
        stack 2 4 $x 12.90 [expr {$x + 0.5}] 17.70
    }
    stack 4 6 -22.00 12.90 22.00 17.70

    # supply rails on Metal5, stacked down at the strips and gate straps
    foreach {x1 x2} {-61.00 -57.60  -47.50 -42.50  -33.70 -30.30  42.50 47.50  61.20 64.60} {
        rect metal5 $x1 0 $x2 72.75
    }
    foreach {x1 y x2} {
        -60.80  0.10 -57.80   -60.80 11.85 -57.80   -60.80 23.60 -57.80
        -60.80 30.35 -57.80   -60.80 37.10 -57.80   -60.80 48.85 -57.80
        -60.80 60.60 -57.80   -60.80 72.35 -57.80
         61.40  0.10  64.40    61.40 11.85  64.40    61.40 23.60  64.40
         61.40 30.35  64.40    61.40 37.10  64.40    61.40 48.85  64.40
         61.40 60.60  64.40    61.40 72.35  64.40
        -33.30  0.10 -30.70   -33.30 11.85 -30.70   -33.30 30.35 -30.70
        -47.30 23.60 -44.00   -45.50 30.35 -42.70
         43.00 23.60  47.30    42.70 30.35  45.50
         28.00 23.60  32.40
    } { stack 1 5 $x1 $y $x2 [expr {$y + 0.3}] }
    rect metal5 28.00 23.45 47.50 24.05
    foreach y {48.09 59.84 71.59} {
        foreach {x1 x2} {-47.30 -42.70  -33.30 -30.70  42.70 47.30} {
            stack 2 5 $x1 $y $x2 [expr {$y + 0.3}]
        }
    }

    # VSS of the strips that the wells cut off: the switch row's under the
    # NOR pull-down on Metal4 to the source's VSS, the pair row's through
    # stacks between the T jumpers and a Metal5 spine, the keeper's on
    # Metal4 to the VSS rail
    stack 1 4 -38.60 23.60 -26.00 23.90
    rect metal4 -38.60 14.00 -21.00 23.90
    stack 1 4  37.20 23.60  38.60 23.90
    foreach x {-19.8 -18.2 -16.6 -15.0 -13.4 -11.8 -10.2 -8.6 -7.0 -5.4 -3.8 -2.2 0.0
               2.2 3.8 5.4 7.0 8.6 10.2 11.8 13.4 15.0 16.6 18.2 19.8} {
        stack 1 3 [expr {$x - 0.3}] 30.35 [expr {$x + 0.3}] 30.65
        rect via3 [expr {$x - 0.1}] 30.40 [expr {$x + 0.1}] 30.60
    }
    rect metal4 -20.10 30.35 20.10 30.65
    rect via4 -1.75 30.40 1.75 30.60
    rect metal5 -2.00 13.00 2.00 30.65
    foreach {x1 y1 x2 y2} {
        -60.80 23.00 -36.20 23.35   -60.80 23.00 -57.80 23.90   -38.20 23.00 -36.20 23.90
         37.20 23.00  64.40 23.35    61.40 23.00  64.40 23.90    37.20 23.00  38.60 23.90
        -60.80 29.80   0.80 30.10   -60.80 29.80 -57.80 30.65    -0.80 29.80   0.80 30.65
    } { rect metal4 $x1 $y1 $x2 $y2 }

    # VSS of the decoupling: its bands on Metal4 to the VSS rails
    foreach y {38.15 46.65 49.90 58.40 61.65 70.15} {
        rect metal4 -61.00 $y 64.60 [expr {$y + 1.1}]
        foreach {x1 x2} {-59.40 -56.20  -54.80 -48.80  -47.40 -42.00  -39.90 47.40  48.80 59.40} {
            stack 2 4 $x1 $y $x2 [expr {$y + 1.1}]
        }
        foreach {x1 x2} {-61.00 -57.60  61.20 64.60} {
            rect via4 [expr {$x1 + 0.05}] [expr {$y + 0.05}] [expr {$x2 - 0.05}] [expr {$y + 1.05}]
        }
    }

    # VDD of the NOR pull-up on a wide Metal5 into the lowest bar
    stack 2 5 -41.10 1.15 -23.80 5.95
    rect metal5 -41.10 0 -23.80 32.00

    # TopMetal1 bars on the rails, with via arrays to the TopMetal2 plates
    rect metal6 -61.35 0.80 64.95 18.05
    foreach {x1 y1 x2 y2} {
        -61.50 24.50 66.00 31.80
        -61.50 36.00 -22.60 47.00    22.60 36.00 66.00 47.00
        -61.50 54.00 -22.60 70.00    22.60 54.00 66.00 70.00
    } { rect metal6 $x1 $y1 $x2 $y2 }
    foreach {x1 x2} {-61.00 -57.60  61.20 64.60} { rect via5 $x1 1.15 $x2 17.70 }
    foreach {x1 x2} {-47.50 -42.50  -33.70 -30.30  42.50 47.50} {
        foreach {y1 y2} {24.85 31.45  36.35 46.65  54.35 69.65} { rect via5 $x1 $y1 $x2 $y2 }
    }
    rect via5 -41.10 24.85 -23.80 31.45
    foreach {x1 y1 x2 y2} {
        -61.00 1.15 64.60 17.70
        -61.15 26.00 65.65 31.20
        -61.15 36.35 -22.95 46.65    22.95 36.35 65.65 46.65
        -61.15 54.35 -22.95 69.65    22.95 54.35 65.65 69.65
    } { stack 6 7 $x1 $y1 $x2 $y2 }
    rect metal7 -88.50  0.50 68.50 21.00
    rect metal7 -88.50 26.00 68.50 47.75
    rect metal7 -88.50 53.25 68.50 70.75

    # outputs from the pair's drain bands up to TopMetal1 risers
    stack 2 6 -20.50 33.90 -1.50 36.00
    stack 2 6   1.50 33.90 20.50 36.00
    rect metal6 -20.85 33.55 -1.15 72.75
    rect metal6   1.15 33.55 20.85 72.75

    # pins at the top edge
    foreach {name x} {VBN -75.60 G -55.50 P -48.10 E -40.65 N 48.10 VR 66.00} {
        pin $name metal3 [expr {$x - 0.15}] 72.35 [expr {$x + 0.15}] 72.75
    }
    pin OUTP metal6 -20.85 71.75 -1.15 72.75
    pin OUTN metal6   1.15 71.75 20.85 72.75
    pin VDD  metal7 -88.50 66.00 -84.50 70.75
    pin VSS  metal7 -88.50  0.50 -84.50  4.50
    save driver_unit
}

# ----------------------------------------------------------------------------
# Dummy column
# ----------------------------------------------------------------------------

# A shorted device in every row of the unit, at the ends of the array rows
proc dummy {} {
    global size
    load driver_dummy
    cellname writeable driver_dummy true
    set size(DUM5)  {10 0.13 2}
    set size(DUM10) {20 0.13 2}
    # name  size  strip  top  next strip
    foreach {name kind tb top next} {
        DA DUM10  0.00 10.95 11.75    DB DUM10 11.75 22.70 23.50
        DC DUM5  23.50 29.45 30.25    DD DUM5  30.25 36.20 37.00
        DE DUM10 37.00 47.95 48.75    DF DUM10 48.75 59.70 60.50
        DG DUM10 60.50 71.45 72.25
    } {
        mos $name $kind nmos 1.14 $top
        wire $name 0 d $tb
        wire $name 1 d $tb
        rect metal1 1.16 [expr {$top + 0.14}] 2.44 [expr {$next + 0.4}]
        tap p 0 3.6 $tb
    }
    tap p 0 3.6 72.25
    rect metal1 0 0 0.4 72.75
    rect metal1 3.2 0 3.6 72.75
    save driver_dummy
}

# ----------------------------------------------------------------------------
# Driver array
# ----------------------------------------------------------------------------

# Two rows of four units, the top row mirrored so that both rows face the
# channel between them, and a dummy column at each end of each row. Units
# are placed by their origin; the top row's edge is at y = 125.75.
#   column      0      1      2      3
#   top row     G3     G0     G2     G3
#   bottom row  G3     G2     G1     G3
proc driver {} {
    load driver
    cellname writeable driver true
    set plan {{3 0 2 3} {3 2 1 3}}
    set xs {92.1 249.1 406.1 563.1}

    # units and dummy columns
    foreach x {0 631.6} {
        getcell driver_dummy child 0 0 parent ${x}um 0um
        getcell driver_dummy v child 0 72.75um parent ${x}um 125.75um
    }
    foreach x $xs {
        getcell driver_unit child 0 0 parent ${x}um 0um
        getcell driver_unit v child 0 72.75um parent ${x}um 125.75um
    }

    # channel tracks on Metal4: net  y
    array set track {
        ITAIL 73.75  VR 74.45
        G1 75.15  E1 75.85  P1 76.55  N1 77.25
        G2 77.95  E2 78.65  P2 79.35  N2 80.05
        G0 119.55 E0 120.25 P0 120.95 N0 121.65
        G3 122.35 E3 123.05 P3 123.75 N3 124.45
    }
    array set lane {VBN -75.60 G -55.50 P -48.10 E -40.65 N 48.10 VR 66.00}

    # stubs from every unit's lanes to its group's tracks
    foreach x $xs k {0 1 2 3} {
        foreach row {0 1} edge {125.75 72.75} {
            set g [lindex $plan $row $k]
            foreach name {VBN G P E N VR} {
                set net [expr {$name eq "VBN" ? "ITAIL" : ($name eq "VR" ? "VR" : "$name$g")}]
                set xl [expr {$x + $lane($name)}]
                set yt $track($net)
                if {$row == 1} { set y1 $edge; set y2 [expr {$yt + 0.3}] } else { set y1 $yt; set y2 $edge }
                rect metal3 [expr {$xl - 0.15}] $y1 [expr {$xl + 0.15}] $y2
                rect via3 [expr {$xl - 0.1}] [expr {$yt + 0.05}] [expr {$xl + 0.1}] [expr {$yt + 0.25}]
                set reach($net) [expr {$xl + 0.3}]
            }
        }
    }
    foreach net [array names track] {
        set yt $track($net)
        if {$net eq "VR"} {
            rect metal4 60.0 $yt 634.2 [expr {$yt + 0.3}]
        } else {
            rect metal4 0 $yt $reach($net) [expr {$yt + 0.3}]
            pin $net metal4 0 $yt 0.6 [expr {$yt + 0.3}]
        }
    }

    # VSS shields on both sides of the output band, and the VSS links at
    # the array's ends
    foreach y {81.05 117.55} {
        rect metal4 0 $y 635.2 [expr {$y + 1.0}]
        stack 1 4 0 $y 0.4 [expr {$y + 1.0}]
        stack 1 4 634.8 $y 635.2 [expr {$y + 1.0}]
    }
    rect metal1 0 72.75 0.4 125.75
    rect metal1 634.8 72.75 635.2 125.75

    # outputs: TopMetal1 risers across the channel, TopMetal2 buses
    foreach x $xs {
        rect metal6 [expr {$x - 20.85}] 72.75 [expr {$x - 1.15}] 125.75
        rect metal6 [expr {$x + 1.15}] 72.75 [expr {$x + 20.85}] 125.75
        stack 6 7 [expr {$x - 20.50}] 83.05 [expr {$x - 1.50}] 97.05
        stack 6 7 [expr {$x + 1.50}] 102.55 [expr {$x + 20.50}] 116.55
    }
    rect metal7 71.25 83.05 561.95 97.05
    rect metal7 93.25 102.55 583.95 116.55
    pin OUTP metal7 325.6 83.05 329.6 97.05
    pin OUTN metal7 325.6 102.55 329.6 116.55

    # supplies: TopMetal1 straps join the rows' TopMetal2 plates
    foreach x $xs {
        rect metal6 [expr {$x - 87.0}] 0.5 [expr {$x - 63.5}] 198.0
        stack 6 7 [expr {$x - 87.0}] 1.0 [expr {$x - 63.5}] 20.5
        stack 6 7 [expr {$x - 87.0}] 178.0 [expr {$x - 63.5}] 197.5
        rect metal6 [expr {$x + 22.6}] 26.5 [expr {$x + 40.0}] 172.0
    }
    rect metal7 3.6 -8.5 631.6 21.0
    rect metal7 3.6 177.5 631.6 207.0
    pin VDD metal7 325.6 40.0 329.6 44.0
    pin VSS metal7 325.6 5.0 329.6 9.0

    # decoupling of ITAIL and VR, replica and VR follower, below the array
    global size
    for {set k 0} {$k < 7} {incr k} { mos MDC$k MDC nmos [expr {4.0 + 45.6 * $k}] -2.05 }
    for {set k 0} {$k < 4} {incr k} { mos MDR$k MDR nmos [expr {323.2 + 45.6 * $k}] -2.05 }
    foreach {name type x} {
        MRP nmos 507.00  MRA nmos 509.01  MRB nmos 511.02  MRC nmos 513.03
        MRS nmos 516.50  MRF nmos 520.00
    } { mos $name $name $type $x -2.05 }
    for {set k 0} {$k < 7} {incr k} { wire MDC$k 0 d -13.0; wire MDC$k 1 d -13.0 }
    for {set k 0} {$k < 4} {incr k} { wire MDR$k 0 d -13.0; wire MDR$k 1 d -13.0 }
    wire MRC 1 d -13.0
    wire MRS 0 d -13.0
    wire MRF 0 l
    wire MRF 1 u
    tap p 0 635.2 -13.0
    rect metal1 0 -13.0 0.4 0
    rect metal1 634.8 -13.0 635.2 0

    # gate levels joined: ITAIL decoupling, VR decoupling, replica's VDD
    rect metal2 1.5 -1.91 321.68 -1.61
    rect metal2 323.2 -1.91 504.08 -1.61
    rect metal2 507.0 -1.91 511.85 -1.61

    # replica chain and the VR follower's source
    foreach {x1 x2} {507.53 509.29  509.54 511.30  511.55 513.31  517.90 520.28} {
        rect metal1 $x1 -2.42 $x2 -2.12
    }

    # ITAIL: Metal4 track from the replica to the riser at the left end
    rect metal1 507.02 -6.10 507.28 -2.62
    stack 1 4 506.95 -6.10 507.35 -5.60
    rect metal4 1.5 -6.0 517.5 -5.7
    foreach x {514.40 517.30} {
        rect metal3 [expr {$x - 0.15}] -6.0 [expr {$x + 0.15}] -1.61
        rect via2 [expr {$x - 0.1}] -1.86 [expr {$x + 0.1}] -1.66
        rect via3 [expr {$x - 0.1}] -5.95 [expr {$x + 0.1}] -5.75
    }
    rect metal3 1.65 -6.0 1.95 74.05
    rect via2 1.70 -1.86 1.90 -1.66
    rect via3 1.70 -5.95 1.90 -5.75
    rect via3 1.70 73.80 1.90 74.00

    # VR: Metal4 track from the follower and its decoupling to the riser
    # at the right end
    rect metal4 499.85 -9.0 634.2 -8.7
    rect metal3 499.85 -9.0 500.15 -1.61
    rect via2 499.90 -1.86 500.10 -1.66
    rect via3 499.90 -8.95 500.10 -8.75
    rect metal3 520.85 -9.0 521.15 -5.75
    rect via2 520.90 -6.75 521.10 -5.85
    rect via3 520.90 -8.95 521.10 -8.75
    rect metal3 633.9 -9.0 634.2 74.75
    rect via3 633.95 -8.95 634.15 -8.75
    rect via3 633.95 74.50 634.15 74.70

    # VDD of the replica gates and the follower, to a unit's VDD rail
    rect metal5 509.0 -1.91 532.8 -1.61
    rect metal5 529.4 -3.35 532.8 0.5
    stack 2 5 509.0 -1.91 511.0 -1.61
    stack 2 5 529.6 -1.91 532.6 -1.61
    stack 2 5 529.6 -3.35 532.6 -2.25
    save driver
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

set out_dir [file normalize $out_dir]
file mkdir $out_dir
cd $out_dir
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
predriver
unit
dummy
driver
foreach cell {driver_unit driver} {
    load $cell
    select top cell
    puts "$cell [box values]"
    gds write $out_dir/$cell.gds
}
quit -noprompt
