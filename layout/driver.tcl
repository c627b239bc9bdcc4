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
    MG2P {170  0.13 34}
    MG2N {60   0.13 12}
    ME1P {40   0.13 8}
    ME1N {16   0.13 4}
    ME2P {150  0.13 30}
    ME2N {120  0.13 24}
    X1P  {30   0.13 6}
    X1N  {12   0.13 3}
    X2P  {120  0.13 24}
    X2N  {48   0.13 10}
    MPP  {200  0.13 40}
    MPN  {200  0.13 40}
    MSA  {300  0.13 60}
    MSB  {300  0.13 60}
    MCS0 {1000 1    50}
    MCS1 {1000 1    50}
    MDL  {100  4    5}
    MK   {40   0.13 8}
    MKB  {160  0.13 32}
    MKP0 {8    0.13 2}
    MKP1 {8    0.13 2}
    MKN0 {12   0.13 3}
    MKN1 {12   0.13 3}
    MKIP {24   0.13 5}
    MKIN {12   0.13 3}
    MDD  {600  2    24}
    MRP  {0.67 0.13 1}
    MRA  {1    0.13 1}
    MRB  {1    0.13 1}
    MRC  {6.67 1    1}
    MRF  {200  0.13 40}
    MRS  {1    1    1}
    MDC  {100  4    10}
    MDR  {100  4    10}
    DUM5  {10  0.13 2}
    DUM20 {40  0.13 2}
    DUM25 {50  0.13 2}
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
#   A   0.00  20.95   VB filter, source (first half)
#   B  21.75  42.70   VB filter, source (second half)
#   C1 43.50  49.45   E path, STOP switch, keeper's NAND and inverter
#   C2 50.25  56.20   G path, START switch, keeper's pass gate
#   D  57.00  62.95   pre-drivers and the pair
#   E1 63.75  89.70   supply decoupling (first half)
#   E2 90.50 116.45   supply decoupling (second half)
# The decoupling's fingers are 25 um, so that no part of its diffusion
# lies more than 20 um from a substrate tie (LU.b) with the strip between
# E1 and E2. The top tap strip is at 120.75 and the unit ends at 121.25.
proc unit {} {
    load driver_unit
    cellname writeable driver_unit true

    # name  size  type  x  top
    foreach {name kind type x top} {
        MDL2 MDL  nmos -58.35 20.95    MCS0 MCS0 nmos -34.65 20.95    MDL0 MDL  nmos  36.15 20.95
        MDL3 MDL  nmos -58.35 42.70    MCS1 MCS1 nmos -34.65 42.70    MDL1 MDL  nmos  36.15 42.70
        ME1N ME1N nmos -55.21 49.45    ME1P ME1P pmos -51.67 49.45    ME2P ME2P pmos -46.29 49.45
        ME2N ME2N nmos -29.49 49.45    MSB  MSB  nmos -15.45 49.45    MKN1 MKN1 nmos  16.95 49.45
        MKP1 MKP1 pmos  19.98 49.45    MKP0 MKP0 pmos  22.30 49.45    MKN0 MKN0 nmos  24.82 49.45
        MKIN MKIN nmos  27.85 49.45    MKIP MKIP pmos  30.88 49.45
        MG1N MG1N nmos -51.13 56.20    MG1P MG1P pmos -47.59 56.20    MG2P MG2P pmos -42.21 56.20
        MG2N MG2N nmos -23.37 56.20    MSA  MSA  nmos -15.45 56.20    MK   MK   nmos  16.95 56.20
        MKB  MKB  pmos  22.83 56.20
        MPP  MPP  nmos -21.10 62.95    MPN  MPN  nmos   0.40 62.95
        MDD0 MDD  nmos -58.17  89.70   MDD1 MDD  nmos   0.75  89.70
        MDD2 MDD  nmos -58.17 116.45   MDD3 MDD  nmos   0.75 116.45
    } { mos $name $kind $type $x $top }
    getcell driver_predriver child 0 0 parent -21.1um 57.0um
    getcell driver_predriver h child 0 0 parent 21.1um 57.0um

    # VB filter resistor between the VBN and VB lanes
    box -75.000um 65.250um -75.000um 65.250um
    magic::gencell sg13g2::rppd RB w 1 l 4 guard 0 bar 0 doports 0

    # taps: kind  x1  x2  strip
    foreach {kind x1 x2 y} {
        p -88.50  68.50  0.00    p -88.50  68.50 21.75
        p -88.50 -52.67 43.50    n -51.67 -30.69 43.50    p -29.69  18.98 43.50
        n  19.98  23.62 43.50    p  24.62  29.88 43.50    n  30.88  33.73 43.50
        p  34.73  68.50 43.50
        p -88.50 -48.59 50.25    n -47.59 -24.57 50.25    p -23.57  21.53 50.25
        n  22.83  39.45 50.25    p  40.45  68.50 50.25
        p -88.50 -49.13 57.00    p -21.90  21.90 57.00    p  49.13  68.50 57.00
        p -88.50  68.50 63.75    p -88.50  68.50 90.50    p -88.50  68.50 120.75
    } { tap $kind $x1 $x2 $y }
    foreach {x1 y1 x2 y2} {
        -52.08 43.09 -30.28 49.86    19.57 43.09 24.03 49.86    30.47 43.09 34.14 49.86
        -48.00 49.84 -24.16 56.61    22.42 49.84 39.86 56.61
    } { rect nwell $x1 $y1 $x2 $y2 }
    foreach {x1 y1 x2 y2} {
        -88.50 0 -88.10 121.25    68.10 0 68.50 121.25
        -22.60 57.10 -21.80 57.40    21.80 57.10 22.60 57.40
    } { rect metal1 $x1 $y1 $x2 $y2 }

    # drains and sources: device  parity  drop (d) to strip, band (u, l or
    # written y), and where a band runs on past its device
    foreach {name parity how a b} {
        MDL2 0 d 0 ""      MDL2 1 d 0 ""      MDL0 0 d 0 ""      MDL0 1 d 0 ""
        MDL3 0 d 21.75 ""  MDL3 1 d 21.75 ""  MDL1 0 d 21.75 ""  MDL1 1 d 21.75 ""
        MCS0 0 d 0 ""      MCS0 0 {1.15 9.95} "" ""     MCS0 1 u "" ""
        MCS1 0 d 21.75 ""  MCS1 0 {22.90 29.65} "" ""   MCS1 1 u "" ""
        ME1N 0 d 43.50 ""  ME1P 0 d 43.50 ""  ME2P 0 d 43.50 ""  ME2N 0 d 43.50 ""
        MKN1 0 d 43.50 ""  MKP1 0 d 43.50 ""  MKP0 0 d 43.50 ""  MKIN 0 d 43.50 ""
        MKIP 0 d 43.50 ""
        ME1N 1 u "" -51.00   ME1P 1 u "" -47.55   ME2P 1 u "" -28.80   ME2N 1 u "" -16.20
        MSB  0 l "" ""       MSB  1 u "" ""       MKN0 0 l "" ""       MKN1 1 u "" ""
        MKP1 1 u "" 27.40    MKP0 1 u "" ""       MKN0 1 u "" ""
        MKIN 1 u "" 33.71    MKIP 1 u "" ""
        MG1N 0 d 50.25 ""  MG1P 0 d 50.25 ""  MG2P 0 d 50.25 ""  MG2N 0 d 50.25 ""
        MG1N 1 u "" -46.90   MG1P 1 u "" -43.47   MG2P 1 u "" -22.70   MG2N 1 u "" -16.20
        MSA  0 l "" ""       MSA  1 u "" 38.92    MK   1 u "" ""       MKB  1 u "" ""
        MK   0 l "" 23.00    MKB  0 l "" 66.20
        MPP  0 l "" 0.50     MPP  1 {59.65 62.75} "" ""
        MPN  0 l "" ""       MPN  1 {59.65 62.75} "" ""
    } { wire $name $parity $how $a $b }
    foreach {name strip} {MDD0 63.75  MDD1 63.75  MDD2 90.50  MDD3 90.50} {
        wire $name 0 d $strip
        wire $name 1 d $strip
        wire $name 0 l
        wire $name 1 u
    }

    # gate straps joined at the gate level: x1  x2  y (row top + 0.14)
    foreach {x1 x2 y} {
        -76.55  58.33 21.09    -76.55  58.33 42.84
        -53.00 -51.50 49.59    -30.80 -29.40 49.59    -16.60 -15.30 49.59
         15.30  21.30 49.59     22.30  26.65 49.59     27.10  33.71 49.59
        -48.90 -47.40 56.34    -24.60 -23.30 56.34    -16.60 -15.30 56.34
         15.30  16.20 56.34
    } { rect metal2 $x1 $y $x2 [expr {$y + 0.3}] }
    rect metal2 27.10 48.15 27.40 49.89

    # lanes, hops and risers on Metal3, with via2 landings
    foreach {x1 y1 x2 y2} {
        -76.55  21.09 -76.25  65.63    -75.75  69.73 -75.45 121.25
        -54.15  49.59 -53.85 121.25    -50.15  56.34 -49.85 121.25
        -48.25  63.09 -47.95 121.25     47.95  63.09  48.25 121.25
         65.85  51.40  66.15 121.25
        -48.20  48.20 -45.80  49.89    -44.12  54.95 -41.72  56.64
        -16.55  48.15 -16.25  49.89    -16.55  54.90 -16.25  56.64
         15.90  49.59  16.20  56.64     15.90  49.59  22.62  49.89
         17.92  45.70  18.32  49.20     17.92  45.70  25.68  46.70
         27.10  49.59  27.40  56.64     20.83  56.34  27.40  56.64
         28.87  48.20  29.17  56.64
    } { rect metal3 $x1 $y1 $x2 $y2 }
    foreach {x y} {
        -76.40 21.24  -76.40 42.99  -54.00 49.74  -50.00 56.49  66.00 51.95
        -46.05 49.74  -41.97 56.49  -16.40 49.74  -16.40 56.49
         16.05 56.49   22.47 49.74   25.48 46.20   27.25 49.74  20.98 56.49  29.02 56.49
    } { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    foreach {x y} {-47.95 48.70  -43.87 55.45  -16.40 48.70  -16.40 55.45  18.12 48.70  29.02 48.70} {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.45}] [expr {$x + 0.1}] [expr {$y + 0.45}]
    }

    # VB filter resistor heads to the lanes
    rect metal2 -76.55 65.255 -74.50 65.625
    rect via2   -76.50 65.34  -76.30 65.54
    rect metal2 -75.75 69.735 -74.50 70.105
    rect via2   -75.70 69.82  -75.50 70.02

    # X between the source rows and the STOP switch, Y between the
    # switches, T between the START switch and the pair, on Metal3 jumpers
    for {set x -32.8} {$x < 33} {set x [expr {$x + 1.6}]} {
        set top [expr {abs($x) < 14.8 ? 45.70 : 42.45}]
        rect metal3 [expr {$x - 0.25}] 19.70 [expr {$x + 0.25}] $top
        foreach y {19.75 41.50 44.70} {
            if {$y < $top} { rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.95}] }
        }
        stack 2 4 [expr {$x + 0.55}] 22.90 [expr {$x + 1.05}] 29.65
    }
    for {set x -14.4} {$x < 14.5} {set x [expr {$x + 1.6}]} {
        rect metal3 [expr {$x - 0.25}] 48.20 [expr {$x + 0.25}] 52.45
        foreach y {48.25 51.45} { rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.95}] }
    }
    foreach x {-14.2 -12.6 -11.0 -9.4 -7.8 -6.2 -4.6 -3.0 -1.4 1.4 3.0 4.6 6.2 7.8 9.4 11.0 12.6 14.2} {
        rect metal3 [expr {$x - 0.25}] 54.95 [expr {$x + 0.25}] 59.20
        foreach y {55.00 58.20} { rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.95}] }
    }

    # VSS of the source: its lower bands up to TopMetal2
    stack 2 7 -34.00 1.15 34.00 9.95
    stack 4 6 -34.00 22.90 34.00 29.65
    rect metal6 -61.35 0.80 64.95 30.00
    foreach {x1 x2} {-61.00 -57.60  61.20 64.60} { rect via5 $x1 1.15 $x2 29.65 }
    stack 6 7 -61.00 1.15 64.60 29.65

    # VSS of the strips that the wells cut off: on Metal4 to the source's
    # VSS, the pair row's through stacks between the T jumpers and a Metal5
    # spine, the keeper's on Metal4 to the VSS rail
    stack 1 4 -29.00 43.60 -17.00 43.90
    stack 1 4 -23.20 50.35 -17.00 50.65
    stack 1 4  25.00 43.60  29.50 43.90
    foreach {x1 y1 x2 y2} {
        -29.00 22.90 -17.00 43.90    -23.20 43.60 -17.00 50.65
         25.00 43.00  64.40 43.35    25.00 43.00  29.50 43.90    61.40 43.00  64.40 43.90
        -20.10 57.10  20.10 57.40
    } { rect metal4 $x1 $y1 $x2 $y2 }
    foreach x {-19.8 -18.2 -16.6 -15.0 -13.4 -11.8 -10.2 -8.6 -7.0 -5.4 -3.8 -2.2 0.0
               2.2 3.8 5.4 7.0 8.6 10.2 11.8 13.4 15.0 16.6 18.2 19.8} {
        stack 1 3 [expr {$x - 0.3}] 57.10 [expr {$x + 0.3}] 57.40
        rect via3 [expr {$x - 0.1}] 57.15 [expr {$x + 0.1}] 57.35
    }
    rect via4 -1.75 57.15 1.75 57.35
    rect metal5 -2.00 29.00 2.00 57.40

    # supply rails on Metal5, stacked down at the strips and gate straps
    foreach {x1 x2} {-61.00 -57.60  -47.50 -42.50  42.50 47.50  61.20 64.60} {
        rect metal5 $x1 0 $x2 121.25
    }
    foreach y {0.10 21.85 43.60 50.35 57.10 63.85 90.60 120.85} {
        stack 1 5 -60.80 $y -57.80 [expr {$y + 0.3}]
        stack 1 5  61.40 $y  64.40 [expr {$y + 0.3}]
    }
    foreach {x1 y x2} {
        -47.30 43.60 -42.70   -47.30 50.35 -42.70   -45.50 57.10 -42.70   42.70 57.10 45.50
         20.30 43.60  23.30    31.00 43.60  33.60    23.20 50.35  26.85   29.42 50.35 39.00
    } { stack 1 5 $x1 $y $x2 [expr {$y + 0.3}] }
    rect metal5 20.30 43.45 47.50 44.05
    rect metal5 23.20 50.20 47.50 50.80
    foreach y {89.84 116.59} {
        foreach {x1 x2} {-47.30 -42.70  42.70 47.30} { stack 2 5 $x1 $y $x2 [expr {$y + 0.3}] }
    }

    # VSS of the decoupling: its bands on Metal4 to the VSS rails
    foreach y {64.90 88.40 91.65 115.15} {
        rect metal4 -61.00 $y 64.60 [expr {$y + 1.1}]
        foreach {x1 x2} {-57.00 -54.40  -53.60 -50.40  -49.60 -48.50  -47.70 47.70  48.50 57.00} {
            stack 2 4 $x1 $y $x2 [expr {$y + 1.1}]
        }
        foreach {x1 x2} {-61.00 -57.60  61.20 64.60} {
            rect via4 [expr {$x1 + 0.05}] [expr {$y + 0.05}] [expr {$x2 - 0.05}] [expr {$y + 1.05}]
        }
    }

    # VDD: TopMetal1 bars on the rails, with via arrays to the plates
    foreach {x1 y1 x2 y2} {
        -61.50 32.00  66.00  57.60
        -61.50 69.50 -22.60  93.00    22.60 69.50 66.00  93.00
        -61.50 98.50 -22.60 119.00    22.60 98.50 66.00 119.00
    } { rect metal6 $x1 $y1 $x2 $y2 }
    foreach {x1 x2} {-47.50 -42.50  42.50 47.50} {
        foreach {y1 y2} {32.35 57.25  69.85 92.65  98.85 118.65} { rect via5 $x1 $y1 $x2 $y2 }
    }
    foreach {x1 y1 x2 y2} {
        -61.15 35.85  65.65  57.25
        -61.15 69.85 -22.95  92.65    22.95 69.85 65.65  92.65
        -61.15 98.85 -22.95 118.65    22.95 98.85 65.65 118.65
    } { stack 6 7 $x1 $y1 $x2 $y2 }
    foreach {y1 y2} {0.50 30.00  35.50 64.00  69.50 93.00  98.50 119.25} {
        rect metal7 -88.50 $y1 68.50 $y2
    }

    # outputs from the pair's drain straps up to TopMetal1 risers
    stack 2 6 -20.50 59.65 -1.50 62.75
    stack 2 6   1.50 59.65 20.50 62.75
    rect metal6 -20.85 59.30 -1.15 121.25
    rect metal6   1.15 59.30 20.85 121.25

    # pins at the top edge
    foreach {name x} {VBN -75.60 G -50.00 P -48.10 E -54.00 N 48.10 VR 66.00} {
        pin $name metal3 [expr {$x - 0.15}] 120.85 [expr {$x + 0.15}] 121.25
    }
    pin OUTP metal6 -20.85 120.25 -1.15 121.25
    pin OUTN metal6   1.15 120.25 20.85 121.25
    pin VDD  metal7 -88.50 114.00 -84.50 119.25
    pin VSS  metal7 -88.50   0.50 -84.50   4.50
    save driver_unit
}

# ----------------------------------------------------------------------------
# Dummy column
# ----------------------------------------------------------------------------

# A shorted device in every row of the unit, at the ends of the array rows
proc dummy {} {
    load driver_dummy
    cellname writeable driver_dummy true
    # name  size  strip  top  next strip
    foreach {name kind tb top next} {
        DA  DUM20  0.00  20.95  21.75    DB  DUM20 21.75  42.70  43.50
        DC1 DUM5  43.50  49.45  50.25    DC2 DUM5  50.25  56.20  57.00
        DD  DUM5  57.00  62.95  63.75    DE1 DUM25 63.75  89.70  90.50
        DE2 DUM25 90.50 116.45 120.75
    } {
        mos $name $kind nmos 1.14 $top
        wire $name 0 d $tb
        wire $name 1 d $tb
        rect metal1 1.16 [expr {$top + 0.14}] 2.44 [expr {$next + 0.4}]
        tap p 0 3.6 $tb
    }
    tap p 0 3.6 120.75
    rect metal1 0 0 0.4 121.25
    rect metal1 3.2 0 3.6 121.25
    save driver_dummy
}

# ----------------------------------------------------------------------------
# Driver array
# ----------------------------------------------------------------------------

# Two rows of four units, the top row mirrored so that both rows face the
# channel between them, and a dummy column at each end of each row. Units
# are placed by their origin; the top row's edge is at y = 174.25.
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
        getcell driver_dummy v child 0 121.25um parent ${x}um 174.25um
    }
    foreach x $xs {
        getcell driver_unit child 0 0 parent ${x}um 0um
        getcell driver_unit v child 0 121.25um parent ${x}um 174.25um
    }

    # channel tracks on Metal4: net  y
    array set track {
        ITAIL 122.25  VR 122.95
        G1 123.65  E1 124.35  P1 125.05  N1 125.75
        G2 126.45  E2 127.15  P2 127.85  N2 128.55
        G0 168.05  E0 168.75  P0 169.45  N0 170.15
        G3 170.85  E3 171.55  P3 172.25  N3 172.95
    }
    array set lane {VBN -75.60 G -50.00 P -48.10 E -54.00 N 48.10 VR 66.00}

    # stubs from every unit's lanes to its group's tracks
    foreach x $xs k {0 1 2 3} {
        foreach row {0 1} edge {174.25 121.25} {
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
    foreach y {129.55 166.05} {
        rect metal4 0 $y 635.2 [expr {$y + 1.0}]
        stack 1 4 0 $y 0.4 [expr {$y + 1.0}]
        stack 1 4 634.8 $y 635.2 [expr {$y + 1.0}]
    }
    rect metal1 0 121.25 0.4 174.25
    rect metal1 634.8 121.25 635.2 174.25

    # outputs: TopMetal1 risers across the channel, TopMetal2 buses
    foreach x $xs {
        rect metal6 [expr {$x - 20.85}] 121.25 [expr {$x - 1.15}] 174.25
        rect metal6 [expr {$x + 1.15}] 121.25 [expr {$x + 20.85}] 174.25
        stack 6 7 [expr {$x - 20.50}] 131.55 [expr {$x - 1.50}] 145.55
        stack 6 7 [expr {$x + 1.50}] 151.05 [expr {$x + 20.50}] 165.05
    }
    rect metal7 71.25 131.55 561.95 145.55
    rect metal7 93.25 151.05 583.95 165.05
    pin OUTP metal7 325.6 131.55 329.6 145.55
    pin OUTN metal7 325.6 151.05 329.6 165.05

    # supplies: TopMetal1 straps join the rows' TopMetal2 plates
    foreach x $xs {
        rect metal6 [expr {$x - 87.0}] 0.5 [expr {$x - 63.5}] 295.0
        stack 6 7 [expr {$x - 87.0}] 1.0 [expr {$x - 63.5}] 29.5
        stack 6 7 [expr {$x - 87.0}] 266.0 [expr {$x - 63.5}] 294.5
        rect metal6 [expr {$x + 22.6}] 35.5 [expr {$x + 40.0}] 260.0
    }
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
    rect metal3 1.65 -6.0 1.95 122.55
    rect via2 1.70 -1.86 1.90 -1.66
    rect via3 1.70 -5.95 1.90 -5.75
    rect via3 1.70 122.30 1.90 122.50

    # VR: Metal4 track from the follower and its decoupling to the riser
    # at the right end
    rect metal4 499.85 -9.0 634.2 -8.7
    rect metal3 499.85 -9.0 500.15 -1.61
    rect via2 499.90 -1.86 500.10 -1.66
    rect via3 499.90 -8.95 500.10 -8.75
    rect metal3 520.85 -9.0 521.15 -5.75
    rect via2 520.90 -6.75 521.10 -5.85
    rect via3 520.90 -8.95 521.10 -8.75
    rect metal3 633.9 -9.0 634.2 123.25
    rect via3 633.95 -8.95 634.15 -8.75
    rect via3 633.95 123.00 634.15 123.20

    # VDD of the replica gates and the follower, to a unit's VDD rail
    rect metal5 509.0 -1.91 532.8 -1.61
    rect metal5 529.4 -3.35 532.8 -1.61
    rect metal5 516.0 -1.91 520.0 0.5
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
