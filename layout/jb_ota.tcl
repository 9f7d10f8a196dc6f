drc off
snap internal
load jb_ota

# DRAWING HELPERS
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc grid {value} { expr {round($value / 0.005) * 0.005} }

set bus [dict create]
set columns {}

proc add_bus {net y x1 x2} {
    global bus
    dict lappend bus $net [list $y $x1 $x2]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# MOS ROWS
# An island is {kind w l regions gates}, with the n+1 source and drain nets and the n gate nets,
# each gate marked /t or /b for the bar above or below. A gate whose net equals both of its
# regions is a dummy and is tied to the outer region from its own pad.
array set layers {
    n    {ndiff ndc nfet}
    nlvt {ndiff ndc nfetlvt}
    p    {pdiff pdc pfet}
    plvt {pdiff pdc pfetlvt}
}
set sd 0.29
set bar_gap 0.34
set bar_h 0.33
set ring_margin 0.75
set min_half 20.0

proc gate_net {spec} { lindex [split $spec /] 0 }
proc gate_side {spec} {
    set parts [split $spec /]
    expr {[llength $parts] > 1 ? [lindex $parts 1] : "t"}
}

proc island_width {island} {
    global sd
    lassign $island kind w l regions gates
    expr {[llength $gates] * ($l + $sd) + $sd}
}

# Tracks are {net offset} pairs above the diffusion bottom. The row is centred on x = 0 and
# returns the centre line of its upper ring, which the next row shares.
proc row {name ring_y wmax islands tracks well rail {gap 1.0}} {
    global layers sd bar_gap bar_h ring_margin min_half

    set total [expr {-$gap}]
    foreach island $islands { set total [expr {$total + [island_width $island] + $gap}] }
    set x0 [grid [expr {-$total / 2.0}]]

    # vertical extent
    set low 0.0
    set high $wmax
    set has_bottom 0
    foreach island $islands {
        foreach spec [lindex $island 4] {
            if {[gate_side $spec] eq "b"} { set has_bottom 1 }
        }
    }
    if {$has_bottom} { set low [expr {-$bar_gap - $bar_h}] }
    set high [expr {$wmax + $bar_gap + $bar_h}]
    foreach track $tracks {
        set offset [lindex $track 1]
        if {$offset - 0.15 < $low} { set low [expr {$offset - 0.15}] }
        if {$offset + 0.15 > $high} { set high [expr {$offset + 0.15}] }
    }
    set y0 [grid [expr {$ring_y + $ring_margin - $low}]]
    set ring_top [grid [expr {$y0 + $high + $ring_margin}]]
    set ring_left [grid [expr {min($x0 - $ring_margin - 0.5, -$min_half)}]]
    set ring_right [grid [expr {max($x0 + $total + $ring_margin + 0.5, $min_half)}]]

    set track_y [dict create]
    foreach track $tracks {
        dict set track_y [lindex $track 0] [expr {$y0 + [lindex $track 1]}]
    }

    # islands
    set bars [dict create]
    set x $x0
    foreach island $islands {
        lassign $island kind w l regions gates
        lassign $layers($kind) diff contact channel
        set pitch [expr {$l + $sd}]
        set n [llength $gates]
        set y1 $y0
        set y2 [expr {$y0 + $w}]
        rect $diff $x $y1 [expr {$x + [island_width $island]}] $y2

        # gates
        for {set j 0} {$j < $n} {incr j} {
            set spec [lindex $gates $j]
            set net [gate_net $spec]
            set side [gate_side $spec]
            set gx [expr {$x + $sd + $j * $pitch}]
            if {$side eq "t"} {
                set yb [expr {$y0 + $wmax + $bar_gap}]
                rect poly $gx [expr {$y1 - 0.13}] [expr {$gx + $l}] [expr {$yb + $bar_h}]
            } else {
                set yb [expr {$y0 - $bar_gap - $bar_h}]
                rect poly $gx $yb [expr {$gx + $l}] [expr {$y2 + 0.13}]
            }
            rect $channel $gx $y1 [expr {$gx + $l}] $y2
            set left [lindex $regions $j]
            set right [lindex $regions [expr {$j + 1}]]
            if {$net eq $left && $net eq $right} {
                gate_pad $gx [expr {$gx + $l}] $yb
                tie $gx $l $yb [expr {$j == 0 ? $x + 0.145 : $x + $n * $pitch + 0.145}] $y1 $y2
                continue
            }
            dict lappend bars "$side $net" $gx [expr {$gx + $l}]
            if {$net eq $left} {
                tie $gx $l $yb [expr {$gx - 0.145}] $y1 $y2
            } elseif {$net eq $right} {
                tie $gx $l $yb [expr {$gx + $l + 0.145}] $y1 $y2
            }
        }

        # source and drain stripes
        for {set i 0} {$i <= $n} {incr i} {
            set net [lindex $regions $i]
            set xc [expr {$x + $i * $pitch + 0.145}]
            if {![dict exists $track_y $net]} { error "$name: no track for $net" }
            set ty [dict get $track_y $net]
            rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.06}] [expr {$xc + 0.085}] [expr {$y2 - 0.06}]
            rect li [expr {$xc - 0.085}] [expr {$y1 - 0.02}] [expr {$xc + 0.085}] [expr {$y2 + 0.02}]
            rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.06}] [expr {$xc + 0.085}] [expr {$y2 - 0.06}]
            rect m1 [expr {$xc - 0.115}] [expr {min($y1, $ty - 0.13)}] [expr {$xc + 0.115}] [expr {max($y2, $ty + 0.13)}]
            via1 $xc $ty
        }
        set x [expr {$x + [island_width $island] + $gap}]
    }

    # gate bars and their buses
    set sides [dict create]
    dict for {key spans} $bars { dict lappend sides [lindex $key 0] [lindex $key 1] }
    dict for {key spans} $bars {
        lassign $key side net
        set xs [tcl::mathfunc::min {*}$spans]
        set xe [tcl::mathfunc::max {*}$spans]
        set yb [expr {$side eq "t" ? $y0 + $wmax + $bar_gap : $y0 - $bar_gap - $bar_h}]
        gate_pad $xs $xe $yb
        set mid [expr {$yb + $bar_h / 2.0}]
        if {[llength [dict get $sides $side]] == 1} {
            add_bus $net $mid $ring_left $ring_right
        } else {
            add_bus $net $mid [expr {$xs - 0.1}] [expr {$xe + 0.1}]
        }
        rect via1 [expr {$xs + 0.03}] [expr {$mid - 0.13}] [expr {$xe - 0.03}] [expr {$mid + 0.13}]
    }

    # tracks, the rail tied to the ring
    dict for {net ty} $track_y {
        add_bus $net $ty [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}]
        if {$net eq $rail} {
            via1 $ring_left $ty
            via1 $ring_right $ty
        }
    }

    ring $well $ring_left $ring_y $ring_right $ring_top
    return $ring_top
}

# Dummy or diode tie to a neighbouring stripe
proc tie {gx l yb stripe y1 y2} {
    global bar_h
    set mid [expr {$yb + $bar_h / 2.0}]
    if {$stripe < $gx} {
        rect m1 [expr {$stripe - 0.115}] [expr {$mid - 0.145}] $gx [expr {$mid + 0.145}]
    } else {
        rect m1 [expr {$gx + $l}] [expr {$mid - 0.145}] [expr {$stripe + 0.115}] [expr {$mid + 0.145}]
    }
    rect m1 [expr {$stripe - 0.115}] [expr {min($mid, $y1)}] [expr {$stripe + 0.115}] [expr {max($mid, $y2)}]
}

# Poly head up to metal1
proc gate_pad {xs xe yb} {
    global bar_h
    if {$xe - $xs < 0.27} {
        set centre [expr {($xs + $xe) / 2.0}]
        set xs [expr {$centre - 0.135}]
        set xe [expr {$centre + 0.135}]
    }
    set yt [expr {$yb + $bar_h}]
    rect poly $xs $yb $xe $yt
    rect pc [expr {$xs + 0.05}] [expr {$yb + 0.08}] [expr {$xe - 0.05}] [expr {$yt - 0.08}]
    rect li [expr {$xs - 0.03}] [expr {$yb + 0.08}] [expr {$xe + 0.03}] [expr {$yt - 0.08}]
    rect mcon [expr {$xs + 0.05}] [expr {$yb + 0.08}] [expr {$xe - 0.05}] [expr {$yt - 0.08}]
    rect m1 [expr {$xs - 0.01}] [expr {$yb + 0.02}] [expr {$xe + 0.01}] [expr {$yt - 0.02}]
}

# GUARD RING
proc ring {well x1 y1 x2 y2} {
    if {$well eq "n"} {
        set tap nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    } else {
        set tap psd
        set contact psc
    }
    foreach {layer half end} [list $tap 0.205 0.205 $contact 0.085 0.085 li 0.085 0.165 mcon 0.085 0.085 m1 0.145 0.145] {
        rect $layer [expr {$x1 - $end}] [expr {$y1 - $half}] [expr {$x2 + $end}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $end}] [expr {$y2 - $half}] [expr {$x2 + $end}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $end}] [expr {$x1 + $half}] [expr {$y2 + $end}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $end}] [expr {$x2 + $half}] [expr {$y2 + $end}]
    }
}

# UNIT SEQUENCES
# A unit is {drain gate}, two fingers around a shared drain. Units share their sources, and a
# dummy on the source closes each end, its pad on the side its neighbour leaves free.
proc units {source unit_list} {
    set first [lindex $unit_list 0 1]
    set last [lindex $unit_list end 1]
    set regions [list $source $source]
    set gates [list "$source/[expr {[gate_side $first] eq "t" ? "b" : "t"}]"]
    foreach unit $unit_list {
        lassign $unit drain gate
        lappend regions $drain $source
        lappend gates $gate $gate
    }
    lappend regions $source
    lappend gates "$source/[expr {[gate_side $last] eq "t" ? "b" : "t"}]"
    list $regions $gates
}

# order A B B A A B B A
proc abba {a b count} {
    set sequence {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        lappend sequence [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}]
    }
    return $sequence
}

proc repeat {unit count} { lrepeat $count $unit }

proc tracks {nets start pitch} {
    set result {}
    set offset $start
    foreach net $nets {
        lappend result [list $net $offset]
        set offset [expr {$offset + $pitch}]
    }
    return $result
}

# NMOS: NB MIRROR, TAIL AND SWITCHES
# The tail units end on the diode XMNB instead of a dummy.
lassign [units VSS [repeat {TAIL NB} 7]] regions gates
set regions [concat [lrange $regions 0 end-1] NB]
set gates [concat [lrange $gates 0 end-1] NB]
set islands {}
lappend islands [list n 6 1 $regions $gates]              ;# XMT, XMNB
lappend islands [list n 6 1 {CM VSS PC} {NB NB}]          ;# XMCS, XMNP
lappend islands [list n 1 0.15 {NB VSS NC} {PD PD}]       ;# XMXNB, XMXNC
lappend islands [list n 1 0.15 {CM VSS CR} {PD PD}]       ;# XMXCM, XMXCR
lappend islands [list n 1 0.15 {XP VSS XN} {PD PD}]       ;# XMXXP, XMXXN
lappend islands [list n 2 0.15 {XP VSS XN} {DET DET}]     ;# XMK1, XMK2
lappend islands [list n 2 1 {DET VSS} {SENSE}]            ;# XMD
set y [row mirror 0 6 $islands [tracks {VSS TAIL NB PC CM NC CR XP XN DET} 0.3 0.6] p VSS]

# NMOS: INPUT PAIR
# Cross-coupled quad: each row is A B B A A B B A A B with shared tails, the second row starts
# with B, and a dummy island closes each end.
foreach {name first second} {pair_low INN/b INP/t pair_high INP/t INN/b} {
    set drain(INP/t) FP
    set drain(INN/b) FN
    set sequence {}
    for {set k 0} {$k < 10} {incr k} {
        lappend sequence [expr {$k % 4 == 0 || $k % 4 == 3 ? $first : $second}]
    }
    set regions [list $drain([lindex $sequence 0])]
    for {set k 1} {$k < 10} {incr k} {
        set before [lindex $sequence [expr {$k - 1}]]
        set after [lindex $sequence $k]
        lappend regions [expr {$before eq $after ? $drain($after) : "TAIL"}]
    }
    lappend regions $drain([lindex $sequence end])
    set left_dummy [expr {[gate_side $first] eq "t" ? "VSS/b" : "VSS/t"}]
    set right_dummy [expr {[gate_side [lindex $sequence end]] eq "t" ? "VSS/b" : "VSS/t"}]
    set islands [list \
        [list nlvt 10 1 {VSS VSS} [list $left_dummy]] \
        [list nlvt 10 1 $regions $sequence] \
        [list nlvt 10 1 {VSS VSS} [list $right_dummy]]]
    set y [row $name $y 10 $islands [tracks {VSS TAIL FP FN} 2 2] p VSS]
}

# NMOS: SECOND STAGE
lassign [units VSS [abba {OUTP XP/t} {OUTN XN/b} 3]] regions gates
set islands [list [list n 5 0.15 $regions $gates]]         ;# XMO1, XMO2
set y [row output $y 5 $islands [tracks {VSS OUTP OUTN} 0.9 1.6] p VSS]

# NMOS: CASCODE SINKS AND CMFB LOAD
lassign [units VSS [abba {SP CM} {SN CM} 3]] regions gates
set islands {}
lappend islands [list n 4 1.5 $regions $gates]            ;# XMSN1, XMSN2
lappend islands [list n 4.5 1.5 {VSS CM} {CM}]            ;# XMCD
set y [row sink $y 4.5 $islands [tracks {VSS SP SN CM} 0.6 1.0] p VSS]

# NMOS: CASCODES
set islands {}
lappend islands [list n 5 0.5 {SP XP SP XP SP} {NC NC NC NC}]   ;# XMCN1
lappend islands [list n 1.15 3 {VSS NC} {NC}]                   ;# XMNC
lappend islands [list n 5 0.5 {SN XN SN XN SN} {NC NC NC NC}]   ;# XMCN2
lappend islands [list n 4 0.5 {VSS CR} {CR}]                    ;# XMCR
set y [row cascode_n $y 5 $islands [tracks {SP XP NC VSS SN XN CR} 0.4 0.6] p VSS]

# PMOS: CASCODES, BIAS AND SWITCHES
# Standard and low-Vt islands sit 1.5 um apart.
set y [expr {$y + 2.5}]
set islands {}
lappend islands [list p 1 2 {VDD DET} {IB}]                         ;# XMPD
lappend islands [list p 2 0.15 {VDD IB} {PD_B}]                     ;# XMXIB
lappend islands [list p 1 0.15 {VDD PC} {PD_B}]                     ;# XMXPC
lappend islands [list plvt 1 1.5 {VDD PC} {PC}]                     ;# XMPP
lappend islands [list plvt 5 0.5 {FP XP FP XP FP XP FP} [repeat PC 6]]  ;# XMCP1
lappend islands [list plvt 5 0.5 {FN XN FN XN FN XN FN} [repeat PC 6]]  ;# XMCP2
set y [row cascode_p $y 5 $islands [tracks {VDD DET IB PC FP XP FN XN} 0.3 0.6] n VDD 1.5]

# PMOS: FOLDING SOURCES AND CMFB TAIL
# XMSP1 and XMSP2 over two rows, the second with A and B exchanged; XMCT in the middle.
proc swap {sequence a b} {
    lmap unit $sequence { expr {$unit eq $a ? $b : $unit eq $b ? $a : $unit} }
}
set sequence [abba {FP IB} {FN IB} 8]
set sequence [lrange $sequence 0 14]
foreach {name middle order} {source_a {{CT IB} {CT IB} {CT IB}} {} source_b {{CT IB} {CT IB}} swap} {
    set row_units $sequence
    if {$order eq "swap"} { set row_units [swap $sequence {FP IB} {FN IB}] }
    set row_units [concat [lrange $row_units 0 6] $middle [lrange $row_units 7 end]]
    lassign [units VDD $row_units] regions gates
    set y [row $name $y 4 [list [list p 4 1 $regions $gates]] [tracks {VDD FP FN CT} 0.5 1.0] n VDD]
}

# PMOS: SECOND-STAGE LOADS AND BIAS MIRROR
# XML1 and XML2 over two rows as above; XMPN, XMPB and XMPC in the middle.
set sequence [lrange [abba {OUTP IB} {OUTN IB} 9] 0 16]
foreach {name middle order} {load_a {{NB IB} {IB IB}} {} load_b {{IB IB} {NC IB}} swap} {
    set row_units $sequence
    if {$order eq "swap"} { set row_units [swap $sequence {OUTP IB} {OUTN IB}] }
    set row_units [concat [lrange $row_units 0 7] $middle [lrange $row_units 8 end]]
    lassign [units VDD $row_units] regions gates
    set y [row $name $y 4 [list [list p 4 1 $regions $gates]] [tracks {VDD OUTP OUTN IB NB NC} 0.4 0.6] n VDD]
}

# PMOS: CMFB PAIR IN ITS OWN WELL
# The well is at CT, as the pair's bodies are, so its dummies are tied to CT.
set y [expr {$y + 2.5}]
lassign [units CT [abba {CM SENSE_IN/t} {CR VCM/b} 3]] regions gates
set islands [list [list plvt 4 0.35 $regions $gates]]      ;# XMC1, XMC2
set y [row cmfb $y 4 $islands [tracks {CT CM CR} 1.0 1.0] n CT]

# COLUMNS
# A metal3 column takes a via2 on every bus of its own net that it crosses, and runs on to the
# extra heights of its metal4 straps.
proc column {net x {extra {}}} {
    global bus columns
    set heights $extra
    foreach span [dict get $bus $net] {
        lassign $span y x1 x2
        if {$x >= $x1 + 0.3 && $x <= $x2 - 0.3} {
            lappend heights $y
            via2 $x $y
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.3}]
    foreach other $columns {
        lassign $other other_net other_x other_low other_high
        if {abs($other_x - $x) < 0.8 && $low < $other_high + 0.3 && $high > $other_low - 0.3} {
            error "column $net at $x runs into $other_net"
        }
    }
    lappend columns [list $net $x $low $high]
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

column TAIL 0
column CT 0
column INP -1
column INN 1
column FP -2
column FN 2
column XP -3
column XN 3
column SP -5
column SN 5
column NC -6
column CM 6
column NB -7
column PC 7
column CR 8
column IB -10.55
column DET 14.865

# PASSIVES
proc stack {x y low high} {
    set via(1) via1
    set via(2) via2
    set via(3) via3
    set size(1) 0.13
    set size(2) 0.14
    set size(3) 0.16
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level >= 3 ? 0.25 : 0.2}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $high} {
            set h $size($level)
            rect $via($level) [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

proc strap {x1 x2 y} {
    rect m4 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}

# Poly segment, returning its head centres; Magic extracts the body plus 0.16 um.
proc resistor {x y length {width 1}} {
    set body [expr {$length - 0.16}]
    set top [expr {$y + 4.32 + $body}]
    set right [expr {$x + $width}]
    # A wide head keeps its contact cuts 0.2 um in, or Magic's cut array reaches the metal1 edge.
    set inset [expr {$width > 1 ? 0.2 : 0.08}]
    rect xpc $x $y $right [expr {$y + 2.16}]
    rect xhrpoly $x [expr {$y + 2.16}] $right [expr {$top - 2.16}]
    rect xpc $x [expr {$top - 2.16}] $right $top
    foreach base [list $y [expr {$top - 2.16}]] {
        rect mcon [expr {$x + $inset}] [expr {$base + 0.085}] [expr {$right - $inset}] [expr {$base + 2.075}]
        rect m1 [expr {$x + 0.05}] [expr {$base + 0.055}] [expr {$right - 0.05}] [expr {$base + 2.105}]
    }
    list [expr {$x + $width / 2.0}] [expr {$y + 1.08}] [expr {$top - 1.08}]
}

# MiM capacitor, returning its box
proc mim {x y w l} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect m4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    list $x $y [expr {$x + $w}] [expr {$y + $l}]
}

# AVERAGING RESISTORS UNDER CS
# XRA1 and XRA2 as ten 40 um segments each, interleaved A B B A, both ends of each string at the
# top. CS lies over the array, so its grounded bottom plate shields both strings alike.
set array_x -60.5
set array_y 0.6
set heads {}
for {set k 0} {$k < 20} {incr k} {
    lappend heads [resistor [expr {$array_x + 1.48 * $k}] $array_y 40]
}
proc head {k side} {
    global heads
    lassign [lindex $heads $k] x bottom top
    list $x [expr {$side eq "t" ? $top : $bottom}]
}
proc join_heads {a b side level} {
    lassign [head $a $side] xa y
    lassign [head $b $side] xb y
    if {$level == 1} {
        rect m1 [expr {$xa - 0.45}] [expr {$y - 0.5}] [expr {$xb + 0.45}] [expr {$y + 0.5}]
    } else {
        rect m2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        via1 $xa $y
        via1 $xb $y
    }
}
foreach {a b} {0 3 4 7 8 11 12 15 16 19} { join_heads $a $b b 2 }
foreach {a b} {1 2 5 6 9 10 13 14 17 18} { join_heads $a $b b 1 }
foreach {a b} {3 4 7 8 11 12 15 16} { join_heads $a $b t 1 }
foreach {a b} {2 5 6 9 10 13 14 17} { join_heads $a $b t 2 }
join_heads 0 1 t 1

set cs [mim -60.5 6.0 30 30]                                  ;# XCS
set array_ring [list [expr {$array_x - 1.2}] [expr {$array_y - 1.2}] [expr {$array_x + 1.48 * 19 + 2.2}] [expr {$array_y + 45.4}]]
ring p {*}$array_ring

# CS bottom plate and array ring to VSS
set ring_x [lindex $array_ring 0]
rect m3 [expr {$ring_x - 0.25}] 20.75 [lindex $cs 0] 21.25
stack $ring_x 21.0 1 3
rect m1 [expr {[lindex $array_ring 2] - 0.145}] 3.0 -19.8 3.6

# SENSE ends to CS top plate
lassign [head 0 t] x_sense y_head
stack $x_sense $y_head 1 4
rect m4 [expr {$x_sense - 0.25}] [lindex $cs 1] [expr {$x_sense + 0.25}] [expr {$y_head + 0.25}]

# OUTP and OUTN ends
lassign [head 19 t] x_outp y_head
set y_outp [expr {$y_head - 0.55}]
set y_outn [expr {$y_head + 0.65}]
stack $x_outp $y_outp 1 4
lassign [head 18 t] x_outn y_head
stack $x_outn $y_outn 1 4

# COMPENSATION
set cc1 [mim -61.8 71.0 32 32]                                ;# XCC1
set cc2 [mim 29.8 71.0 32 32]                                 ;# XCC2
lassign [resistor -32.5 50.0 3.27 1.41] x_rz1 y_xp y_zp       ;# XRZ1
lassign [resistor 31.5 50.0 3.27 1.41] x_rz2 y_xn y_zn        ;# XRZ2
foreach {x y_z y_x} [list $x_rz1 $y_zp $y_xp $x_rz2 $y_zn $y_xn] {
    stack $x $y_z 1 3
    rect m3 [expr {$x - 0.25}] $y_z [expr {$x + 0.25}] [lindex $cc1 1]
    stack $x $y_x 1 4
}

# SENSE CAPACITORS
# XCA1 and XCA2 share their bottom plate, SENSE.
rect m3 31.0 1.0 47.4 36.4
set ca2 [mim 31.2 1.2 16 16]                                  ;# XCA2
set ca1 [mim 31.2 20.4 16 16]                                 ;# XCA1

# STRAPS
set y_cc 88.0
set y_ca1 33.0
set y_ca2 12.0
set y_sense 20.0
set y_rz [expr {$y_xp}]
column OUTP -4 [list $y_outp $y_ca1 $y_cc]
column OUTN 4 [list $y_outn $y_ca2 $y_cc]
column SENSE 17.24 [list $y_sense 18.7]
foreach {x y} [list -4 $y_outp -4 $y_ca1 -4 $y_cc 4 $y_outn 4 $y_ca2 4 $y_cc 17.24 $y_sense -3 $y_rz 3 $y_rz] {
    via3 $x $y
}
strap $x_outp -4 $y_outp
strap $x_outn 4 $y_outn
strap -4 [expr {[lindex $ca1 0] + 0.3}] $y_ca1
strap 4 [expr {[lindex $ca2 0] + 0.3}] $y_ca2
strap [expr {[lindex $cc1 2] - 0.3}] -4 $y_cc
strap 4 [expr {[lindex $cc2 0] + 0.3}] $y_cc
strap [expr {[lindex $cs 2] - 0.3}] 17.24 $y_sense
strap $x_rz1 -3 $y_rz
strap 3 $x_rz2 $y_rz
rect m3 17.04 18.4 31.0 19.0                                  ;# SENSE to the CA plate

# PORTS
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc bus_y {net x} {
    global bus
    foreach span [dict get $bus $net] {
        lassign $span y x1 x2
        if {$x >= $x1 && $x <= $x2} { return $y }
    }
    error "no bus of $net at $x"
}

port_label VDD metal1 -20.0 63.0
port_label VSS metal1 -20.0 4.0
port_label INP metal3 -1 27.0
port_label INN metal3 1 15.0
port_label OUTP metal3 -4 60.0
port_label OUTN metal3 4 60.0
port_label VCM metal2 0 [bus_y VCM 0]
port_label IB metal3 -10.55 70.0
port_label PD metal2 10.5 [bus_y PD 10.5]
port_label PD_B metal2 -6.3 [bus_y PD_B -6.3]
port_label SENSE metal3 17.24 12.0
port_label SENSE_IN metal2 0 [bus_y SENSE_IN 0]

gds write build/layout/jb_ota.gds
quit -noprompt
