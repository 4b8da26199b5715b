# OTA layout

drc off
units internal
puts "ota: drawing devices"
file mkdir build/layout/ota
foreach old [glob -nocomplain build/layout/ota/*.mag] { file delete $old }
cd build/layout/ota

# snap to the 5 nm grid
proc grid {value} { expr {round($value * 200) / 200.0} }

# geometry, metal3 kept for the passives' stubs
set shapes {}
proc rect {layer net x1 y1 x2 y2} {
    global shapes
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$net ne ""} { lappend shapes [list $layer $net $x1 $y1 $x2 $y2] }
}
proc spot {x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
}

# cuts from metal lo up to metal hi, with square pads
proc stack {net x y lo hi {pad 0.5}} {
    set h [expr {$pad / 2}]
    for {set n $lo} {$n <= $hi} {incr n} {
        if {$n == 1} {
            rect m1 $net [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
        } else {
            rect m$n $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
    for {set n $lo} {$n < $hi} {incr n} {
        spot $x $y
        paint via$n
    }
}

# tracks
array set track {}
array set span {}
proc tracks {side x0 direction nets} {
    global track
    set x $x0
    foreach {net width} $nets {
        set track($side,$net) [list [grid [expr {$x + $direction * $width / 2}]] $width]
        set x [expr {$x + $direction * ($width + 0.5)}]
    }
    return $x
}
proc reach {side net y} {
    global track span
    lassign $track($side,$net) x
    if {[info exists span($side,$net)]} {
        lassign $span($side,$net) low high
        set span($side,$net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set span($side,$net) [list $y $y]
    }
    return $x
}

# devices
# Gates are contacted on top only, and the source and drain vias stop short of the gate bar: at
# full length the metal2 columns come within 0.1 um of the bar's metal2 (M2.b).
array set drawn {}
proc mos {type nf w l} {
    global drawn
    set name [string map {. p} "${type}_${nf}x${w}_$l"]
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        load $name
        set multi [expr {$nf > 1}]
        set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf guard 0 \
            topc 1 botc 0 doports 0 viasrc 80 viadrn 80 conn_gates $multi viagate [expr {$multi * 100}]]]
        sg13g2::${type}_draw [sg13g2::${type}_check $params]
        save $name
        load ota
    }
    return $name
}
# Place a device by the centre of its active area, which sits 0.095 um below the cell's origin
# when only the top gate contact is drawn.
proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [grid $x]um [grid [expr {$y - 0.095}]]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid [expr {$y + 0.095}]]um
    }
}

# column nets
proc alternate {nf even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return $nets
}
proc interleave {nf drains source} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $source : [lindex $drains [expr {$k / 2 % [llength $drains]}]]}]
    }
    return $nets
}

# group of devices: pieces {type nf w l x y cols gate ?flip?}, metal3 rails {net y side} that go
# out to the tracks on side L, R, B (both) or - (none), and tap rings {kind net x1 y1 x2 y2}
proc group {pieces rails rings} {
    set ends {}
    foreach rail $rails { lappend ends {} }

    # nearest rail of a net, on the side that the terminal faces: beside or below a column, above a
    # gate (the other way round for a turned-over piece)
    set nearest {{net y up limit} {
        upvar rails rails
        set best -1
        set gap 1e9
        set n 0
        foreach rail $rails {
            lassign $rail name at
            set ahead [expr {$up * ($at - $y)}]
            if {$name eq $net && $ahead <= $limit && abs($at - $y) < $gap} {
                set best $n
                set gap [expr {abs($at - $y)}]
            }
            incr n
        }
        if {$best < 0} { error "no rail for $net near $y" }
        return $best
    }}

    foreach piece $pieces {
        lassign $piece type nf w l x y cols gate flip
        set w [expr {double($w)}]
        if {$flip eq ""} { set flip 0 }
        set up [expr {$flip ? -1 : 1}]
        place [mos $type $nf $w $l] $x $y $flip
        set pitch [expr {$l + 0.38}]
        set reachable [expr {$w >= 3 ? 0.4 * $w - 0.25 : -1}]

        # source and drain columns
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $cols $k]
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set n [apply $nearest $net $y $up [expr {$w / 2}]]
            set ry [lindex $rails $n 1]
            if {abs($ry - $y) > $reachable} {
                rect m2 $net [expr {$cx - 0.1}] $y [expr {$cx + 0.1}] [expr {$ry + ($ry > $y ? 0.15 : -0.15)}]
            }
            spot $cx $ry
            sg13g2::via2_draw
            lset ends $n [concat [lindex $ends $n] $cx]
        }

        # gate
        set bar [expr {$y + $up * ($w / 2 + 0.22)}]
        set n [apply $nearest $gate $bar [expr {-$up}] 0.01]
        set ry [lindex $rails $n 1]
        if {$nf == 1} {
            rect m1 $gate [expr {$x - 0.105}] $bar [expr {$x + 0.105}] [expr {$bar + $up * 0.55}]
            spot $x [expr {$bar + $up * 0.4}]
            paint via1
            rect m2 $gate [expr {$x - 0.1}] [expr {$bar + $up * 0.25}] [expr {$x + 0.1}] [expr {$ry + $up * 0.15}]
            spot $x $ry
            sg13g2::via2_draw
            lset ends $n [concat [lindex $ends $n] $x]
        } else {
            for {set j 0} {$j < $nf} {incr j} {
                set fx [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
                if {abs($ry - $bar) > 0.01} {
                    if {$j != 0 && $j != $nf - 1} continue
                    rect m2 $gate [expr {$fx - 0.1}] $bar [expr {$fx + 0.1}] [expr {$ry + $up * 0.15}]
                }
                spot $fx $ry
                sg13g2::via2_draw
                lset ends $n [concat [lindex $ends $n] $fx]
            }
        }
    }

    # rings, tied where their net's rail crosses each side
    foreach ring $rings {
        lassign $ring kind net x1 y1 x2 y2
        box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        if {$kind eq "n"} { sg13g2::subconn_guard_draw } else { sg13g2::nwell_draw }
        set n [apply $nearest $net [expr {($y1 + $y2) / 2}] 1 1e6]
        set ry [lindex $rails $n 1]
        foreach sx [list $x1 $x2] {
            stack $net $sx $ry 1 3
            lset ends $n [concat [lindex $ends $n] $sx]
        }
    }

    # rails out to their tracks
    set n 0
    foreach rail $rails {
        lassign $rail net ry side
        set xs [lindex $ends $n]
        if {$side in {L B}} { lappend xs [set tx [reach L $net $ry]]; spot $tx $ry; sg13g2::via3_draw }
        if {$side in {R B}} { lappend xs [set tx [reach R $net $ry]]; spot $tx $ry; sg13g2::via3_draw }
        if {[llength $xs] == 0} { error "rail $net at $ry has nothing on it" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect m3 $net $x1 [expr {$ry - 0.2}] $x2 [expr {$ry + 0.2}]
        set ::railbox($net) [list $x1 $ry $x2 $ry]
        incr n
    }
}

# ring round pieces, from the outer columns' actives and the given heights
proc around {pieces low high} {
    set left 1e9
    set right -1e9
    foreach piece $pieces {
        lassign $piece type nf w l x
        set half [expr {$nf * ($l + 0.38) / 2 + 0.15}]
        set left [expr {min($left, $x - $half)}]
        set right [expr {max($right, $x + $half)}]
    }
    list [expr {$left - 0.7}] $low [expr {$right + 0.7}] $high
}

# row of devices 5 um wide or less, rails given as offsets from its centre
proc row {y kind ringnet pieces rails} {
    set placed {}
    foreach piece $pieces {
        lassign $piece type nf w l x cols gate
        lappend placed [list $type $nf $w $l $x $y $cols $gate]
    }
    set absolute {}
    set high 2.72
    foreach rail $rails {
        lassign $rail net at side
        lappend absolute [list $net [expr {$y + $at}] $side]
        set high [expr {max($high, $at)}]
    }
    set box [around $pieces [expr {$y - 3.3}] [expr {$y + $high + 0.8}]]
    group $placed $absolute [list [concat $kind $ringnet $box]]
    return $box
}

load ota

# tracks, from the rows outwards
set outer(L) [tracks L -32.5 -1 {vss 1.5 fp 0.4 pcp 0.4 s6p 0.4 o1p 0.4 outp 0.4 ctrl 0.4 vcm 0.4 rap 0.4 rbp 0.4 vbp 0.4 vb7 0.4 czp 0.4 vdd 1.5}]
set outer(R) [tracks R 32.5 1 {vss 1.5 fn 0.4 pcn 0.4 s6n 0.4 tail 0.4 vbpc 0.4 pcm 0.4 vbn 0.4 o1n 0.4 outn 0.4 ctrl 0.4 ran 0.4 rbn 0.4 vbnc 0.4 vb8 0.4 czn 0.4 phi1 0.4 phi1b 0.4 vdd 1.5}]

# rows, top to bottom; each row's centre sits below the last ring by the gap given
proc next {box gap high} { expr {[lindex $box 1] - $gap - $high - 0.8} }
proc piece {type nf l x cols gate {w 5}} { list $type $nf $w $l $x $cols $gate }
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
puts "ota: drawing rows"

# tail source and cascode
set y 0
set box [row $y p vdd [list \
    [piece $pmos 24 1 -11.39 [alternate 24 tc vdd] vbp] \
    [piece $pmos 24 0.5 17.39 [alternate 24 tail tc] vbpc]] \
    {{vdd 1.2 B} {tc 0 -} {tail -1.2 R} {vbp 2.72 L} {vbpc 2.72 R}}]
set top [lindex $box 3]

# input pair, common centroid with dummies, in its own well on the tail
set y [next $box 3.4 4.32]
set box [row $y p tail [list \
    [piece $pmos 2 0.3 -12.09 [alternate 2 tail tail] tail] \
    [piece $pmos 6 0.3 -8.07 [alternate 6 fp tail] inp] \
    [piece $pmos 6 0.3 -2.69 [alternate 6 fn tail] inn] \
    [piece $pmos 6 0.3 2.69 [alternate 6 fn tail] inn] \
    [piece $pmos 6 0.3 8.07 [alternate 6 fp tail] inp] \
    [piece $pmos 2 0.3 12.09 [alternate 2 tail tail] tail]] \
    {{fp 1.0 L} {tail 0 R} {fn -1.0 R} {tail 2.72 R} {inp 3.62 -} {inn 4.32 -}}]

# PMOS load: fixed part interdigitated, CMFB part, CMFB diode
set y [next $box 3.4 3.62]
set box [row $y p vdd [list \
    [piece $pmos 2 0.5 -8 {pcp vdd pcn} pcm] \
    [piece $pmos 6 1 0 [interleave 6 {pcp pcn} vdd] vbp] \
    [piece $pmos 2 0.5 8 {pcm vdd pcm} pcm]] \
    {{vdd 1.2 B} {pcp 0.4 L} {pcn -0.4 R} {pcm -1.2 R} {vbp 2.72 L} {pcm 3.62 R}}]

# PMOS cascodes ABBA, and between them the PMOS half of the first-stage short
set y [next $box 1.6 3.62]
set box [row $y p vdd [list \
    [piece $pmos 2 0.5 -5.26 {o1p pcp o1p} vbpc] \
    [piece $pmos 2 0.5 -2.2 {o1n pcn o1n} vbpc] \
    [piece $pmos 1 0.13 0 {o1p o1n} phi1b 3] \
    [piece $pmos 2 0.5 2.2 {o1n pcn o1n} vbpc] \
    [piece $pmos 2 0.5 5.26 {o1p pcp o1p} vbpc]] \
    {{o1p 1.5 L} {pcp 0.75 L} {vdd 0 B} {pcn -0.75 R} {o1n -1.5 R} {vbpc 2.72 R} {phi1b 3.62 R}}]

# NMOS cascodes ABBA, and between them the NMOS half of the first-stage short
set y [next $box 2.4 3.62]
set box [row $y n vss [list \
    [piece $nmos 3 1 -8.84 [alternate 3 o1p fp] vbnc] \
    [piece $nmos 3 1 -3.4 [alternate 3 o1n fn] vbnc] \
    [piece $nmos 1 0.13 0 {o1p o1n} phi1 3] \
    [piece $nmos 3 1 3.4 [alternate 3 o1n fn] vbnc] \
    [piece $nmos 3 1 8.84 [alternate 3 o1p fp] vbnc]] \
    {{o1p 1.5 L} {fp 0.75 L} {vss 0 B} {fn -0.75 R} {o1n -1.5 R} {vbnc 2.72 R} {phi1 3.62 R}}]

# second-stage inputs, CMFB sense device and its cascode
set y [next $box 1.4 3.5]
set box [row $y n vss [list \
    [piece $nmos 3 2 -12 [alternate 3 csd vss] ctrl] \
    [piece $nmos 3 0.5 -3 [alternate 3 s6p vss] o1p 4.33] \
    [piece $nmos 3 0.5 3 [alternate 3 s6n vss] o1n 4.33] \
    [piece $nmos 5 1 12 [alternate 5 pcm csd] vbnc 4.5]] \
    {{s6p 1.5 L} {vss 0.75 B} {csd 0 -} {pcm -0.75 R} {s6n -1.5 R} {ctrl 2.72 L} {vbnc 2.47 R} {o1p 3.5 L} {o1n 3.5 R}}]

# folding sinks interdigitated, two rows in opposite order
foreach order {{fp fn} {fn fp}} {
    set y [next $box 1.4 2.72]
    set box [row $y n vss [list [piece $nmos 16 2 0 [interleave 16 $order vss] vbn]] \
        {{fp 1.2 L} {vss 0 B} {fn -1.2 R} {vbn 2.72 R}}]
}

# second-stage cascodes ABBA
set y [next $box 1.4 2.72]
set box [row $y n vss [list \
    [piece $nmos 16 0.5 -23.07 [alternate 16 outp s6p] vb8] \
    [piece $nmos 16 0.5 -7.69 [alternate 16 outn s6n] vb8] \
    [piece $nmos 16 0.5 7.69 [alternate 16 outn s6n] vb8] \
    [piece $nmos 16 0.5 23.07 [alternate 16 outp s6p] vb8]] \
    {{outp 1.5 L} {s6p 0.75 L} {vss 0 B} {s6n -0.75 R} {outn -1.5 R} {vb8 2.72 R}}]

# output sources interdigitated, two rows in opposite order
set gap 2.4
foreach order {{outp outn} {outn outp}} {
    set y [next $box $gap 2.72]
    set box [row $y p vdd [list [piece $pmos 40 1 0 [interleave 40 $order vdd] vb7]] \
        {{outp 1.2 L} {vdd 0 B} {outn -1.2 R} {vb7 2.72 L}}]
    set gap 1.6
}

# transmission gates: NMOS above a shared channel, PMOS turned over below it. The PMOS halves of
# the TGs to the outputs and to vcm sit in wells of their own, tied to those nets.
set y [expr {[lindex $box 1] - 2.4 - 12.4}]
set gates {
    {-15.7 outp rap phi1 2 3 2 3 outp} {-10.1 rap vcm phi2 2 3 2 3 vcm}
    {-4.8 ctrl rbp phi1 1 3 1 1 vdd} {-2.4 rbp vbn phi2 1 3 1 1 vdd}
    {2.4 vbn rbn phi2 1 3 1 1 vdd} {4.8 rbn ctrl phi1 1 3 1 1 vdd}
    {10.1 vcm ran phi2 2 3 2 3 vcm} {15.7 ran outn phi1 2 3 2 3 outn}
}
set pieces {}
set wells {}
foreach gate $gates {
    lassign $gate x a b clock nfn wn nfp wp well
    set cols [lrange [list $a $b $a] 0 $nfn]
    lappend pieces [list $nmos $nfn $wn 0.13 $x [expr {$y + 6.2}] $cols $clock]
    set pmos_piece [list $pmos $nfp $wp 0.13 $x [expr {$y - 6.2}] $cols ${clock}b 1]
    lappend pieces $pmos_piece
    if {[llength $wells] && [lindex $wells end 0] eq $well} {
        lset wells end 1 [concat [lindex $wells end 1] [list $pmos_piece]]
    } else {
        lappend wells [list $well [list $pmos_piece]]
    }
}
set rails {}
set at 2.6
foreach {net side} {outp L rap L vcm L ctrl B rbp L vbn R rbn R ran R outn R} {
    lappend rails [list $net [expr {$y + $at}] $side]
    set at [expr {$at - 0.65}]
}
foreach {net at side} {phi1 9.0 R phi2 9.7 - vss 10.4 B phi1b -9.0 R phi2b -9.7 - vdd -10.4 B \
        vcm -11.1 L outp -11.8 L outn -11.8 R} {
    lappend rails [list $net [expr {$y + $at}] $side]
}
lassign [around $pieces 0 0] x1 - x2
set rings [list [list n vss $x1 [expr {$y + 3.9}] $x2 [expr {$y + 11.0}]]]
foreach well $wells {
    lassign $well net members
    lassign [around $members [expr {$y - 12.4}] [expr {$y - 3.9}]] x1 y1 x2 y2
    lappend rings [list p $net $x1 $y1 $x2 $y2]
}
group $pieces $rails $rings
set bottom [expr {$y - 12.4}]

# passives
puts "ota: drawing passives"

# metal2 from a terminal to its net's track, cut up where no rail is in the way
proc stub {side net x y} {
    global shapes
    set tx [reach $side $net $y]
    set at $y
    foreach step {0 0.3 -0.3 0.6 -0.6 0.9 -0.9 1.2 -1.2 1.5 -1.5 1.8 -1.8 2.1 -2.1} {
        set at [expr {$y + $step}]
        set clear 1
        foreach shape $shapes {
            lassign $shape layer other x1 y1 x2 y2
            if {$layer ne "m3"} continue
            if {$x1 < $tx + 0.5 && $x2 > $tx - 0.5 && $y1 < $at + 0.5 && $y2 > $at - 0.5} { set clear 0; break }
        }
        if {$clear} break
    }
    reach $side $net $at
    set beyond [expr {$tx + ($tx > $x ? 0.25 : -0.25)}]
    rect m2 $net $x [expr {$y - 0.15}] $beyond [expr {$y + 0.15}]
    if {$at != $y} {
        rect m2 $net [expr {$tx - 0.25}] [expr {$y + ($at > $y ? -0.15 : 0.15)}] [expr {$tx + 0.25}] $at
    }
    stack $net $tx $at 2 4
}

# MIM capacitor beside the tracks: bottom plate by a metal5 tab, top plate by a TopMetal1 strap
proc cap {side edge y size top bottom} {
    global drawn
    set size [expr {double($size)}]
    set name cmim_[string map {. p} [format %g $size]]
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        load $name
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size guard 0 doports 0]]
        save $name
        load ota
    }
    set inward [expr {$side eq "L" ? 1 : -1}]
    set centre [expr {$edge - $inward * ($size / 2 + 0.6)}]
    place $name $centre [expr {$y - 0.095}]
    set low [expr {$y - $size / 4}]
    set high [expr {$y + $size / 4}]
    set tab [expr {$edge + $inward * 0.5}]
    rect m5 $bottom [expr {$edge - $inward * 0.5}] [expr {$low - 0.5}] [expr {$edge + $inward * 1.0}] [expr {$low + 0.5}]
    stack $bottom $tab $low 2 5
    stub $side $bottom $tab $low
    set via [expr {$edge + $inward * 1.6}]
    rect m6 $top [expr {$edge - $inward * 2.0}] [expr {$high - 1.0}] [expr {$edge + $inward * 2.6}] [expr {$high + 1.0}]
    box values [grid [expr {$via - 0.31}]]um [grid [expr {$high - 0.31}]]um [grid [expr {$via + 0.31}]]um [grid [expr {$high + 0.31}]]um
    sg13g2::via5_draw
    stack $top $via $high 2 5
    stub $side $top $via $high
    return [expr {$y - $size / 2 - 0.6}]
}

# rppd in straight segments joined in series on metal2
proc resistor {side edge top w l count a b} {
    global drawn
    set l [expr {double($l)}]
    set name rppd_${count}x[string map {. p} $w]_[string map {. p} [format %g $l]]
    set pitch [expr {$w + 0.48}]
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        load $name
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx $count guard 0 bar 0 doports 0]]
        # Magic leaves EXTBlock out of its GDS for rppd; a mask hint over the whole resistor puts it in.
        units microns
        select top cell
        lassign [box values] x1 y1 x2 y2
        property MASKHINTS_EXTBLOCK "[expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]"
        units internal
        save $name
        load ota
    }
    set inward [expr {$side eq "L" ? 1 : -1}]
    set centre [expr {$edge - $inward * (0.6 + ($count - 1) * $pitch / 2)}]
    set y [expr {$top - $l / 2 - 1.5}]
    place $name $centre [expr {$y - 0.095}]
    set end [expr {$l / 2 + 0.24}]
    set half [expr {$w > 0.5 ? 0.43 : 0.18}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set ey [expr {$i % 2 ? $y - $end : $y + $end}]
        set xa [expr {$centre + ($i - ($count - 1) / 2.0) * $pitch}]
        rect m2 $a [expr {$xa - $half}] [expr {$ey - 0.185}] [expr {$xa + $pitch + $half}] [expr {$ey + 0.185}]
    }

    # first segment's bottom end and last segment's free end
    set first [expr {$centre - ($count - 1) / 2.0 * $pitch}]
    set last [expr {$centre + ($count - 1) / 2.0 * $pitch}]
    set lastend [expr {$count % 2 ? $y + $end : $y - $end}]
    if {$side eq "L"} {
        rect m2 $a [expr {$first - 0.15}] [expr {$y - $end}] [expr {$first + 0.15}] [expr {$y - $end - 1.0}]
        stub L $a $first [expr {$y - $end - 1.0}]
        stub L $b $last $lastend
    } else {
        stub R $a $first [expr {$y - $end}]
        rect m2 $b [expr {$last - 0.15}] $lastend [expr {$last + 0.15}] [expr {$lastend + 1.0}]
        stub R $b $last [expr {$lastend + 1.0}]
    }
    return [expr {$y - $end - 1.5}]
}

# each side: filter cap of the output gate line, Miller zero resistor and cap, the gate line's
# filter resistor, CMFB sense and refresh caps
foreach {side p bias gateline filtertop filterbottom} {L p vbp vb7 vdd vb7 R n vbnc vb8 vb8 vss} {
    set edge [expr {$outer($side) + ($side eq "L" ? -2.0 : 2.0)}]
    set y [cap $side $edge [expr {$top - 13.6}] 26 $filtertop $filterbottom]
    set y [resistor $side $edge [expr {$y - 2}] 1 12 1 o1$p cz$p]
    set y [cap $side $edge [expr {$y - 10.6}] 14 cz$p out$p]
    set y [resistor $side $edge [expr {$y - 3}] 0.5 35 11 $bias $gateline]
    set y [cap $side $edge [expr {$y - 8.1}] 9 ctrl out$p]
    set y [cap $side $edge [expr {$y - 8.1}] 9 rb$p ra$p]
}

# tracks, labelled with their nets
puts "ota: drawing tracks"
foreach key [array names span] {
    lassign [split $key ,] side net
    lassign $track($key) x width
    lassign $span($key) low high
    rect m4 $net [expr {$x - $width / 2}] [expr {$low - 0.3}] [expr {$x + $width / 2}] [expr {$high + 0.3}]
    set labelled($net) [list $x [expr {($low + $high) / 2}] m4]
}
foreach net [array names railbox] {
    if {![info exists labelled($net)]} {
        lassign $railbox($net) x1 y x2
        set labelled($net) [list [expr {($x1 + $x2) / 2}] $y m3]
    }
}
# The ports are labelled, and so are the inner nets that the benches reach (ctrl, pcm, o1p, o1n).
foreach net {inp inn outp outn vcm phi1 phi1b phi2 phi2b vbp vbpc vbnc vbn vdd vss ctrl pcm o1p o1n} {
    lassign $labelled($net) x y layer
    spot $x $y
    label $net c $layer
    if {$net ni {ctrl pcm o1p o1n}} {
        select area label
        port make
        select clear
    }
}

# write the cell
load ota
save ota
gds write ../ota.gds
puts "ota: wrote build/layout/ota.gds"

# Extract it flat for the simulations, each device's fingers merged into one line (M), so that the
# decks evaluate one PSP model a transistor rather than one a finger. Junction areas are shared out
# among the devices on a node (-d), as the unmerged extraction gives them.
flatten ota_flat
load ota_flat
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -d -o ota_flat.spice
set file [open ota_flat.spice]
set netlist [read $file]
close $file
set netlist [regsub -all {\n\+} [regsub -all {ota_flat} $netlist ota] ""]

# Give ngspice a DC path from nodes that hold only capacitance (the bodies of the rppd segments).
# 1 Gohm, not more: with 1e15 ohm the loop bench's operating point stops on a singular matrix at
# ss_cold.
set tied {}
set loose {}
foreach line [split $netlist \n] {
    if {[regexp {^(\.subckt|X)} $line]} { lappend tied {*}[lrange $line 1 end] }
    if {[regexp {^C} $line]} { lappend loose {*}[lrange $line 1 2] }
}
set ties {}
foreach node [lsort -unique $loose] {
    if {$node ni $tied} { lappend ties "Rfloat[llength $ties] $node 0 1e9" }
}
set file [open ../ota.spice w]
puts -nonewline $file [regsub {\.ends} $netlist "[join $ties \n]\n.ends"]
close $file
puts "ota: wrote build/layout/ota.spice"
quit -noprompt
