# kempas_core layout, run by `make layout` in batch Magic with the kit's rc file

# Device sizes as in circuits/kempas_core.sp: total width, length and fingers,
# or nmos and pmos widths at 0.13 um (um)
set size(residue_cap) 48.9      ;# XCRP, XCRN, square
set size(main_units) 4          ;# XM1A-D and XM2A-D
set size(residue_units) 8       ;# XMR1A-H and XMR2A-H
set size(pair) {4.0 1.04 2}     ;# every pair unit
set size(tail) {8.0 0.13 4}     ;# XMT
set size(clock_n) {3.0 0.13 3}  ;# XNCK
set size(clock_p) {6.0 0.13 6}  ;# XPCK
set size(latch_tail) {2.0 0.13}  ;# XMT2
set size(latch_p) {4.0 0.52 2}  ;# XM3, XM4
set size(latch_n) {4.0 0.52 2}  ;# XM5, XM6
set size(latch_in) {6.0 0.13 2} ;# XMIA, XMIB
set size(reset) {1.0 0.26}      ;# XMRA, XMRB
set size(inv) {0.3 0.6}         ;# kempas_core_inv: nmos, pmos
set size(nor) {0.6 1.2}         ;# kempas_core_nor2: nmos, pmos
set size(ref_divider) {1.0 4.0} ;# XMRU, XMRL
set size(ref_decap) {64.0 4.0 4} ;# XMRC, drawn as four 16 um fingers
set size(gate_delay) {0.3 0.5 0.5} ;# XGD1-XGD3, N and P: nmos, pmos, length
set size(gate_discharge) {1.0 0.13} ;# XDGP, XDGN
set size(keeper) {0.15 8.0}     ;# XKEEP

# kempas_core_boot; its inverters are named after their outputs
set boot(enb) {0.5 1.0}         ;# XI1N, XI1P
set boot(track) {0.5 1.0}       ;# XI2N, XI2P
set boot(delay1) {0.3 0.5}      ;# XD1N, XD1P
set boot(delay2) {0.3 0.5}      ;# XD2N, XD2P
set boot(hold) {0.5 1.0}        ;# XD3N, XD3P
set boot(go) {0.3 0.5}          ;# XD4N, XD4P, kempas_core_boot only
set boot(share) {8.0 0.13 4 11.0}   ;# XMS and XCB in XSP, XSN (the defaults)
set boot(clear) {16.0 0.13 8 16.0}  ;# XMS and XCB in XCLP, XCLN
set boot(iso) {64.0 0.13 32 30.0}   ;# XMS and XCB in XSGP, XSGN (kempas_core_iso)
set boot(bottom_in) {1.0 0.13}  ;# XMBI
set boot(charge) {1.0 0.13}     ;# XMCH
set boot(iso_charge) {2.0 0.13} ;# XMCH in kempas_core_iso, two fingers
set boot(recharge) {2.0 0.13}   ;# XMCA, kempas_core_iso only, two fingers
set boot(bottom_set) {1.0 0.13} ;# XMBS, kempas_core_iso only
set boot(pass) {2.0 0.13 2}     ;# XMBP
set boot(hold_off) {0.3 0.13}   ;# XMXH
set boot(pass_lift) {0.5 0.13}  ;# XMXR, kempas_core_iso only
set boot(start) {1.0 0.13}      ;# XMXS, XMXT, XMBB, XMBE: one diffusion, one size
set boot(pass_off) {0.5 0.13}   ;# XMXG
set boot(cascode) {2.0 0.13}    ;# XMGC
set boot(pulldown) {2.0 0.13}   ;# XMGP1

# floorplan (um): x = 0 is the comparator's centre line, y = 0 the bottom
# of the residue capacitors
array set place {
    pins 0.3 plate_tie 0.35 clock_line 0.9 clock_feed 1.15 logic 1.5 latch 6.35
    clock -10.6 clock_column 7.0
}

set output [file join build layout kempas_core.gds]

# drawing helpers

proc f {value} {format %.3f $value}

proc box_um {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wires between two points, with square ends half a width past them
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc pad {layer x y dir across} {
    if {$dir eq "h"} {
        rect $layer [expr {$x - 0.155}] [expr {$y - $across / 2.0}] [expr {$x + 0.155}] [expr {$y + $across / 2.0}]
    } else {
        rect $layer [expr {$x - $across / 2.0}] [expr {$y - 0.155}] [expr {$x + $across / 2.0}] [expr {$y + 0.155}]
    }
}

# One cut from metal n to n+1. Each pad takes the end enclosure along its
# own direction (h or v); the wires leaving it cover the rest.
proc via {n x y {below v} {above v}} {
    pad m$n $x $y $below [expr {$n == 1 ? 0.26 : 0.2}]
    pad m[expr {$n + 1}] $x $y $above 0.2
    square via$n $x $y 0.1
}

# Cuts from metal `from` up to metal `to` at one point. The middle pads are
# tall enough for the minimum area rule.
proc stack {from to x y {below v} {above v}} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y [expr {$n == $from ? $below : "v"}] [expr {$n + 1 == $to ? $above : "v"}]
    }
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect m$n [expr {$x - 0.12}] [expr {$y - 0.31}] [expr {$x + 0.12}] [expr {$y + 0.31}]
    }
}

# M3 onto an M2 input pad, which alone is under the minimum area
proc land {x y} {
    square m2 $x $y 0.2
    stack 2 3 $x $y
}

# TopVia1 from an M5 island up to TopMetal1
proc topvia {x y} {
    square m5 $x $y 0.5
    square via5 $x $y 0.31
    square m6 $x $y 0.82
}

# ties under a rail centred on y
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc pin {name layer x y} {
    box_um $x $y $x $y
    label $name c $layer
}

# devices

# Each size is generated once in a scratch cell, renamed after its
# parameters and placed by name.
proc generated {name generator args} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set here [box values]
        set edit [cellname list self]
        load kempas_scratch -silent
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$args
        cellname rename [instance list celldef scratch] $name
        select cell scratch
        delete
        load $edit -silent
        box values {*}$here
    }
    return $name
}

proc put {cell x y {orient ""}} {
    box_um $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    select clear
}

# The generator centres poly and diffusion together, so a device with one
# gate contact row has its diffusion 0.095 um off its origin, away from it.
proc mos {kind x y wf l {nf 1} {topc 1} {botc 1} {conn 1}} {
    set name [string map {. p} "${kind}_w${wf}_l${l}_nf${nf}_t${topc}b${botc}c${conn}"]
    generated $name sg13_lv_$kind w $wf l $l nf $nf topc $topc botc $botc \
        conn_gates $conn guard 0 viasrc 0 viadrn 0 viagate 0
    put $name $x [expr {$y + 0.095 * ($topc - $botc)}]
}

# The generator stops cap_cmim at 30 um a side. The kit's own limit is an
# area of 5625 um2 (MIM.g), so the bound is lifted to 75 um.
proc capacitor {side} {
    generated [string map {. p} "cmim_${side}"] cap_cmim w $side l $side wmax 75 lmax 75
}

# strip k (0..nf) of a device centred on x
proc strip {x l nf k} {expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}}
# finger j (0..nf-1)
proc finger {x l nf j} {expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}}
# half length of a source or drain strip
proc reach {wf} {expr {$wf / 2.0 - 0.07}}
# gate contact row above (+1) or below (-1) the diffusion
proc gaterow {y wf side} {expr {$y + $side * ($wf / 2.0 + 0.22)}}

# Via onto a source or drain strip, next to its end on side g (+1 top,
# -1 bottom). The M1 pad runs 0.36 um inward from that end, so on a short
# strip g must be the gate side.
proc strip_via {x y wf g {above v}} {
    set end [expr {$y + $g * [reach $wf]}]
    rect m1 [expr {$x - 0.13}] $end [expr {$x + 0.13}] [expr {$end - $g * 0.36}]
    set at [expr {$end - $g * 0.155}]
    via 1 $x $at v $above
    return $at
}

# M1 stub from a gate contact row out to `to`
proc gate_stub {x ygate to} {
    set g [expr {$to > $ygate ? 1 : -1}]
    rect m1 [expr {$x - 0.13}] [expr {$ygate - $g * 0.08}] [expr {$x + 0.13}] [expr {$to + $g * 0.155}]
}

# logic row rails: VSS at y0, VDDA at y0 + h, n-well from y0 + wellfrom
proc logic_rails {x1 x2 y0 h wellfrom} {
    hwire m1 $y0 $x1 $x2 0.3
    hwire m1 [expr {$y0 + $h}] $x1 $x2 0.3
    ptap $x1 $x2 $y0
    ntap $x1 $x2 [expr {$y0 + $h}]
    rect nwell [expr {$x1 - 0.3}] [expr {$y0 + $wellfrom}] [expr {$x2 + 0.3}] [expr {$y0 + $h + 0.45}]
}

# Inverter column: nmos below, pmos above, both of length l, input pad on M2
# at side -s and output on an M2 line at side +s.
proc inverter {x s y0 h wn wp {l 0.13}} {
    set yn [expr {$y0 + 0.5 + $wn / 2.0}]
    set yp [expr {$y0 + $h - 0.5 - $wp / 2.0}]
    mos nmos $x $yn $wn $l 1 1 0
    mos pmos $x $yp $wp $l 1 0 1
    set e [expr {($l + 0.38) / 2.0}]
    set xs [expr {$x - $s * $e}]
    set xd [expr {$x + $s * $e}]
    rect m1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $yn
    rect m1 [expr {$xs - 0.13}] $yp [expr {$xs + 0.13}] [expr {$y0 + $h}]
    set low [strip_via $xd $yn $wn 1]
    set high [strip_via $xd $yp $wp -1]
    vwire m2 $xd $low $high
    set gn [gaterow $yn $wn 1]
    set gp [gaterow $yp $wp -1]
    rect m1 [expr {$x - 0.13}] [expr {$gn - 0.08}] [expr {$x + 0.13}] [expr {$gp + 0.08}]
    set yin [expr {($gn + $gp) / 2.0}]
    set xin [expr {$x - $s * ($e + 0.345)}]
    hwire m1 $yin $x [expr {$x - $s * ($e + 0.5)}] 0.26
    via 1 $xin $yin h h
    return [dict create in [list $xin $yin] out $xd low $low high $high]
}

# NOR2: parallel nmos and series pmos, each one two-finger device. Input A
# is at side +s, on the VDDA end of the pmos, and B at side -s, next to the
# output strip.
proc nor2 {x s y0 h wn wp} {
    set yn [expr {$y0 + 0.5 + $wn / 2.0}]
    set yp [expr {$y0 + $h - 0.5 - $wp / 2.0}]
    mos nmos $x $yn $wn 0.13 2 1 0 0
    mos pmos $x $yp $wp 0.13 2 0 1 0
    set xy [expr {$x - $s * 0.51}]
    set xv [expr {$x + $s * 0.51}]
    foreach xs [list $xy $xv] {
        rect m1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $yn
    }
    rect m1 [expr {$xv - 0.13}] $yp [expr {$xv + 0.13}] [expr {$y0 + $h}]
    set low [strip_via $x $yn $wn 1]
    set high [strip_via $xy $yp $wp -1]
    vwire m2 $x $low $high
    hwire m2 $high $x $xy
    set gn [gaterow $yn $wn 1]
    set gp [gaterow $yp $wp -1]
    set yin [expr {($gn + $gp) / 2.0}]
    foreach side {-1 1} {
        set xg [expr {$x + $s * $side * 0.255}]
        rect m1 [expr {$xg - 0.13}] [expr {$gn - 0.08}] [expr {$xg + 0.13}] [expr {$gp + 0.08}]
        hwire m1 $yin $xg [expr {$x + $s * $side * 1.155}] 0.26
        via 1 [expr {$x + $s * $side * 1.0}] $yin h h
    }
    return [dict create a [list [expr {$x + $s * 1.0}] $yin] b [list [expr {$x - $s * 1.0}] $yin] \
        out $x low $low high $high]
}

# Bootstrapped switch, one cell for each size of its switch and capacitor.
# Local frame: the inverter chain on the bottom row (VSS at 0, VDDA at 4), the
# boost-well pmos above it, the nmos row under the VSS rail at 12.5, and the
# boost capacitor from y = 3.5 up, over the upper two rows. EN, A and B leave
# on M3 between y = 10.2 and 11.6, and REF at 13.1 above the drain of XMBI.
# Everything right of the switch moves over by its extra fingers. Returns the
# cell's width, the x of REF and an M3 track that is free from bottom to top.
#
# The variant iso draws kempas_core_iso, which has no REF and no go: XMBI's
# source goes to B, XMBS joins B to the bottom plate on track, XMBB lets the
# plate go to VSS through XMBE on enb, XMCH is fed from VDDA through XMCA,
# XMXR lifts pass_gate on track and XMGP1 takes delay1. XMCA and XMCH are two
# fingers each, XMCA on the logic row under XMCH, so the inverters from delay1
# on move right by 1.8 um. XMBE is a fourth finger on the shared diffusion,
# XMBS takes the REF track beside it, and XMXR the boost row under the track
# finger of XMXS.
proc boot_cell {name sizes {variant boot}} {
    global boot
    load $name -silent
    set h 4.0
    set iso [expr {$variant eq "iso"}]
    lassign $sizes ws ls ns cap
    set d [expr {($ns - 2) * ($ls + 0.38)}]
    set wf [expr {$ws / $ns}]
    foreach {key x} {bi 5.3 xg 6.45 st 8.3 bp 5.3 xh 6.6} {set at($key) [expr {$x + $d}]}
    set shift [expr {$iso ? 1.8 : 0.0}]
    set right [expr {10.2 + $d + $shift}]
    # In the iso cell recharge swings at every turn-off, so its strips stay
    # 0.5 um clear of B's track at x = 4.0, where GP runs through on M3.
    set xch [expr {$iso ? 4.5 : 3.3}]

    # inverter chain EN > enb > track > delay1 > delay2 > hold (> go)
    logic_rails 0 $right 0 $h 2.0
    set names {enb track delay1 delay2 hold}
    if {!$iso} {lappend names go}
    set chain {}
    foreach stage $names {
        lassign $boot($stage) wn wp
        set i [llength $chain]
        set x [expr {1.0 + 1.6 * $i + ($i > 1 ? $shift : 0.0)}]
        lappend chain [inverter $x 1 0 $h $wn $wp]
    }
    for {set i 1} {$i < [llength $chain]} {incr i} {
        lassign [dict get [lindex $chain $i] in] xin yin
        hwire m2 $yin [dict get [lindex $chain [expr {$i - 1}]] out] $xin
    }
    foreach stage $names cell $chain {
        set out($stage) [dict get $cell out]
        set top($stage) [dict get $cell high]
    }
    lassign [dict get [lindex $chain 0] in] xen yen

    # boost rail and well
    set yb 5.6
    hwire m1 $yb 0.3 [expr {$right + 1.0}] 0.3
    ntap 0.3 [expr {$right + 1.0}] $yb
    rect nwell 0 5.1 [expr {$right + 1.3}] 7.45

    # boost-well pmos, gate contacts on top
    if {$iso} {
        lassign $boot(iso_charge) w l
        set nch 2
    } else {
        lassign $boot(charge) w l
        set nch 1
    }
    set wch [expr {$w / $nch}]
    set ych [expr {6.1 + $wch / 2.0}]
    set gch [gaterow $ych $wch 1]
    mos pmos $xch $ych $wch $l $nch 1 0
    lassign $boot(pass) w l nf
    set wp [expr {$w / $nf}]
    mos pmos $at(bp) [expr {6.1 + $wp / 2.0}] $wp $l $nf 1 0 1
    lassign $boot(hold_off) w l
    mos pmos $at(xh) [expr {6.1 + $w / 2.0}] $w $l 1 1 0
    set boost_strips [list $at(bp) 6.6 [expr {$at(xh) - 0.255}] 6.25]
    if {$iso} {
        lappend boost_strips [expr {$xch - 0.51}] $ych [expr {$xch + 0.51}] $ych
    } else {
        lappend boost_strips [expr {$xch + 0.255}] $ych
    }
    foreach {x ytop} $boost_strips {
        rect m1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] $ytop
    }
    set xcs [expr {$xch - 0.255}]
    if {$iso} {
        # XMCA under XMCH, VDDA on its outer strips, recharge straight up
        # from the middle one and its gate on the track line into delay1
        lassign $boot(recharge) w l
        set wca [expr {$w / 2.0}]
        set ya [expr {$h - 0.5 - $wca / 2.0}]
        mos pmos $xch $ya $wca $l 2 0 1
        foreach x [list [expr {$xch - 0.51}] [expr {$xch + 0.51}]] {
            rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $h
        }
        vwire m2 $xch [strip_via $xch $ya $wca 1] [strip_via $xch $ych $wch -1]
        set ytrack [lindex [dict get [lindex $chain 2] in] 1]
        gate_stub $xch [gaterow $ya $wca -1] $ytrack
        via 1 $xch $ytrack v h
    } else {
        vwire m2 $xcs [strip_via $xcs 6.6 1.0 -1] $h
        via 1 $xcs $h h v
    }

    # nmos row, gate contacts below
    set yt 11.1
    set yv 12.5
    hwire m1 $yv 0 $right 0.3
    ptap 0.3 [expr {$right - 0.3}] $yv
    lassign $boot(pulldown) w l
    mos nmos 1.255 [expr {$yt - $w / 2.0}] $w $l 1 0 1
    lassign $boot(cascode) w l
    mos nmos 2.5 [expr {$yt - $w / 2.0}] $w $l 1 0 1
    set xs [expr {4.0 + $d / 2.0}]
    mos nmos $xs [expr {$yt - $wf / 2.0}] $wf $ls $ns 0 1 1
    lassign $boot(bottom_in) wbi l
    mos nmos $at(bi) [expr {$yt - $wbi / 2.0}] $wbi $l 1 0 1
    lassign $boot(pass_off) wxg l
    mos nmos $at(xg) [expr {$yt - $wxg / 2.0}] $wxg $l 1 0 1

    # XMXS, XMXT and XMBB share one diffusion: pass_gate, start, bottom, VSS.
    # The iso cell adds XMBE, so the strip after bottom is clamp.
    lassign $boot(start) w3 l3
    set n3 [expr {$iso ? 4 : 3}]
    set x3c [expr {$at(st) + ($n3 - 3) * ($l3 + 0.38) / 2.0}]
    mos nmos $x3c [expr {$yt - $w3 / 2.0}] $w3 $l3 $n3 0 1 0
    foreach x [list 1.0 [strip $x3c $l3 $n3 $n3]] {rect m1 [expr {$x - 0.13}] 10.5 [expr {$x + 0.13}] $yv}

    # cascode node
    foreach x {1.51 2.245} {rect m1 [expr {$x - 0.13}] 10.5 [expr {$x + 0.13}] 11.45}
    rect m1 1.38 11.19 2.375 11.45

    # gate bus
    set yg 7.85
    gate_stub $xch $gch $yg
    if {$iso} {
        # XMCH's gate joins the switch's gate via at x = 4.0 on M1
        rect m1 3.87 [expr {$yg - 0.155}] [expr {$xch + 0.13}] [expr {$yg + 0.155}]
    } else {
        via 1 $xch $yg v h
    }
    foreach x [list [expr {$at(bp) - 0.51}] [expr {$at(bp) + 0.51}]] {
        vwire m2 $x [strip_via $x 6.6 1.0 -1] $yg
    }
    set xgb [expr {$at(xg) - 0.1}]
    gate_stub $at(xh) 6.62 $yg
    gate_stub $at(xg) [gaterow [expr {$yt - $wxg / 2.0}] $wxg -1] $yg
    rect m1 [expr {$xgb - 0.13}] [expr {$yg - 0.155}] [expr {$at(xh) + 0.13}] [expr {$yg + 0.155}]
    via 1 $xgb $yg v h
    vwire m2 2.755 [strip_via 2.755 [expr {$yt - 1.0}] 2.0 -1] $yg
    gate_stub 4.0 [gaterow [expr {$yt - $wf / 2.0}] $wf -1] $yg
    via 1 4.0 $yg v h
    set xb [expr {$at(bp) + 0.51}]
    gate_stub $at(bi) [gaterow [expr {$yt - $wbi / 2.0}] $wbi -1] 9.45
    rect m1 [expr {$at(bi) - 0.13}] 9.32 [expr {$xb + 0.13}] 9.58
    gate_stub $xb 9.45 $yg
    via 1 $xb $yg v h
    hwire m2 $yg 2.755 $xgb

    # pass_gate
    set yp 8.35
    set xpg [expr {$at(xg) + 0.255}]
    set xph [expr {$at(xh) + 0.255}]
    set x3 [expr {$at(st) - 0.765}]
    gate_stub $at(bp) 7.32 $yp
    via 1 $at(bp) $yp v h
    vwire m2 $xpg [strip_via $xpg [expr {$yt - $wxg / 2.0}] $wxg -1] $yp
    vwire m2 $xph [strip_via $xph 6.25 0.3 1] $yp
    vwire m2 $x3 [strip_via $x3 [expr {$yt - $w3 / 2.0}] $w3 -1] $yp
    hwire m2 $yp $at(bp) $x3

    # Chain outputs to the nmos gates: enb straight up, VDDA from the rail,
    # track, go and hold through M4 jogs, since go and hold cross. In the iso
    # variant delay1 takes the place of enb, on a jog of its own, and enb
    # takes the jog of go over to XMBE.
    set yl [gaterow [expr {$yt - 1.0}] 2.0 -1]
    gate_stub 1.255 $yl 8.3
    stack 1 3 1.255 8.3
    if {$iso} {
        stack 2 3 $out(delay1) $top(delay1)
        vwire m3 $out(delay1) $top(delay1) 4.6
        stack 3 4 $out(delay1) 4.6 v h
        hwire m4 4.6 1.255 $out(delay1)
        stack 3 4 1.255 4.6 v h
        vwire m3 1.255 4.6 8.3
    } else {
        stack 2 3 $out(enb) $top(enb)
        vwire m3 1.255 $top(enb) 8.3
    }
    gate_stub 2.5 $yl 8.3
    rect m1 1.87 8.17 2.63 8.43
    stack 1 3 2.0 8.3
    stack 1 3 2.0 $h h v
    vwire m3 2.0 $h 8.3
    set y3 [gaterow [expr {$yt - $w3 / 2.0}] $w3 -1]
    if {$iso} {
        set gates {track 0 5.3 hold 2 4.6 enb 3 3.9}
        # XMXT shares the track jog of XMXS along the gate row
        rect m1 [expr {[finger $x3c $l3 $n3 0] - 0.13}] [expr {$y3 - 0.08}] \
            [expr {[finger $x3c $l3 $n3 1] + 0.13}] [expr {$y3 + 0.08}]
    } else {
        set gates {track 0 5.3 go 1 3.9 hold 2 4.6}
    }
    foreach {stage j jog} $gates {
        set x [finger $x3c $l3 $n3 $j]
        gate_stub $x $y3 7.6
        stack 1 3 $x 7.6
        vwire m3 $x $jog 7.6
        stack 3 4 $x $jog v h
        stack 2 3 $out($stage) $top($stage)
        vwire m3 $out($stage) $top($stage) $jog
        stack 3 4 $out($stage) $jog v h
        hwire m4 $jog $out($stage) $x
        if {abs($x - $out($stage)) < 0.6} {
            hwire m4 $jog [expr {($x + $out($stage)) / 2.0 - 0.3}] [expr {($x + $out($stage)) / 2.0 + 0.3}]
        }
    }

    # switch terminals: A on the even strips, B on the odd strips, and REF
    # from the drain of XMBI up past the VSS rail
    for {set k 0} {$k <= $ns} {incr k 2} {
        set x [strip $xs $ls $ns $k]
        vwire m2 $x [strip_via $x [expr {$yt - $wf / 2.0}] $wf 1] 11.6
    }
    hwire m2 11.6 3.0 [strip $xs $ls $ns $ns]
    stack 2 3 3.0 11.6
    set xr [expr {$at(bi) - 0.255}]
    set yr [strip_via $xr [expr {$yt - $wbi / 2.0}] $wbi 1]
    set xend [strip $xs $ls $ns [expr {$ns - 1}]]
    set plate_strips [list [expr {$at(bi) + 0.255}] $wbi 1 [expr {$at(xg) - 0.255}] $wxg -1 \
        [expr {$at(st) + 0.255}] $w3 1]
    if {$iso} {
        # XMBI's source and XMBS on the B line, XMBS's gate from the track jog
        land $xr $yr
        lassign $boot(bottom_set) wbs l
        set xm [expr {[strip $x3c $l3 $n3 $n3] + 0.835}]
        set ym [expr {$yt - $wbs / 2.0}]
        mos nmos $xm $ym $wbs $l 1 0 1
        set xend [expr {$xm - 0.255}]
        land $xend [strip_via $xend $ym $wbs 1]
        lappend plate_strips [expr {$xm + 0.255}] $wbs 1
        gate_stub $xm [gaterow $ym $wbs -1] 8.8
        stack 1 3 $xm 8.8
        vwire m3 $xm 5.3 8.8
        stack 3 4 $xm 5.3 v h
        hwire m4 5.3 $out(track) $xm

        # XMXR under the track finger: pass_gate across to XMXH, boost down
        # to the rail
        lassign $boot(pass_lift) w l
        set x [finger $at(st) 0.13 3 0]
        set y [expr {6.1 + $w / 2.0}]
        mos pmos $x $y $w $l 1 1 0
        gate_stub $x [gaterow $y $w 1] 7.6
        rect m1 [expr {$xph - 0.13}] 6.07 [expr {$x - 0.125}] 6.33
        rect m1 [expr {$x + 0.125}] $yb [expr {$x + 0.385}] $y
    } else {
        vwire m2 $xr $yr 11.6
        stack 2 3 $xr 11.6
        vwire m3 $xr 11.6 13.1
    }
    vwire m3 3.0 10.2 11.6
    for {set k 1} {$k <= $ns} {incr k 2} {
        stack 1 3 [strip $xs $ls $ns $k] [expr {$yt - 0.155}]
    }
    hwire m3 [expr {$yt - 0.155}] 4.0 $xend
    vwire m3 4.0 10.2 11.6

    # boost capacitor, its top plate out to an island on the boost rail and its
    # bottom plate met on a tab at the side, since Via4 keeps 0.81 um from the
    # MIM (Magic's MIM.i)
    set plate [expr {$cap + 1.2}]
    set x0 0.3
    set cx [expr {$x0 + $plate / 2.0}]
    put [capacitor $cap] $cx [expr {3.5 + $plate / 2.0}]
    set xi [expr {$x0 + $plate + 1.1}]
    hwire m1 $yb [expr {$right + 1.0}] $xi 0.3
    stack 1 5 $xi $yb h v
    topvia $xi $yb
    rect m6 [expr {$cx + $cap / 2.0 - 0.5}] [expr {$yb - 0.82}] $xi [expr {$yb + 0.82}]
    set ybp 12.4
    set xbp [expr {$x0 + $plate + 0.45}]
    foreach {x w g} $plate_strips {
        vwire m2 $x [strip_via $x [expr {$yt - $w / 2.0}] $w $g] $ybp
    }
    hwire m2 $ybp [expr {$at(bi) + 0.255}] $xbp
    stack 2 5 $xbp $ybp v h
    rect m5 [expr {$x0 + $plate - 0.1}] [expr {$ybp - 0.3}] [expr {$xbp + 0.3}] [expr {$ybp + 0.3}]

    # the two VSS rails joined past the island, and EN up beside A and B
    set xj [expr {$xi + 0.6}]
    foreach y [list 0 $yv] {
        hwire m1 $y $right [expr {$xj + 0.2}] 0.3
        stack 1 3 $xj $y h v
    }
    vwire m3 $xj 0 $yv
    land $xen $yen
    vwire m3 $xen $yen 11.6
    return [dict create width [expr {$xi + 0.82}] ref $xr track [expr {$right + 0.25}]]
}

# Clock inverter on the logic row at x0, ckb on M2. Its three-finger nmos
# cannot be mirror-symmetric, so it stays off the centre line.
proc clock_inverter {x0 y0 h} {
    global size
    lassign $size(clock_n) w l nf
    set wn [expr {$w / $nf}]
    set yn [expr {$y0 + 0.5 + $wn / 2.0}]
    mos nmos $x0 $yn $wn $l $nf 1 0 1
    lassign $size(clock_p) w l mf
    set wp [expr {$w / $mf}]
    set yp [expr {$y0 + $h - 0.5 - $wp / 2.0}]
    mos pmos $x0 $yp $wp $l $mf 0 1 1
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $x0 $l $nf $k]
        if {$k % 2} {
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $yn
        } else {
            set low [strip_via $x $yn $wn 1 h]
        }
    }
    hwire m2 $low [strip $x0 $l $nf 0] [strip $x0 $l $nf [expr {$nf - 1 + $nf % 2}]]
    for {set k 0} {$k <= $mf} {incr k} {
        set x [strip $x0 $l $mf $k]
        if {$k % 2} {
            rect m1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] [expr {$y0 + $h}]
        } else {
            set high [strip_via $x $yp $wp -1 h]
        }
    }
    hwire m2 $high [strip $x0 $l $mf 0] [strip $x0 $l $mf $mf]
    vwire m2 [strip $x0 $l $nf 0] $low $high
    set gn [gaterow $yn $wn 1]
    set gp [gaterow $yp $wp -1]
    rect m1 [expr {$x0 - 0.4}] [expr {$gn - 0.08}] [expr {$x0 + 0.4}] [expr {$gp + 0.08}]
    set yin [expr {($gn + $gp) / 2.0}]
    via 1 $x0 $yin h h
    return [dict create in [list $x0 $yin] out [list $x0 $high]]
}

# Input pairs: the main pair's row between two rows of the residue pair, with
# a dummy at either end of each row, all in one well on the tail. A units
# drain to a and B units to b, on their middle strips. ABBABAAB is
# common-centroid, and its mirror image about the centre line swaps A and B,
# so a and b also see the same wiring. Within a row the tracks are b, tail and
# a, between gate contact rows on both sides, with the P and N gate tracks
# above. The a and b tracks end at their outermost drains. The row pitch puts
# the next row's b as far from N as a is from P, and a spare pair of gate
# tracks under the first row completes the pattern.
proc pair_array {} {
    global size place
    lassign $size(pair) w l nf
    set wf [expr {$w / $nf}]
    set units [expr {2 * $size(main_units)}]
    set pattern {0 1 1 0 1 0 0 1}
    set rows [expr {1 + $size(residue_units) / $size(main_units)}]
    set middle [expr {$rows / 2}]
    set pitch [expr {$nf * ($l + 0.38) + 0.6}]
    set row [expr {$wf + 1.8}]
    # a and b run as far from the tail track as the strips allow
    set track [expr {[reach $wf] - 0.155}]
    set gp [expr {$wf / 2.0 + 0.65}]
    set gn [expr {$wf / 2.0 + 1.15}]
    set half [expr {($units + 1) * $pitch / 2.0}]
    set span [expr {$nf * ($l + 0.38) / 2.0}]
    set end [expr {$half - $pitch + $span}]
    set xgate [expr {$half + 1.25}]
    set ytie $place(well_tie)
    set first [expr {$ytie + 2.8}]
    set ylast [expr {$first + ($rows - 1) * $row}]
    set place(column) [expr {$pitch / 2.0}]

    ntap [expr {-$half}] $half $ytie
    rect nwell [expr {-$half - 1.4}] [expr {$ytie - 0.45}] [expr {$half + 1.4}] [expr {$ylast + [reach $wf] + 0.5}]
    stack 1 3 0 $ytie h v

    set yspare [expr {$first - $row}]
    hwire m2 [expr {$yspare + $gp}] -$xgate $end
    hwire m2 [expr {$yspare + $gn}] -$end $xgate
    stack 2 3 -$xgate [expr {$yspare + $gp}] h v
    stack 2 3 $xgate [expr {$yspare + $gn}] h v

    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$first + $r * $row}]
        set xg [expr {$r == $middle ? $xgate + 0.5 : $xgate}]
        set flip [expr {$r > $middle}]
        set drains(0) {}
        set drains(1) {}
        for {set i 0} {$i < $units + 2} {incr i} {
            set x [expr {($i - ($units + 1) / 2.0) * $pitch}]
            mos pmos $x $y $wf $l $nf 1 1 1
            set yg [gaterow $y $wf 1]
            if {$i == 0 || $i == $units + 1} {
                # dummy: every strip on the tail track, gate tied to the source
                for {set k 0} {$k <= $nf} {incr k} {
                    via 1 [strip $x $l $nf $k] $y v h
                }
                set xs [strip $x $l $nf [expr {$nf / 2}]]
                rect m1 [expr {$xs - 0.13}] [expr {$y + [reach $wf] - 0.1}] [expr {$xs + 0.13}] $yg
                continue
            }
            set b [expr {[lindex $pattern [expr {($i - 1) % [llength $pattern]}]] != $flip}]
            set yd [expr {$b ? $y - $track : $y + $track}]
            for {set k 0} {$k <= $nf} {incr k} {
                via 1 [strip $x $l $nf $k] [expr {$k % 2 ? $yd : $y}] v h
            }
            lappend drains($b) [strip $x $l $nf 1] [strip $x $l $nf [expr {$nf - 1}]]
            set xs [finger $x $l $nf [expr {$b ? $nf - 1 : 0}]]
            set yt [expr {$y + ($b ? $gn : $gp)}]
            gate_stub $xs $yg $yt
            via 1 $xs $yt v h
        }
        hwire m2 $y [expr {-$half - $span}] [expr {$half + $span}]
        foreach b {0 1} yd [list [expr {$y + $track}] [expr {$y - $track}]] {
            set xs [lsort -real $drains($b)]
            hwire m2 $yd [lindex $xs 0] [lindex $xs end]
        }
        hwire m2 [expr {$y + $gp}] -$xg $end
        hwire m2 [expr {$y + $gn}] -$end $xg
        stack 2 3 0 $y v v
        stack 2 3 -$place(column) [expr {$y + $track}] h v
        stack 2 3 $place(column) [expr {$y - $track}] h v
        stack 2 3 -$xg [expr {$y + $gp}] h v
        stack 2 3 $xg [expr {$y + $gn}] h v
    }
    set place(gate_res) [list $xgate [expr {$yspare + $gp}]]
    set place(gate_top) [list [expr {$xgate + 0.5}] [expr {$first + $middle * $row + $gp}]]
    set place(pair_top) [expr {$ylast + $track}]
    set place(tail) [expr {$ylast + $gn + 2.45}]
}

# Comparator under the residue capacitors, mirror-symmetric about x = 0.
# Rows from the bottom: logic, latch, input pairs, tail and its keeper. The
# left half carries a, oa, oab, qn and OUTN, the right half their mirror
# images.
proc comparator {} {
    global size place
    set h 4.0
    set yl $place(logic)
    set xck $place(clock_column)

    # logic row: clock inverter, then from the centre out the NOR2 pair,
    # buffers and output inverters
    logic_rails -$place(strap) $place(strap) $yl $h 1.9
    set clock [clock_inverter $place(clock) $yl $h]
    lassign $size(inv) wn wp
    lassign $size(nor) nn np
    foreach s {-1 1} side {a b} {
        set nor($side) [nor2 [expr {$s * 1.45}] $s $yl $h $nn $np]
        set buffer($side) [inverter [expr {$s * 3.2}] [expr {-$s}] $yl $h $wn $wp]
        set output($side) [inverter [expr {$s * 5.6}] $s $yl $h $wn $wp]
        lassign [dict get $nor($side) a] xa ya
        hwire m2 $ya [dict get $buffer($side) out] $xa

        # q over the buffer to its output inverter
        set xq [dict get $nor($side) out]
        set yq [expr {$yl + 1.2}]
        lassign [dict get $output($side) in] xo yo
        stack 2 3 $xq $yq
        hwire m3 $yq $xq $xo
        vwire m3 $xo $yq $yo
        land $xo $yo
    }

    # SR latch cross-coupling: qn crosses the centre at the nmos level and qp
    # at the pmos level, so the two never run side by side
    lassign [dict get $nor(b) b] xb yb
    set y [dict get $nor(a) low]
    hwire m2 $y [dict get $nor(a) out] $xb
    vwire m2 $xb $y $yb
    lassign [dict get $nor(a) b] xb yb
    set y [dict get $nor(b) high]
    hwire m2 $y [dict get $nor(b) out] $xb
    vwire m2 $xb $y $yb

    # outputs and clock at the bottom edge
    foreach side {a b} port {OUTN OUTP} {
        set x [dict get $output($side) out]
        set y [dict get $output($side) low]
        stack 2 3 $x $y
        vwire m3 $x $place(pins) $y
        pin $port m3 $x $place(pins)
    }
    lassign [dict get $clock in] xc yc
    land $xc $yc
    vwire m3 $xc $place(pins) $yc
    pin CMPCLK m3 $xc $place(pins)
    set yf $place(clock_feed)
    stack 2 3 $xc $yf
    hwire m2 $yf $xc 0
    stack 2 4 0 $yf

    # ckb leaves under the logic row and runs up on M4 at -+xck, outside the
    # latch, since 0.02 fF more from ckb to one output node was an offset of
    # about 1.5 mV. The two columns meet at the tail.
    lassign [dict get $clock out] xk yk
    stack 2 4 $xk $yk
    vwire m4 $xk $yk $place(clock_line)
    hwire m4 $place(clock_line) $xk -$xck

    # latch row, heights from the bottom: XMT2, the nmos pair, the gate
    # channel and the pmos pair with the latch inputs beside it
    set yk $place(latch)
    lassign $size(latch_tail) w lt
    set wt [expr {$w / 2.0}]
    set yt [expr {$yk + 0.5 + $wt / 2.0}]
    set gt [gaterow $yt $wt 1]
    lassign $size(latch_n) w l nf
    set wn [expr {$w / $nf}]
    set n2 [expr {2 * $nf}]
    set y5 [expr {$gt + 0.88 + $wn / 2.0}]
    set gn [gaterow $y5 $wn 1]
    set gp [expr {$gn + 1.4}]
    lassign $size(latch_p) w lp mf
    set wp [expr {$w / $mf}]
    set y3 [expr {$gp + $wp / 2.0 + 0.22}]
    set hk [expr {$y3 + $wp / 2.0 + 0.5 - $yk}]
    logic_rails -$place(strap) $place(strap) $yk $hk [expr {$gn + 0.2 - $yk}]

    # XMT2 is drawn as two fingers of half its width with lt on the outer
    # strips, so that it sits on the centre line. Its gate takes CMPCLK
    # straight up the centre line on M4.
    mos nmos 0 $yt $wt $lt 2 1 0 1
    rect m1 -0.13 $yk 0.13 $yt
    set yclk [expr {$gt + 0.38}]
    gate_stub 0 $gt $yclk
    stack 1 4 0 $yclk
    vwire m4 0 $yf $yclk

    # Cross-coupled pairs: XM5 and XM6 in one nmos, XM3 and XM4 in one pmos
    # above it, each sharing its middle source strip. The even strips are
    # sources, the odd ones oa on the left and ob on the right. Both pairs
    # must have one length, so that the drain lines run straight up.
    if {$l != $lp} {error "XM3-XM6 must share one length"}
    mos nmos 0 $y5 $wn $l $n2 1 0 0
    mos pmos 0 $y3 $wp $lp [expr {2 * $mf}] 0 1 0
    for {set k 0} {$k <= $n2} {incr k} {
        set x [strip 0 $l $n2 $k]
        if {$k % 2} {
            set side [expr {$x < 0 ? "a" : "b"}]
            set drain($side) $x
            set yo [strip_via $x $y3 $wp -1]
            vwire m2 $x [strip_via $x $y5 $wn 1] $yo
        } else {
            set ylt [strip_via $x $y5 $wn -1]
            rect m1 [expr {$x - 0.13}] $y3 [expr {$x + 0.13}] [expr {$yk + $hk}]
        }
    }
    hwire m2 $ylt [strip 0 $l $n2 0] [strip 0 $l $n2 $n2]
    foreach k {0 2} {
        set x [strip 0 $lt 2 $k]
        vwire m2 $x [strip_via $x $yt $wt 1] $ylt
    }

    # Gates: each half's finger contacts joined along both rows and down a
    # bar outside the devices. oa crosses to the right bar just over the nmos
    # row and ob to the left bar just under the pmos row, at right angles to
    # each other's drain line.
    set xbar [expr {[strip 0 $l $n2 $n2] + 0.28}]
    foreach s {-1 1} {
        foreach yg [list $gn $gp] {
            rect m1 [expr {$s * 0.125}] [expr {$yg - 0.08}] [expr {$s * ($xbar + 0.13)}] [expr {$yg + 0.08}]
        }
        rect m1 [expr {$s * ($xbar - 0.13)}] [expr {$gn - 0.08}] [expr {$s * ($xbar + 0.13)}] [expr {$gp + 0.08}]
    }
    foreach side {a b} y [list [expr {$gn + 0.45}] [expr {$gp - 0.45}]] to [list $xbar -$xbar] {
        via 1 $drain($side) $y h h
        hwire m1 $y $drain($side) $to 0.26
    }

    # Per side: XMIA or XMIB beside the pmos, its reset XMRA or XMRB below
    # it, and the first-stage node (a, b) in a column at xn outside both.
    # The inputs are wider than the pmos fingers and hang down from its top
    # edge into the gate channel, so their drains take oa and ob at the pmos
    # drain height.
    lassign $size(latch_in) w li ni
    set wi [expr {$w / $ni}]
    set yi [expr {$y3 + $wp / 2.0 - $wi / 2.0}]
    set gi [gaterow $yi $wi -1]
    set pi [expr {$li + 0.38}]
    set ui [expr {$xbar + 0.58 + $ni / 2.0 * $pi}]
    set un [expr {$ui + $ni / 2.0 * $pi + 0.51}]
    lassign $size(reset) wr lr
    set ystub [expr {[gaterow $y5 $wr 1] + 0.2}]
    foreach s {-1 1} side {a b} node {oa ob} {
        mos pmos [expr {$s * $ui}] $yi $wi $li $ni 0 1 1
        for {set k 0} {$k <= $ni} {incr k} {
            set x [expr {$s * ($ui + ($k - $ni / 2.0) * $pi)}]
            if {$k % 2} {
                rect m1 [expr {$x - 0.13}] [expr {$yo - 0.18}] [expr {$x + 0.13}] [expr {$yo + 0.18}]
                via 1 $x $yo
            } else {
                rect m1 [expr {$x - 0.13}] $yi [expr {$x + 0.13}] [expr {$yk + $hk}]
            }
        }
        set xo [expr {$s * ($ui + ($ni / 2.0 - 1) * $pi)}]
        hwire m2 $yo $drain($side) $xo
        pin $node m2 $drain($side) $yo

        # oa and ob down to the buffer inputs
        lassign [dict get $buffer($side) in] xb yb
        stack 2 3 $xo $yo
        vwire m3 $xo $yb $yo
        hwire m3 $yb $xo $xb
        land $xb $yb

        set xn [expr {$s * $un}]
        rect m1 [expr {$s * ($ui + $ni / 2.0 * $pi)}] [expr {$gi - 0.08}] [expr {$xn + $s * 0.13}] [expr {$gi + 0.08}]
        stack 1 3 $xn $gi
        set xr [expr {$s * ($un - ($lr + 0.38) / 2.0)}]
        mos nmos $xr $y5 $wr $lr 1 1 0
        set vss [expr {$s * ($un - $lr - 0.38)}]
        rect m1 [expr {$vss - 0.13}] $yk [expr {$vss + 0.13}] $y5
        set yd [strip_via $xn $y5 $wr 1]
        land $xn $yd
        set foot($side) $yd
        hwire m1 $ystub $xr [expr {$s * $xck}] 0.26
        stack 1 4 [expr {$s * $xck}] $ystub h h
    }

    set place(latch_top) [expr {$yk + $hk}]
    set place(well_tie) [expr {$yk + $hk + 1.6}]
    pair_array

    # a and b up to the array, over the drains of its innermost units
    set yjog [expr {$yk + $hk + 0.8}]
    foreach s {-1 1} side {a b} {
        set xn [expr {$s * $un}]
        set xa [expr {$s * $place(column)}]
        vwire m3 $xn $foot($side) $yjog
        hwire m3 $yjog $xn $xa
        vwire m3 $xa $yjog $place(pair_top)
    }

    # tail device, drains on M2, sources up to its own VDDA rail
    set yt $place(tail)
    lassign $size(tail) w l nf
    set wf [expr {$w / $nf}]
    mos pmos 0 $yt $wf $l $nf 0 1 1
    set yv [expr {$yt + $wf / 2.0 + 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip 0 $l $nf $k]
        if {$k % 2} {
            rect m1 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] $yv
        } else {
            set yd [strip_via $x $yt $wf 1 h]
        }
    }
    hwire m2 $yd [strip 0 $l $nf 0] [strip 0 $l $nf $nf]
    hwire m1 $yv -$place(strap) $place(strap) 0.3
    set x1 [strip 0 $l $nf 0]
    set x2 [strip 0 $l $nf $nf]
    ntap [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $yv
    rect nwell [expr {$x1 - 0.75}] [expr {$yt - $wf / 2.0 - 0.4}] [expr {$x2 + 0.75}] [expr {$yv + 0.45}]

    # ckb to the tail gate
    set gt [gaterow $yt $wf -1]
    set yck [expr {$gt - 0.4}]
    foreach x [list [finger 0 $l $nf 0] [finger 0 $l $nf [expr {$nf - 1}]]] {
        gate_stub $x $gt $yck
        stack 1 4 $x $yck
    }
    hwire m4 $yck -$xck $xck
    foreach x [list -$xck $xck] {vwire m4 $x $place(clock_line) $yck}

    # tail vertical
    vwire m3 0 $place(well_tie) $yd
    stack 2 3 0 $yd

    # Tail keeper over the VDDA rail, in the same well, tail on the right
    # strip. Its gate is contacted over the middle fifth only, because a
    # full-length contact row comes within 0.145 um of the strip pads (M1.b).
    # A diffusion under 0.3 um gets wider ends for its contacts, which puts
    # the strips 0.03 um further out than usual.
    lassign $size(keeper) wk lk
    set keeper [string map {. p} "pmos_w${wk}_l${lk}_keeper"]
    generated $keeper sg13_lv_pmos w $wk l $lk nf 1 topc 1 botc 0 polycov 20 \
        conn_gates 0 guard 0 viasrc 0 viadrn 0 viagate 0
    set ykeep [expr {$yv + 0.55 + max($wk, 0.3) / 2.0}]
    put $keeper 0 [expr {$ykeep + 0.095}]
    set xkeep [expr {$lk / 2.0 + ($wk < 0.3 ? 0.22 : 0.19)}]
    rect m1 [expr {-$xkeep - 0.13}] $yv [expr {-$xkeep + 0.13}] $ykeep
    square m1 $xkeep $ykeep 0.2
    via 1 $xkeep $ykeep
    vwire m2 $xkeep $ykeep $yd
    hwire m2 $yd $x2 $xkeep
    set ygate [gaterow $ykeep $wk 1]
    stack 1 4 0 $ygate
    set place(keeper_gate) $ygate

    # supply rails to the straps
    foreach y [list $yl $yk] {
        foreach x [list -$place(vss) $place(vss)] {stack 1 4 $x $y h v}
    }
    foreach y [list [expr {$yl + $h}] [expr {$yk + $hk}] $yv] {
        foreach x [list -$place(vdd) $place(vdd)] {stack 1 4 $x $y h v}
    }
    set place(comparator_top) [expr {$ygate + 0.31}]
}

# Boost reference in the two outer corners under the residue capacitors, on
# the latch row's rails run out to them. Each corner holds half of XMRC, its
# gate contacts on top, and below it XMRU (left) or XMRL (right), both
# diode-connected. REF leaves the inner strip of the nmos and the gate row of
# the pmos for an M3 column at -+xref, which rises through the share switch
# to the REF line at ytop.
proc reference {xref ytop} {
    global size place
    set ylow $place(latch)
    set yhigh $place(latch_top)
    lassign $size(ref_divider) wn ln
    lassign $size(ref_decap) w lc nf
    set half [expr {$nf / 2}]
    set wc [expr {$w / $nf}]
    set yc [expr {$yhigh + 0.5 + $wc / 2.0}]
    set gc [gaterow $yc $wc 1]
    # the nmos stays clear of the decoupling device's well
    set yn [expr {$yhigh - 1.4 - $wn / 2.0}]
    set gn [gaterow $yn $wn 1]
    set span [expr {$half / 2.0 * ($lc + 0.38)}]
    set uc [expr {$xref + 1.12 + $span}]
    set step [expr {($ln + 0.38) / 2.0}]
    set un [expr {$xref + 1.0 + $step}]
    set outer [expr {$uc + $span + 0.6}]

    foreach s {-1 1} {
        set column [expr {$s * $xref}]

        # rails and ties
        foreach y [list $ylow $yhigh] {
            hwire m1 $y [expr {$s * $place(strap)}] [expr {$s * $outer}] 0.3
        }
        lassign [lsort -real [list [expr {$s * ($place(strap) + 0.8)}] [expr {$s * ($outer - 0.15)}]]] x1 x2
        ptap $x1 $x2 $ylow
        lassign [lsort -real [list [expr {$s * ($uc - $span - 0.3)}] [expr {$s * ($uc + $span + 0.3)}]]] x1 x2
        ntap $x1 $x2 $yhigh
        rect nwell [expr {$x1 - 0.45}] [expr {$yhigh - 0.45}] [expr {$x2 + 0.45}] [expr {$gc + 0.4}]

        # XMRC half: every strip on VDDA, gate row on REF
        set xc [expr {$s * $uc}]
        mos pmos $xc $yc $wc $lc $half 1 0 1
        for {set k 0} {$k <= $half} {incr k} {
            set x [strip $xc $lc $half $k]
            rect m1 [expr {$x - 0.13}] $yhigh [expr {$x + 0.13}] $yc
        }
        rect m1 [expr {$column - $s * 0.155}] [expr {$gc - 0.08}] [expr {$s * ($xref + 1.12)}] [expr {$gc + 0.08}]
        stack 1 3 $column $gc

        # XMRU or XMRL, REF on the inner strip
        set xn [expr {$s * $un}]
        set inner [expr {$xn - $s * $step}]
        set far [expr {$xn + $s * $step}]
        mos nmos $xn $yn $wn $ln 1 1 0 1
        set y [strip_via $inner $yn $wn 1]
        hwire m2 $y $inner $column
        stack 2 3 $column $y
        vwire m3 $column $y $ytop
        if {$s < 0} {
            # XMRU: drain and gate on VDDA
            rect m1 [expr {$far - 0.13}] $yn [expr {$far + 0.13}] [expr {$gn + 0.08}]
            gate_stub $xn $gn $yhigh
        } else {
            # XMRL: drain and gate on REF, source on VSS
            rect m1 [expr {$inner - 0.13}] $yn [expr {$inner + 0.13}] [expr {$gn + 0.08}]
            rect m1 [expr {$far - 0.13}] $ylow [expr {$far + 0.13}] $yn
        }
    }
}

# Gate control on a row of its own at y0, between the isolation switches. From
# left to right XGB, XGE, XGD3, XGD2, XGD1 and XGC, so that the delay chain
# runs right to left into XGE. XGD1 and input A of XGC face each other at
# x = 0, where SAMPLE comes down from the top edge and leaves on M4 for XGB.
# gate_delay2 hops over XGD1 and XGC to input B on M3.
proc gate_control {y0} {
    global size
    set h 4.0
    lassign $size(inv) wn wp
    lassign $size(nor) nn np
    lassign $size(gate_delay) dn dp dl
    set x1 -1.0
    set x2 [expr {$x1 - 2.0}]
    set x3 [expr {$x2 - 2.0}]
    set xe [expr {$x3 - 2.0}]
    set xb [expr {$xe - 1.75}]
    set xc [expr {$x1 + 2.2}]
    logic_rails [expr {$xb - 1.2}] [expr {$xc + 1.6}] $y0 $h 1.9
    set sample_b [inverter $xb 1 $y0 $h $wn $wp]
    set discharge [nor2 $xe -1 $y0 $h $nn $np]
    set delay3 [inverter $x3 -1 $y0 $h $dn $dp $dl]
    set delay2 [inverter $x2 -1 $y0 $h $dn $dp $dl]
    set delay1 [inverter $x1 -1 $y0 $h $dn $dp $dl]
    set connect [nor2 $xc -1 $y0 $h $nn $np]

    # neighbours on M2
    lassign [dict get $discharge a] x y
    hwire m2 $y [dict get $sample_b out] $x
    lassign [dict get $discharge b] x y
    hwire m2 $y [dict get $delay3 out] $x
    lassign [dict get $delay3 in] x y
    hwire m2 $y [dict get $delay2 out] $x
    lassign [dict get $delay2 in] x y
    hwire m2 $y [dict get $delay1 out] $x

    # SAMPLE where XGD1 and XGC face each other, then on M4 to XGB. Both
    # inputs' M1 and M2 are filled in between their vias.
    lassign [dict get $delay1 in] xs1 ys1
    lassign [dict get $connect a] xs2 ys2
    rect m1 [expr {$xs1 - 0.155}] [expr {$ys2 - 0.13}] [expr {$xs2 + 0.155}] [expr {$ys1 + 0.13}]
    rect m2 [expr {$xs1 - 0.155}] [expr {$ys2 - 0.1}] [expr {$xs2 + 0.155}] [expr {$ys1 + 0.1}]
    set ys [expr {($ys1 + $ys2) / 2.0}]
    stack 2 4 0 $ys
    lassign [dict get $sample_b in] x y
    square m2 $x $y 0.2
    stack 2 4 $x $y
    hwire m4 $ys $x 0 0.26

    # gate_delay2 over to input B of XGC
    set x [dict get $delay2 out]
    set y [expr {$y0 + 1.1}]
    lassign [dict get $connect b] xi yi
    stack 2 3 $x $y
    hwire m3 $y $x $xi
    vwire m3 $xi $y $yi
    land $xi $yi

    # outputs up to M3 (discharge) and M4 (connect)
    set y [expr {$y0 + 2.4}]
    stack 2 3 $xe $y
    stack 2 4 $xc $y
    return [dict create sample [list 0 $ys] discharge [list $xe $y] connect [list $xc $y]]
}

proc top_cell {} {
    global size boot place

    # Bootstrapped switches over the top edge of the residue capacitors: the
    # two halves of CLEAR in the middle, SHARE at either end, all mirrored
    # about the centre line with their terminals outward. The gap between
    # them takes the gate nets up from the pairs and the supply straps. The
    # isolation switches stand above all four, out to the edge.
    set clear_cell [boot_cell kempas_core_boot_clear $boot(clear)]
    set share_cell [boot_cell kempas_core_boot $boot(share)]
    set iso_cell [boot_cell kempas_core_iso $boot(iso) iso]
    set wide(clear) [dict get $clear_cell width]
    set wide(share) [dict get $share_cell width]
    set wide(iso) [dict get $iso_cell width]
    set xl [expr {1.0 + $wide(clear)}]
    set place(vss) [expr {$xl + 1.9}]
    set place(vdd) [expr {$xl + 2.5}]
    set place(strap) [expr {$place(vdd) + 0.3}]
    set side $size(residue_cap)
    set plate [expr {$side + 1.2}]
    set gap 1.2
    set edge [expr {max($gap / 2.0 + $plate, $xl + 3.3 + $wide(share))}]
    set xs [expr {$edge - 0.3}]

    load kempas_core -silent

    # residue capacitors, bottom plates joined across the gap
    foreach s {-1 1} {
        put [capacitor $side] [expr {$s * ($gap + $plate) / 2.0}] [expr {$plate / 2.0}]
    }
    rect m5 [expr {-$gap / 2.0}] 0 [expr {$gap / 2.0}] $plate

    comparator

    set yb [expr {$plate + 0.6 - 3.5}]
    if {$yb - 0.15 < $place(comparator_top) + 0.4} {
        error "residue capacitors of $side um leave no room for the comparator under the switches"
    }
    put kempas_core_boot_clear -$xl $yb
    put kempas_core_boot_clear $xl $yb h
    put kempas_core_boot -$xs $yb
    put kempas_core_boot $xs $yb h
    foreach {name x} {EN 0.4 A 3.0 B 4.0} {
        set share($name) [expr {$xs - $x}]
        set clear($name) [expr {$xl - $x}]
    }
    set yshare [expr {$yb + 10.4}]
    set ytop [expr {$yb + 10.9}]
    set yres [expr {$yb + 11.4}]

    # supply straps, and the boot rails run on to them
    foreach y [list $yb [expr {$yb + 4.0}]] {
        hwire m1 $y -$xs $xs 0.3
    }
    foreach s {-1 1} {
        set vss [expr {$s * $place(vss)}]
        set vdd [expr {$s * $place(vdd)}]
        stack 1 4 $vss $yb h v
        stack 1 4 $vdd [expr {$yb + 4.0}] h v
        vwire m4 $vss $place(pins) $yb
        vwire m4 $vdd $place(pins) [expr {$yb + 4.0}]
    }
    pin VSS m4 -$place(vss) $place(pins)
    pin VDDA m4 $place(vdd) $place(pins)

    # capacitor bottom plates meet VSS in the gap, away from the MIM
    foreach y [list $place(plate_tie) [expr {$plate - 4.0}]] {
        hwire m4 $y -$place(vss) $place(vss)
        via 4 0 $y h v
    }

    # keeper gate up to the upper tie
    vwire m4 0 $place(keeper_gate) [expr {$plate - 4.0}]

    # Residue nodes and main pair gates. The top plates come out at the
    # bottom edge onto the residue gate columns of the pair array; those and
    # the main pair's gate columns turn out to the gaps and up to the switches.
    set xiso [expr {$edge - $wide(iso) - 0.13}]
    if {$xiso < 10.3} {
        error "isolation switches with [lindex $boot(iso) 3] um capacitors leave no room for the gate control"
    }
    foreach {name x} {EN 0.4 A 3.0 B 4.0} {set iso($name) [expr {$xiso + $x}]}
    set xgap [expr {$place(vdd) + 2.0}]
    lassign $place(gate_res) xr yr
    lassign $place(gate_top) xt yt
    set yhigh [expr {$yb - 0.8}]
    set ylow [expr {$yb - 1.3}]
    foreach s {-1 1} res {RESP RESN} gate {GP GN} input {TOPP TOPN} {
        set x1 [expr {$s * $xr}]
        set x2 [expr {$s * ($xl + 0.5)}]
        set xtab [expr {$s * ($xr + 1.8)}]
        set ytab -1.4
        rect m6 [expr {$xtab - 0.82}] $ytab [expr {$xtab + 0.82}] 1.8
        topvia $xtab $ytab
        stack 4 5 $xtab $ytab h v
        hwire m4 $ytab $xtab $x1
        stack 3 4 $x1 $ytab v h
        vwire m3 $x1 $ytab $yhigh
        hwire m3 $yhigh $x1 $x2
        vwire m3 $x2 $yhigh $yres
        stack 3 4 $x2 $yres v h
        pin $res m3 $x1 $yr

        set x1 [expr {$s * $xt}]
        vwire m3 $x1 $yt $ylow
        hwire m3 $ylow $x1 [expr {$s * $xgap}]
        pin $gate m3 $x1 $yt
        hwire m4 $ytop [expr {$s * $share(A)}] [expr {$s * $edge}]
        pin $input m4 [expr {$s * ($edge - 0.1)}] $ytop

        foreach {x y} [list $share(B) $yres $clear(A) $yres $clear(B) $yres $share(A) $ytop \
                            $clear(EN) $ytop $share(EN) $yshare] {
            stack 3 4 [expr {$s * $x}] $y v h
        }
        hwire m4 $yres [expr {$s * $share(B)}] [expr {$s * $clear(A)}]
    }
    hwire m4 $yres -$clear(B) $clear(B)
    hwire m4 $ytop -$clear(EN) $clear(EN)
    hwire m4 $yshare -$share(EN) $share(EN)
    pin MIDDLE m4 0 $yres
    pin CLEAR m4 0 $ytop
    pin SHARE m4 0 $yshare

    # REF on one M4 line over the four switches, fed at both ends
    set yref [expr {$yb + 13.1}]
    set share(REF) [expr {$xs - [dict get $share_cell ref]}]
    set clear(REF) [expr {$xl - [dict get $clear_cell ref]}]
    set xref [expr {$xs - [dict get $share_cell track]}]
    reference $xref $yref
    foreach s {-1 1} {
        foreach x [list $share(REF) $clear(REF) $xref] {
            stack 3 4 [expr {$s * $x}] $yref v h
        }
    }
    hwire m4 $yref -$share(REF) $share(REF)
    pin REF m4 0 $yref

    # Isolation switches over the other four, mirrored so that their
    # terminals face the centre. Their capacitors keep 1.1 um from the CLEAR
    # and SHARE capacitors, and the straps rise on M3 to their lower rails.
    set cap [expr {max([lindex $boot(clear) 3], [lindex $boot(share) 3])}]
    set yi [expr {$yb + max(13.6, $cap + 2.3)}]
    put kempas_core_iso -$xiso $yi h
    put kempas_core_iso $xiso $yi
    foreach s {-1 1} {
        set vss [expr {$s * $place(vss)}]
        set vdd [expr {$s * $place(vdd)}]
        vwire m3 $vss $yb $yi
        stack 1 3 $vss $yi h v
        vwire m3 $vdd [expr {$yb + 4.0}] [expr {$yi + 4.0}]
        stack 1 3 $vdd [expr {$yi + 4.0}] h v
    }

    # gate control between the switches, on their rails
    foreach y [list $yi [expr {$yi + 4.0}]] {
        hwire m1 $y -$xiso $xiso 0.3
    }
    set control [gate_control $yi]
    lassign [dict get $control connect] xc yc
    lassign [dict get $control discharge] xd yd
    lassign [dict get $control sample] xs ys
    hwire m4 $yc -$iso(EN) $iso(EN)

    # Per side: EN on connect, GP up the gap, in between the REF line and the
    # switch to B and on to the drain of XDGP over the switch's upper VSS
    # rail, and TOPP up the outer edge and in along the switch to A. GP
    # crosses under the CLEAR capacitor on M2 rather than M4, which halves its
    # coupling to the capacitor's bottom plate.
    lassign $size(gate_discharge) w l
    set yturn [expr {($yref + $yi) / 2.0}]
    set yn [expr {$yi + 13.5}]
    set ygate [expr {$yi + 14.7}]
    set ya [expr {$yi + 10.9}]
    foreach s {-1 1} {
        stack 3 4 [expr {$s * $iso(EN)}] $yc v h

        set xg [expr {$s * $iso(B)}]
        set xn [expr {$s * ($iso(B) + 0.255)}]
        set xv [expr {$s * ($iso(B) + 0.51)}]
        mos nmos $xn $yn $w $l 1 1 0
        rect m1 [expr {$xv - 0.13}] [expr {$yi + 12.5}] [expr {$xv + 0.13}] $yn
        set y [strip_via $xg $yn $w 1]
        land $xg $y
        set xcol [expr {$s * $xgap}]
        vwire m3 $xcol $ylow $yturn
        stack 2 3 $xcol $yturn h v
        hwire m2 $yturn $xcol $xg
        stack 2 3 $xg $yturn h v
        vwire m3 $xg $yturn $y
        gate_stub $xn [gaterow $yn $w 1] $ygate
        via 1 $xn $ygate v h

        set xa [expr {$s * $iso(A)}]
        set xe [expr {$s * ($edge - 0.1)}]
        vwire m4 $xe $ytop $ya
        hwire m4 $ya $xe $xa
        stack 3 4 $xa $ya v h
    }
    set x [expr {$iso(B) + 0.255}]
    hwire m2 $ygate -$x $x
    stack 2 3 $xd $ygate
    vwire m3 $xd $yd $ygate

    # SAMPLE from the top edge
    set yedge [expr {$yi + 4.7 + [lindex $boot(iso) 3]}]
    vwire m3 $xs $ys [expr {$yedge - 0.1}]
    pin SAMPLE m3 $xs [expr {$yedge - 0.1}]
}

if {[catch {
    top_cell
    load kempas_core -silent
    select top cell
    file mkdir [file dirname $output]
    gds write $output
} failure]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
