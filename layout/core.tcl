# DEVICE SIZES
# Every transistor of the core, by the name the rows below use, as in cells/*.sp.
set devices {
    PU      p 0.42 0.15
    PD      n 0.64 0.15
    AC      n 0.42 0.15
    RD      n 0.42 0.5
    PC      p 0.84 0.15
    KS      p 0.42 0.15
    KL      p 0.42 2.0
    MN      n 0.84 0.15
    MP      p 1.26 0.15
    PCS     p 0.42 0.15
    SP      p 0.84 0.15
    SN      n 1.26 0.15
    BP      p 1.26 0.15
    BN      n 1.26 0.15
    LN      n 0.84 0.15
    LP      p 1.68 0.15
    TN      n 0.42 0.15
    TP      p 0.42 0.15
    IP      p 0.84 0.15
    IN      n 0.42 0.15
    FP      p 0.42 0.15
    FN      n 0.42 0.15
    GN      n 0.84 0.15
    GP      p 0.84 0.15
    DLN     n 0.42 0.5
    DLP     p 0.42 0.5
    MXP     p 2.52 0.15
    MXN     n 1.26 0.15
    QP      p 2.52 0.15
    QN      n 1.26 0.15
    EP      p 2.52 0.15
    EN      n 1.26 0.15
    RP      p 0.84 0.15
    RN      n 0.42 0.15
    D3P     p 0.42 0.15
    D3PA    p 0.63 0.15
    D3PS    p 0.42 0.15
    D3N     n 0.84 0.15
    D2P     p 0.84 0.15
    D2PA    p 0.63 0.15
    D2PT    p 0.42 0.15
    D2N     n 1.26 0.15
    D2WP    p 2.1 0.15
    DVP     p 0.84 0.15
    DVN     n 0.84 0.15
    OP      p 2.52 0.15
    ON      n 1.26 0.15
    STP     p 2.52 0.15
    STN     n 1.26 0.15
}
set table $devices
set devices [dict create]
foreach {name kind w l} $table { dict set devices $name [list $kind $w $l] }

# REPLICA CELLS
# The write bitlines of the replica column are split above the bottom split_cells cells,
# and each part is tied on its own. All sixteen cells store 1 today. Swapping the upper
# part's two ties makes its cells dummies that store 0.
set split_cells 8

# RULES AND GRID
# Lengths are in um. Magic's internal unit here is 5 nm.
set rail 0.48            ;# supply rail height
set railgap 0.30         ;# rail to the widest diffusion
set lane 0.40            ;# contact centre to the input lane beside it
set edge 0.27            ;# cell edge to the first lane
set track 0.26           ;# metal 2 track height

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# rectangle of wx by wy centred on x y
proc pad {layer x y wx {wy ""}} {
    if {$wy eq ""} { set wy $wx }
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] \
        [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# local interconnect to metal 1
proc mcon {x y} {
    pad li $x $y 0.17
    pad mcon $x $y 0.17
    pad m1 $x $y 0.23 0.29
}

# metal 1 to metal 2
proc via1 {x y} {
    pad via1 $x $y 0.26
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.32 0.26
}

# metal 2 to metal 3
proc via2 {x y} {
    pad via2 $x $y 0.28
    pad m2 $x $y 0.38 0.28
    pad m3 $x $y 0.41 0.60
}

# DEVICES
# One cell per size from the kit's generator, with its gate contact on the side that
# faces the middle of the row. Gate centres are kept to place the cells by.
array set gate {}

proc device {name} {
    global devices gate
    set kind [lindex [dict get $devices $name] 0]
    set w [lindex [dict get $devices $name] 1]
    set l [lindex [dict get $devices $name] 2]
    set cell [format "%sfet_w%s_l%s" $kind [string map {. p} $w] [string map {. p} $l]]
    if {[info exists gate($cell)]} { return $cell }
    load $cell
    box values 0 0 0 0
    if {$kind eq "n"} {
        set base [sky130::sky130_fd_pr__nfet_01v8_defaults]
        set side {topc 1 botc 0}
    } else {
        set base [sky130::sky130_fd_pr__pfet_01v8_defaults]
        set side {topc 0 botc 1}
    }
    # The rows draw their own well, so the generator's is left out.
    set p [dict merge $base [list w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 dev_sub_type ""] $side]
    if {$kind eq "n"} {
        sky130::sky130_fd_pr__nfet_01v8_draw $p
    } else {
        sky130::sky130_fd_pr__pfet_01v8_draw $p
    }
    box values -100000 -100000 100000 100000
    select area [expr {$kind eq "n" ? "nfet" : "pfet"}]
    set b [select bbox]
    select clear
    set gate($cell) [list [expr {([lindex $b 0] + [lindex $b 2]) / 2}] \
        [expr {([lindex $b 1] + [lindex $b 3]) / 2}]]
    return $cell
}

proc place {cell x y {orient ""}} {
    global gate
    box values 0 0 0 0
    lassign $gate($cell) gx gy
    if {$orient eq ""} {
        getcell $cell child $gx $gy parent [u $x] [u $y]
    } else {
        getcell $cell $orient child $gx $gy parent [u $x] [u $y]
    }
}

# ROWS
# A row has a VSS rail at the bottom, NMOS under PMOS, and the gate contacts of both in
# the middle, 0.275 um above the NMOS and 0.32 um below the PMOS as the generator puts
# them. Each column is one gate: an NMOS, a PMOS or both on one gate net. An input
# enters on local interconnect from a lane left of its column. Every signal contact and
# lane rises on metal 1 to its net's metal 2 track, whose height the row gives.
#
# columns: list of {{N|P device gate left right} ...}
# tracks:  list of {net y ?key value ...?}, keys "to" (x list the track must reach) and
#          "up" (x list of metal 3 landings); x may be L, R, lane:K, left:K, right:K, gate:K
# Returns the row's width and height.
proc row {name wn wp columns tracks} {
    global devices rail railgap lane edge track
    set ynt [expr {$rail + $railgap + $wn}]
    set ymid [expr {$ynt + 0.275}]
    set ypb [expr {$ynt + 0.595}]
    set yv [expr {$ypb + $wp + $railgap}]
    set height [expr {$yv + $rail}]

    # column positions
    set x $edge
    set k 0
    array set at {}
    foreach column $columns {
        set c 0.0
        foreach d $column {
            set l [lindex [dict get $devices [lindex $d 1]] 2]
            set c [expr {max($c, $l / 2.0 + 0.145)}]
        }
        set at(lane:$k) $x
        set at(gate:$k) [expr {$x + $lane + $c}]
        set at(c:$k) $c
        set x [expr {$x + 2 * ($lane + $c)}]
        incr k
    }
    set width [expr {$x - $lane + 0.33}]
    set at(L) 0.0
    set at(R) $width

    foreach column $columns { foreach d $column { device [lindex $d 1] } }
    load $name
    set tracked {}
    foreach t $tracks { lappend tracked [lindex $t 0] }
    # terminals: net -> list of {x y}
    array set term {}
    set k 0
    foreach column $columns {
        set xg $at(gate:$k)
        set laneused 0
        unset -nocomplain gnet
        foreach d $column {
            lassign $d kind dev g left right
            if {[info exists gnet] && $gnet ne $g} { error "column $k of row $name has two gates" }
            set gnet $g
            set w [lindex [dict get $devices $dev] 1]
            set l [lindex [dict get $devices $dev] 2]
            set c [expr {$l / 2.0 + 0.145}]
            set cell [device $dev]
            if {$kind eq "N"} {
                if {$w > $wn} { error "$dev wider than row $name" }
                set yc [expr {$ynt - $w / 2.0}]
                set supply VSS
                set yrail [expr {$rail - 0.1}]
            } else {
                if {$w > $wp} { error "$dev wider than row $name" }
                set yc [expr {$ypb + $w / 2.0}]
                set supply VDD
                set yrail [expr {$yv + 0.1}]
            }
            place $cell $xg $yc
            set at(left:$k) [expr {$xg - $c}]
            set at(right:$k) [expr {$xg + $c}]
            set at($kind$k) [list $left $right]
            # A left contact that shares its net with the facing contact of the column
            # before is reached through the bridge below, so it gets no stub of its own.
            set j [expr {$k - 1}]
            set shared [expr {[info exists at($kind$j)] && [lindex $at($kind$j) 1] eq $left}]
            foreach net [list $left $right] xc [list [expr {$xg - $c}] [expr {$xg + $c}]] \
                    first {1 0} {
                if {$net eq $supply} {
                    rect li [expr {$xc - 0.085}] $yc [expr {$xc + 0.085}] $yrail
                } elseif {$first && $shared} {
                    continue
                } elseif {$net in $tracked} {
                    mcon $xc $yc
                    lappend term($net) [list $xc $yc]
                }
            }
            # gate input
            if {$laneused} { continue }
            set laneused 1
            set xl $at(lane:$k)
            rect li [expr {$xl - 0.085}] [expr {$ymid - 0.085}] $xg [expr {$ymid + 0.085}]
            if {$g eq "VSS" || $g eq "VDD"} {
                set yr [expr {$g eq "VSS" ? $rail / 2.0 : $yv + $rail / 2.0}]
                mcon $xl $ymid
                rect m1 [expr {$xl - 0.115}] $ymid [expr {$xl + 0.115}] $yr
            } else {
                mcon $xl $ymid
                lappend term($g) [list $xl $ymid]
            }
        }
        incr k
    }

    # diffusion bridges between facing contacts of one net
    for {set k 1} {$k < [llength $columns]} {incr k} {
        set j [expr {$k - 1}]
        foreach kind {N P} yb [list [expr {$ynt - 0.145}] [expr {$ypb + 0.145}]] {
            if {![info exists at($kind$j)] || ![info exists at($kind$k)]} { continue }
            set a [lindex $at($kind$j) 1]
            set b [lindex $at($kind$k) 0]
            if {$a eq $b && $a ne "VDD" && $a ne "VSS" && $a ne "-"} {
                set xa [expr {$at(gate:$j) + $at(c:$j)}]
                set xb [expr {$at(gate:$k) - $at(c:$k)}]
                rect li $xa [expr {$yb - 0.085}] $xb [expr {$yb + 0.085}]
                set bridged($a) 1
            }
        }
    }

    # tracks
    set stubs {}
    set spans {}
    foreach t $tracks {
        set net [lindex $t 0]
        set y [lindex $t 1]
        set opts [lrange $t 2 end]
        if {$y < $rail + 0.3 || $y > $yv - 0.3} { error "track $net at $y outside row $name" }
        set xs {}
        if {[info exists term($net)]} {
            foreach p $term($net) {
                lassign $p xt yt
                rect m1 [expr {$xt - 0.115}] $yt [expr {$xt + 0.115}] $y
                via1 $xt $y
                lappend xs $xt
                lappend stubs [list $net $xt [expr {min($yt, $y)}] [expr {max($yt, $y)}]]
            }
            unset term($net)
        }
        if {[dict exists $opts to]} {
            foreach s [dict get $opts to] { lappend xs $at($s) }
        }
        if {[dict exists $opts up]} {
            foreach s [dict get $opts up] {
                via2 $at($s) $y
                lappend xs $at($s)
            }
        }
        set x1 [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.16)}]
        set x2 [expr {min($width, [tcl::mathfunc::max {*}$xs] + 0.16)}]
        rect m2 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
        lappend spans [list $net $y $x1 $x2]
    }
    foreach net [array names term] {
        error "net $net of row $name has no track"
    }

    # no two nets may share a stub column or a track
    foreach a $stubs {
        foreach b $stubs {
            if {[lindex $a 0] eq [lindex $b 0]} { continue }
            if {abs([lindex $a 1] - [lindex $b 1]) < 0.37 &&
                [lindex $a 2] < [lindex $b 3] + 0.45 && [lindex $b 2] < [lindex $a 3] + 0.45} {
                error "row $name: stubs of [lindex $a 0] and [lindex $b 0] collide"
            }
        }
    }
    foreach a $spans {
        foreach b $spans {
            if {[lindex $a 0] eq [lindex $b 0]} { continue }
            if {abs([lindex $a 1] - [lindex $b 1]) < 0.40 &&
                [lindex $a 2] < [lindex $b 3] + 0.14 && [lindex $b 2] < [lindex $a 3] + 0.14} {
                error "row $name: tracks of [lindex $a 0] and [lindex $b 0] collide"
            }
        }
    }

    # rails, taps and well
    rect m1 0 0 $width $rail
    rect li 0 0 $width $rail
    rect m1 0 $yv $width $height
    rect li 0 $yv $width $height
    # Taps reach the outer edge, so the taps of two cells that share a rail merge.
    rect psd 0.18 0 [expr {$width - 0.18}] 0.385
    rect psc 0.30 0.155 [expr {$width - 0.30}] 0.325
    rect mcon 0.30 0.155 [expr {$width - 0.30}] 0.325
    rect nsd 0.18 [expr {$height - 0.385}] [expr {$width - 0.18}] $height
    rect nsc 0.30 [expr {$height - 0.325}] [expr {$width - 0.30}] [expr {$height - 0.155}]
    rect mcon 0.30 [expr {$height - 0.325}] [expr {$width - 0.30}] [expr {$height - 0.155}]
    rect nwell 0 [expr {$ypb - 0.18}] $width [expr {$height + 0.18}]

    global rows
    set rows($name) [array get at]
    set rows($name:size) [list $width $height]
    return [list $width $height]
}

# position of a symbolic x in a drawn row
proc at {name key} {
    global rows
    return [dict get $rows($name) $key]
}

proc size {name} {
    global rows
    return $rows($name:size)
}

# instance of a drawn cell with its origin at x y
proc put {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

# metal 1 to metal 3 on a rail or a track
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# BITCELL
# Write port on the left, cross-coupled pair in the middle, read stack on the right.
# Bitlines land on metal 3 and run up the column; the wordlines are metal 2 tracks. RBL
# leaves at the right edge on metal 2 and lands where the column puts it.
row bitcell 0.64 0.42 {
    {{N AC WWL WBL Q}}
    {{N PD QB Q VSS} {P PU QB Q VDD}}
    {{N PD Q VSS QB} {P PU Q VDD QB}}
    {{N AC WWL QB WBLB}}
    {{N RD Q VSS RX}}
    {{N RD RWL RX RBL}}
} {
    {WWL 0.80 to R}
    {Q 1.26}
    {QB 2.18}
    {WBL 1.72 up left:0}
    {WBLB 1.72 up right:3}
    {RWL 1.72 up lane:5}
    {RBL 1.72 to R}
}

# SLICE CELLS
# Every slice cell has the same rails, so cells abut into one row. Nets that cross from
# cell to cell keep one track height all along the row:
#   0.80 PRE_B   1.28 SOUT   1.76 SENSE   2.24 M, S   2.72 landings, STBFD   3.20 STBB, DX, SB
#   3.68 STBF, SF   4.16 STB   4.64 RBL, STROBE   5.12 MB, MBX
set wn 1.26
set wp 2.52

# precharge and keeper of one bitline
row head $wn $wp {
    {{P PC PRE_B RBL VDD}}
    {{P KS SOUT VDD KX}}
    {{P KL VSS KX RBL}}
} {
    {PRE_B 0.80 to {L R}}
    {SOUT 1.28 to {L R}}
    {RBL 4.64 to {L R} up left:0}
}

# column mux, sense node precharge and sense inverter
row sense $wn $wp {
    {{N MN SEL0 RBL0 SENSE}}
    {{P MP SEL0B RBL0 SENSE}}
    {{P PCS PRE_B SENSE VDD}}
    {{N SN SENSE SOUT VSS} {P SP SENSE SOUT VDD}}
    {{P MP SEL1B SENSE RBL1}}
    {{N MN SEL1 SENSE RBL1}}
} {
    {PRE_B 0.80 to {L R}}
    {SOUT 1.28 to {L R}}
    {SENSE 1.76}
    {SEL0 2.72 up lane:0}
    {SEL0B 2.72 up lane:1}
    {SEL1B 2.72 up lane:4}
    {SEL1 2.72 up lane:5}
    {RBL0 4.64 to L}
    {RBL1 4.64 to R}
}

# latch master, open while STB is high, with a clocked feedback inverter
row master $wn $wp {
    {{N GN STB SOUT M}}
    {{P GP STBF SOUT M}}
    {{N IN M MB VSS} {P IP M MB VDD}}
    {{N TN STBB M Y}}
    {{N FN MB Y VSS} {P FP MB VDD X}}
    {{P TP STBFD X M}}
} {
    {SOUT 1.28 to L}
    {M 2.24}
    {STBFD 2.72 to R}
    {STBB 3.20 to R}
    {STBF 3.68 to R}
    {STB 4.16 to R}
    {MB 5.12 to R}
}

# strobe inverters
row strobe $wn $wp {
    {{N BN STROBE STB VSS} {P BP STROBE STB VDD}}
    {{N IN STB STBF VSS} {P IP STB STBF VDD}}
    {{N DLN STB STBB VSS} {P DLP STB STBB VDD}}
    {{N DLN STBF STBFD VSS} {P DLP STBF STBFD VDD}}
} {
    {STBFD 2.72 to L}
    {STBB 3.20 to L}
    {STBF 3.68 to L}
    {STB 4.16 to {L R}}
    {STROBE 4.64 to R up lane:0}
    {MB 5.12 to {L R}}
}

# strong copy of MB for the slave
row drive $wn $wp {
    {{N IN MB VSS DX} {P IP MB VDD DX}}
    {{N MXN DX MBX VSS} {P MXP DX MBX VDD}}
} {
    {MB 5.12 to L}
    {DX 3.20}
    {STB 4.16 to {L R}}
    {STROBE 4.64 to {L R}}
    {MBX 5.12 to R}
}

# latch slave, open while STB is high
row slave $wn $wp {
    {{N LN STROBE MBX S}}
    {{P LP STB MBX S}}
    {{N FN S SB VSS} {P FP S SB VDD}}
    {{N FN SB VSS SF} {P FP SB VDD SF}}
    {{N TN STB SF S}}
    {{P TP STROBE S SF}}
} {
    {MBX 5.12 to L}
    {S 2.24 to R}
    {SB 3.20}
    {SF 3.68}
    {STB 4.16 to L}
    {STROBE 4.64 to L}
}

# Q driver
row qdrive $wn $wp {
    {{N QN S Q VSS} {P QP S Q VDD}}
} {
    {S 2.24 to L}
    {Q 4.16 up left:0}
}

# replica entry buffer onto the delay line, drawn as two halves in parallel
row entry $wn $wp {
    {{N EN MB START VSS} {P EP MB START VDD}}
    {{N EN MB VSS START} {P EP MB VDD START}}
} {
    {MB 5.12 to L}
    {START 2.72 up left:0}
}

# DELAY LINE CELLS
# Tracks: 0.80 ACTIVE   1.76 ENTER   2.72 code landings   3.20 START   3.68 ENB
#         4.16 CHB   4.64 tap in and out
# START runs above the gate contacts, clear of ACTIVE's track and of its stubs, which
# would otherwise couple about 20 fF between the two along the line.
row stage $wn $wp {
    {{N RN LOWB VSS ENTER} {P RP LOWB VDD PX}}
    {{N RN HIGHB ENTER VSS} {P RP HIGHB PX ENTER}}
    {{N D3N ACTIVE VSS X2} {P D3PA ACTIVE VDD ENB}}
    {{N D3N ENTER X2 X1} {P D3P ENTER ENB VDD}}
    {{N D3N START X1 ENB} {P D3PS START VDD ENB}}
    {{N D2N ACTIVE VSS Y} {P D2PA ACTIVE VDD CHB}}
    {{N D2N PREV Y CHB} {P D2PT PREV CHB VDD}}
    {{N D2N CHB VSS Z} {P D2WP CHB VDD TAP}}
    {{N D2N ENB Z TAP} {P D2WP ENB TAP VDD}}
} {
    {ACTIVE 0.80 to {L R}}
    {ENTER 1.76}
    {START 3.20 to {L R}}
    {LOWB 2.72 up lane:0}
    {HIGHB 2.72 up lane:1}
    {ENB 3.68}
    {CHB 4.16}
    {PREV 4.64 to L}
    {TAP 4.64 to R}
}

# STROBE gate and SAE buffer after the last stage
# The STROBE inverter (7.56 and 3.78 um) is drawn as three thirds in parallel, because the
# row is 2.52 um high on the PMOS side.
row saebuf $wn $wp {
    {{N D2N RDQ VSS Z} {P D2WP RDQ VDD STBN}}
    {{N D2N TAP Z STBN} {P D2WP TAP STBN VDD}}
    {{N STN STBN STROBE VSS} {P STP STBN STROBE VDD}}
    {{N STN STBN VSS STROBE} {P STP STBN VDD STROBE}}
    {{N STN STBN STROBE VSS} {P STP STBN STROBE VDD}}
    {{N DVN ACTIVE VSS W} {P DVP ACTIVE VDD SAEB}}
    {{N DVN TAP W SAEB} {P DVP TAP SAEB VDD}}
    {{N ON SAEB SAE VSS} {P OP SAEB SAE VDD}}
} {
    {ACTIVE 0.80 to L}
    {RDQ 2.72 up lane:0}
    {STBN 3.20}
    {SAEB 3.68}
    {STROBE 4.16 up left:2}
    {TAP 4.64 to L}
    {SAE 5.12 up left:6}
}

# code decoder, one half for TRIM[1:0] and one for TRIM[3:2]
# Tracks: 0.80 TRIM low   1.28 TRIM high   3.20 outputs   4.64 TB low   5.12 TB high
proc decoder_half {name a b} {
    global wn wp
    set ta TB[string index $a end]
    set tb TB[string index $b end]
    set columns [list \
        [list [list N DVN $a $ta VSS] [list P DVP $a $ta VDD]] \
        [list [list N DVN $b $tb VSS] [list P DVP $b $tb VDD]]]
    set tracks [list [list $a 0.80] [list $b 1.28] [list $ta 4.64] [list $tb 5.12]]
    set k 2
    foreach j {0 1 2 3} in1 [list $ta $a $ta $a] in2 [list $tb $tb $b $b] {
        set out OUT$j
        lappend columns [list [list N D2N $in2 VSS Y$j] [list P D2P $in2 VDD $out]]
        lappend columns [list [list N D2N $in1 Y$j $out] [list P D2P $in1 $out VDD]]
        lappend tracks [list $out 3.20 up right:[expr {$k + 1}]]
        incr k 2
    }
    set a0 [lindex $tracks 0]
    lset tracks 0 [concat $a0 [list up lane:0]]
    set b0 [lindex $tracks 1]
    lset tracks 1 [concat $b0 [list up lane:1]]
    row $name $wn $wp $columns $tracks
}
decoder_half declow TRIM0 TRIM1
decoder_half dechigh TRIM2 TRIM3

# ASSEMBLY HELPERS
# Metal 3 runs are kept in one list and checked against each other, because a crossing
# of two of them is a short that no rule check reports.
set runs {}

proc run3 {net x y1 y2} {
    global runs
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach r $runs {
        lassign $r other ox olo ohi
        if {$other ne $net && abs($ox - $x) < 0.75 && $lo < $ohi + 0.35 && $olo < $hi + 0.35} {
            error "metal 3 of $net at $x crosses $other"
        }
    }
    lappend runs [list $net $x $lo $hi]
    rect m3 [expr {$x - 0.205}] [expr {$lo - 0.3}] [expr {$x + 0.205}] [expr {$hi + 0.3}]
}

# rails of a placed row or cell: list of {net y1 y2 x1 x2}
set rails {}

proc rails {x y width height} {
    global rails rail
    lappend rails [list VSS $y [expr {$y + $rail}] $x [expr {$x + $width}]]
    lappend rails [list VDD [expr {$y + $height - $rail}] [expr {$y + $height}] $x [expr {$x + $width}]]
}

# REPLICA COLUMN
# Sixteen bitcells, every other one flipped so that neighbours share a rail. Every write
# wordline is tied to VDD by a strap on the right. The write bitlines are split above
# cell split_cells - 1 and both parts are tied to store 1.
lassign [size bitcell] bw bh
load repcol
for {set i 0} {$i < 16} {incr i} {
    if {$i % 2} {
        put bitcell 0 [expr {($i + 1) * $bh}] v
    } else {
        put bitcell 0 [expr {$i * $bh}]
    }
}
set xwbl [at bitcell left:0]
set xwblb [at bitcell right:3]
set xrwl [at bitcell lane:5]
set xshield [at bitcell right:5]
set xrbl [expr {$bw + 1.27}]
set top [expr {16 * $bh}]
set split [expr {$split_cells * $bh}]

# column lines
# They are metal 3 of minimum width, to keep the replica bitline light. A VSS line takes
# the bitline's place over the read stack and RBL_R runs right of the write wordline
# strap, so that a rise of RWL_R does not lift the bitline while RWL_R keeps the load
# of a wordline.
foreach x [list $xwbl $xwblb] {
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$split - 0.3}]
    rect m3 [expr {$x - 0.15}] [expr {$split + 0.3}] [expr {$x + 0.15}] $top
}
foreach x [list $xrwl $xshield $xrbl] {
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $top
}

# ties
# WBL goes to VDD and WBLB to VSS in both parts. VDD rails lie on odd multiples of the
# cell height, VSS rails on even ones.
stack $xwbl $bh
stack $xwblb [expr {2 * $bh}]
stack $xwbl [expr {15 * $bh}]
stack $xwblb [expr {14 * $bh}]
for {set j 2} {$j < 16} {incr j 2} {
    stack $xshield [expr {$j * $bh}]
}

# bitline landings
for {set i 0} {$i < 16} {incr i} {
    set y [expr {$i % 2 ? ($i + 1) * $bh - 1.72 : $i * $bh + 1.72}]
    rect m2 [expr {$bw - 0.1}] [expr {$y - 0.13}] $xrbl [expr {$y + 0.13}]
    via2 $xrbl $y
}

# write wordline strap
set xs [expr {$bw + 0.55}]
rect m1 [expr {$xs - 0.2}] 0 [expr {$xs + 0.2}] $top
for {set i 0} {$i < 16} {incr i} {
    set yw [expr {$i % 2 ? ($i + 1) * $bh - 0.80 : $i * $bh + 0.80}]
    rect m2 [expr {$bw - 0.1}] [expr {$yw - 0.13}] [expr {$xs + 0.16}] [expr {$yw + 0.13}]
    via1 $xs $yw
}
for {set i 1} {$i < 16} {incr i 2} {
    rect m1 $bw [expr {$i * $bh - $rail}] $xs [expr {$i * $bh + $rail}]
}

# SLICE AND REPLICA ROWS
# The replica row repeats the slice's head, sense and master cells in the same order and
# orientation, with the select and strobe gates tied the way a slice holds them before
# STROBE: the RBL_R gate on, the RBLD gate off, the master's input gate open.
lassign [size head] hw rh
set yv [expr {$rh - $rail}]
proc slice_cells {names} {
    set x 0.0
    set at {}
    foreach n $names {
        put $n $x 0
        lappend at $x
        set x [expr {$x + [lindex [size $n] 0]}]
    }
    return [list $x $at]
}

load colslice
lassign [slice_cells {head sense head master strobe drive slave qdrive}] csw csx
lassign $csx cs_head0 cs_sense cs_head1 cs_master cs_strobe cs_drive cs_slave cs_qdrive

load reprow
lassign [slice_cells {head sense head master}] rw rx
lassign $rx rr_head0 rr_sense rr_head1 rr_master
set gap 1.5
set rr_entry [expr {$rw + $gap}]
put entry $rr_entry 0
set rw [expr {$rr_entry + [lindex [size entry] 0]}]
rect m1 0 0 $rw $rail
rect m1 0 $yv $rw $rh
# master input gate held open and its feedback off (STB and STBFD to VDD, STBF and STBB to
# VSS), and MB carried to the entry buffer
set xe [expr {$rr_entry - $gap}]
rect m2 $xe [expr {4.16 - 0.13}] [expr {$xe + 0.46}] [expr {4.16 + 0.13}]
via1 [expr {$xe + 0.3}] 4.16
rect m2 $xe [expr {2.72 - 0.13}] [expr {$xe + 0.46}] [expr {2.72 + 0.13}]
via1 [expr {$xe + 0.3}] 2.72
rect m1 [expr {$xe + 0.185}] 2.72 [expr {$xe + 0.415}] [expr {$rh - 0.1}]
rect m1 [expr {$xe + 0.785}] 0.1 [expr {$xe + 1.015}] 3.68
rect m2 $xe [expr {3.20 - 0.13}] [expr {$xe + 0.96}] [expr {3.20 + 0.13}]
via1 [expr {$xe + 0.9}] 3.20
rect m2 $xe [expr {3.68 - 0.13}] [expr {$xe + 0.96}] [expr {3.68 + 0.13}]
via1 [expr {$xe + 0.9}] 3.68
rect m2 $xe [expr {5.12 - 0.13}] $rr_entry [expr {5.12 + 0.13}]
# select gates: SEL0 and SEL1B to VDD, SEL0B and SEL1 to VSS
foreach lane {0 1 4 5} net {VDD VSS VDD VSS} {
    set x [expr {$rr_sense + [at sense lane:$lane]}]
    set y [expr {$net eq "VDD" ? $rh - $rail / 2.0 : $rail / 2.0}]
    rect m3 [expr {$x - 0.205}] [expr {min($y, 2.72)}] [expr {$x + 0.205}] [expr {max($y, 2.72)}]
    stack $x $y
}

# REPLICA
# The replica row sits under its column. RBL_R drops from the column to the first head
# through a jog under the column.
load replica
put reprow 0 0
set ycol [expr {$rh + 2.0}]
put repcol 0 $ycol
set xh [expr {$rr_head0 + [at head left:0]}]
set yj [expr {$rh + 1.0}]
rect m3 [expr {$xh - 0.205}] 4.64 [expr {$xh + 0.205}] [expr {$yj + 0.205}]
rect m3 [expr {min($xh, $xrbl) - 0.205}] [expr {$yj - 0.205}] [expr {max($xh, $xrbl) + 0.205}] [expr {$yj + 0.205}]
rect m3 [expr {$xrbl - 0.205}] [expr {$yj - 0.205}] [expr {$xrbl + 0.205}] [expr {$ycol + 0.3}]

# DELAY LINE
# Sixteen stages abutted, the SAE buffer after them, and the code decoder under an
# eight-line bus that carries PLB0-3 and PHB0-3 to the stages.
load delayline
lassign [size declow] dlw
lassign [size dechigh] dhw
lassign [size stage] sw
set ybus [expr {$rh + 0.9}]
set pitch 0.5
set ydl [expr {$ybus + 7 * $pitch + 0.9}]
# The decoder is slid along the line until none of its outputs rises under a stage's
# drop to a lower bus line.
set drops {}
for {set k 0} {$k < 16} {incr k} {
    lappend drops [list [expr {$k * $sw + [at stage lane:0]}] [expr {3 - $k % 4}]]
    lappend drops [list [expr {$k * $sw + [at stage lane:1]}] [expr {7 - $k / 4}]]
}
for {set xd 0.0} {$xd < $sw} {set xd [expr {$xd + 0.05}]} {
    set clear 1
    foreach half {declow dechigh} x0 [list $xd [expr {$xd + $dlw}]] base {0 4} {
        foreach j {0 1 2 3} {
            set x [expr {$x0 + [at $half right:[expr {3 + 2 * $j}]]}]
            foreach d $drops {
                if {abs([lindex $d 0] - $x) < 0.8 && [lindex $d 1] <= $base + $j + 1} { set clear 0 }
            }
        }
    }
    if {$clear} { break }
}
put declow $xd 0
put dechigh [expr {$xd + $dlw}] 0
for {set k 0} {$k < 16} {incr k} {
    put stage [expr {$k * $sw}] $ydl
}
put saebuf [expr {16 * $sw}] $ydl
set dw [expr {16 * $sw + [lindex [size saebuf] 0]}]
# first stage: no earlier tap
set yp [expr {$ydl + 4.64}]
rect m2 -0.33 [expr {$yp - 0.13}] 0.1 [expr {$yp + 0.13}]
via1 -0.2 $yp
rect m1 -0.315 [expr {$ydl + 0.1}] -0.085 $yp
rect m1 -0.4 $ydl 0 [expr {$ydl + $rail}]
# bus: line j of PLB, 4 + i of PHB
array set span {}
for {set k 0} {$k < 16} {incr k} {
    set j [expr {3 - $k % 4}]
    set i [expr {3 - $k / 4}]
    foreach lane {0 1} line [list $j [expr {4 + $i}]] {
        set x [expr {$k * $sw + [at stage lane:$lane]}]
        set y [expr {$ybus + $line * $pitch}]
        run3 bus$line $x $y [expr {$ydl + 2.72}]
        via2 $x $y
        lappend span($line) $x
    }
}
foreach half {declow dechigh} x0 [list $xd [expr {$xd + $dlw}]] base {0 4} {
    foreach j {0 1 2 3} {
        set x [expr {$x0 + [at $half right:[expr {3 + 2 * $j}]]}]
        set y [expr {$ybus + ($base + $j) * $pitch}]
        run3 bus[expr {$base + $j}] $x 3.20 $y
        via2 $x $y
        lappend span([expr {$base + $j}]) $x
    }
}
for {set line 0} {$line < 8} {incr line} {
    set y [expr {$ybus + $line * $pitch}]
    rect m2 [expr {[tcl::mathfunc::min {*}$span($line)] - 0.2}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$span($line)] + 0.2}] [expr {$y + 0.13}]
}

# CORE
# The delay line is at the bottom, and the replica and the bit-0 slice sit side by side
# above it. VSS comes in on a metal 1 strap and VDD on a metal 3 strap, both left of the
# rows. The replica sits at the left end, where START drops to the delay line about
# 4.8 um clear of the nearest code drop.
load core
set ycs [expr {$ydl + $rh + 1.2}]
set yrep $ycs
set xc [expr {$rw + 2.0}]
put delayline 0 0
put replica 0 $yrep
put colslice $xc $ycs
rect m1 0 $ycs $xc [expr {$ycs + $rail}]
rect m1 0 [expr {$ycs + $rh - $rail}] $xc [expr {$ycs + $rh}]

set rails {}
rails $xd 0 [expr {$dlw + $dhw}] $rh
rails 0 $ydl $dw $rh
rails 0 $ycs [expr {$xc + $csw}] $rh
for {set j 0} {$j <= 16} {incr j} {
    set y [expr {$yrep + $ycol + $j * $bh}]
    set y1 [expr {$j == 0 ? $y : $y - $rail}]
    set y2 [expr {$j == 16 ? $y : $y + $rail}]
    lappend rails [list [expr {$j % 2 ? "VDD" : "VSS"}] $y1 $y2 0 $bw]
}
set top [expr {$yrep + $ycol + 16 * $bh}]
set xvss -2.2
set xvdd -1.3
rect m1 $xvss 0 [expr {$xvss + 0.5}] $top
rect m3 $xvdd 0 [expr {$xvdd + 0.6}] $top
foreach r $rails {
    lassign $r net y1 y2 x1 x2
    if {$net eq "VSS"} {
        rect m1 $xvss $y1 $x1 $y2
    } else {
        rect m1 $xvdd $y1 $x1 $y2
        stack [expr {$xvdd + 0.3}] [expr {($y1 + $y2) / 2.0}]
    }
}

# landings already drawn in the slice, kept clear of the runs below
foreach {net cell x key y} {
    RBL0 head $cs_head0 left:0 4.64
    RBL1 head $cs_head1 left:0 4.64
    SEL0 sense $cs_sense lane:0 2.72
    SEL0B sense $cs_sense lane:1 2.72
    SEL1B sense $cs_sense lane:4 2.72
    SEL1 sense $cs_sense lane:5 2.72
    STROBE strobe $cs_strobe lane:0 4.64
    Q qdrive $cs_qdrive left:0 4.16
} {
    set px [expr {$xc + [set [string trimleft $x \$]] + [at $cell $key]}]
    set py [expr {$ycs + $y}]
    lappend runs [list $net $px $py $py]
    set port($net) [list m3 $px $py]
}

# PRE_B from the replica row's precharge track across to the slice's, over cells that
# have no metal 2 at that height
set y [expr {$ycs + 0.80}]
rect m2 $rr_master [expr {$y - 0.13}] $xc [expr {$y + 0.13}]
set port(PRE_B) [list m2 [expr {$xc - 0.5}] $y]

# START from the entry buffer down to the delay line
set x [expr {$rr_entry + [at entry left:0]}]
rect m3 [expr {$x - 0.205}] [expr {$ydl + 2.90}] [expr {$x + 0.205}] [expr {$yrep + 3.02}]
via2 $x [expr {$ydl + 3.20}]

# STROBE from its driver at the end of the delay line to the slice's strobe buffer, on
# metal 2 in the space between the two rows
set x1 [expr {16 * $sw + [at saebuf left:2]}]
set x2 [expr {$xc + $cs_strobe + [at strobe lane:0]}]
set yg [expr {$ydl + $rh + 0.6}]
run3 STROBE $x1 [expr {$ydl + 4.16}] $yg
run3 STROBE $x2 $yg [expr {$ycs + 4.64}]
via2 $x1 $yg
via2 $x2 $yg
rect m2 $x2 [expr {$yg - 0.14}] $x1 [expr {$yg + 0.14}]

# PORTS
set port(RWL_R) [list m3 $xrwl [expr {$top - 1.0}]]
set port(RBL_R) [list m3 $xrbl [expr {$top - 1.0}]]
set port(ACTIVE) [list m2 0.1 [expr {$ydl + 0.80}]]
set port(SAE) [list m3 [expr {16 * $sw + [at saebuf left:6]}] [expr {$ydl + 5.12}]]
set port(RDQ) [list m3 [expr {16 * $sw + [at saebuf lane:0]}] [expr {$ydl + 2.72}]]
set port(TRIM0) [list m3 [expr {$xd + [at declow lane:0]}] 0.80]
set port(TRIM1) [list m3 [expr {$xd + [at declow lane:1]}] 1.28]
set port(TRIM2) [list m3 [expr {$xd + $dlw + [at dechigh lane:0]}] 0.80]
set port(TRIM3) [list m3 [expr {$xd + $dlw + [at dechigh lane:1]}] 1.28]
set port(VDD) [list m3 [expr {$xvdd + 0.3}] [expr {$top / 2.0}]]
set port(VSS) [list m1 [expr {$xvss + 0.25}] [expr {$top / 2.0}]]

# Every port of the schematic's core gets its label, and a port the layout lacks stops
# the build.
set source [open cells/core.sp]
set names {}
while {[gets $source line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+core\s+(.*)$} $line -> names]} { break }
}
close $source
if {$names eq ""} { error "no core subcircuit in cells/core.sp" }
foreach name $names {
    if {![info exists port($name)]} { error "port $name is not drawn" }
    lassign $port($name) layer x y
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
}

# OUTPUT
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
