drc off
snap internal
load quota_nmem

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 with 0.05 um of both metals around the cut
proc via {x y} {
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# wires of width 0.3 between two points on one axis
proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one generated cell for each set of parameters, placed by its centre
set generated [dict create]
proc mos {w l args} {
    global generated
    set key [list $w $l {*}$args]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    foreach {name value} $args {
        dict set p $name $value
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos generated_tmp {*}$p
    set def [instance list celldef generated_tmp]
    select cell generated_tmp
    delete
    dict set generated $key $def
    return $def
}
proc place {name def x y {orient 0}} {
    box position ${x}um ${y}um
    getcell $def $orient child 0 0
    identify $name
    select clear
}

# substrate tie: p+ tap strip under a Metal1 rail
proc tap {x1 x2 y} {
    rect hvpsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect hvpsc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    hwire metal1 $x1 $x2 $y 0.4
}

proc pin {name layer x y {isport 1}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$isport} {
        select area label
        port make
        select clear
    }
}

# FLOORPLAN
# Six columns at a 4 um pitch: D A B B A D in the memory row and the cascode row above it,
# so each memory drain meets its own cascode's source straight up. Fingers are turned by
# 90 degrees (drain up, gate contacts at the sides). The hold switches sit under the memory
# row below a grounded rail, with their drives entering from the bottom edge; the role
# switches sit at the top, their drives leaving from the top edge.
set pitch 4.0
for {set k 0} {$k < 6} {incr k} {
    set col($k) [expr {$k * $pitch}]
}
set xc 10.0
set ymem 0.0
set ycas 9.4
set yrole 14.5
set yhold -9.0
set left -4.9
set right 24.9

# MEMORIES
# W5 L10 each as two W2.5 fingers. A's gate contacts face outwards, B's face each other.
set mem_left  [mos 2.5 10 viagate 0 topc 0 botc 1]
set mem_right [mos 2.5 10 viagate 0 topc 1 botc 0]
place XDM1  $mem_left  $col(0) $ymem 90
place XA_1  $mem_left  $col(1) $ymem 90
place XB_1  $mem_right $col(2) $ymem 90
place XB_2  $mem_left  $col(3) $ymem 90
place XA_2  $mem_right $col(4) $ymem 90
place XDM2  $mem_right $col(5) $ymem 90

# CASCODES
# W5 L3 each as two W2.5 fingers on vbnc; the dummies' gates face outwards
set cas_left  [mos 2.5 3 viagate 0 topc 0 botc 1]
set cas_right [mos 2.5 3 viagate 0 topc 1 botc 0]
place XDC1  $cas_left  $col(0) $ycas 90
place XAC_1 $cas_right $col(1) $ycas 90
place XBC_1 $cas_right $col(2) $ycas 90
place XBC_2 $cas_right $col(3) $ycas 90
place XAC_2 $cas_right $col(4) $ycas 90
place XDC2  $cas_right $col(5) $ycas 90

# ROLE SWITCHES
# mirrored about the centre: XRA XOA | XOB XRB, source side (da, db) down
set role_wide_left  [mos 4 0.45 topc 0 botc 1 viagate 0]
set role_wide_right [mos 4 0.45 topc 1 botc 0 viagate 0]
set role_left  [mos 2 0.45 topc 0 botc 1 viagate 0]
set role_right [mos 2 0.45 topc 1 botc 0 viagate 0]
set xra 1.0
set xoa 6.5
set xob [expr {2 * $xc - $xoa}]
set xrb [expr {2 * $xc - $xra}]
place XRA $role_wide_left  $xra $yrole 90
place XOA $role_left       $xoa $yrole 90
place XOB $role_right      $xob $yrole 90
place XRB $role_wide_right $xrb $yrole 90

# HOLD SWITCHES
# XDA XSDA XL XSDB XDB in one row, gate contacts down towards their drives
set link [mos 0.6 0.45 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
set dummy [mos 0.28 0.45 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
set xda -1.0
set xsda 1.6
set xl 9.4
set xsdb [expr {2 * $xc - $xsda}]
set xdb [expr {2 * $xc - $xda}]
place XDA  $link  $xda  $yhold
place XSDA $dummy $xsda $yhold
place XL   $link  $xl   $yhold
place XSDB $dummy $xsdb $yhold
place XDB  $link  $xdb  $yhold

# SUBSTRATE RAILS
# R1 under the memory row, R0 under the hold switches, R2 at the top, joined by the outer
# walls. R0 runs between the hold row and the p2d bus to shield the hold tracks, because
# p2d's 17 um run 2 um below them put 0.12 fF on gb and raised the held copy by 1.5 %.
set yr0 -11.5
set yr1 -7.0
set yr2 17.5
tap $left $right $yr0
tap $left $right $yr1
tap $left $right $yr2
vwire metal1 [expr {$left + 0.3}] $yr0 $yr2
vwire metal1 [expr {$right - 0.3}] $yr0 $yr2

# every memory finger's source down to R1
for {set k 0} {$k < 6} {incr k} {
    rect metal2 [expr {$col($k) - 0.4}] $yr1 [expr {$col($k) + 0.4}] [expr {$ymem - 5.09}]
    via $col($k) $yr1
}

# dummy columns: gate, drain and source joined by a wall from R1 to the cascode row
foreach k {0 5} side {-1 1} {
    set xg [expr {$col($k) + $side * 1.375}]
    set xo [expr {$col($k) + $side * 1.665}]
    set xi [expr {$col($k) + $side * 1.0}]
    rect metal1 [expr {min($xo, $xg - $side * 0.08)}] $yr1 [expr {max($xo, $xg - $side * 0.08)}] [expr {$ycas + 1.84}]
    foreach y [list [expr {$ymem - 5.19}] [expr {$ymem + 5.19}] [expr {$ycas - 1.69}] [expr {$ycas + 1.69}]] {
        rect metal1 [expr {min($xo, $xi)}] [expr {$y - 0.15}] [expr {max($xo, $xi)}] [expr {$y + 0.15}]
    }
}

# QA AND QB
# each memory drain straight up to its cascode's source; qb joins the two middle columns
# on Metal1, qa the two outer ones on Metal2 across them
for {set k 1} {$k < 5} {incr k} {
    rect metal1 [expr {$col($k) - 0.5}] [expr {$ymem + 5.04}] [expr {$col($k) + 0.5}] [expr {$ycas - 1.54}]
}
hwire metal1 $col(2) $col(3) 6.2
hwire metal2 $col(1) $col(4) 6.9
via $col(1) 6.9
via $col(4) 6.9

# VBNC
# across the middle of the cascode fingers, out through the top edge between XOA and XOB
set yvbnc $ycas
rect metal1 [expr {$col(1) + 1.295}] [expr {$yvbnc - 0.15}] [expr {$col(4) + 1.455}] [expr {$yvbnc + 0.15}]
via $xc $yvbnc
vwire metal2 $xc $yvbnc 18.2

# DA AND DB
# da on Metal1 at 12.1 from the outer columns to the left edge; db rises on Metal2 over it
# to its own bar at 12.9, which runs to the right edge
set yda 12.1
set ydb 12.9
set xda_edge -2.8
set xroa_edge -3.6
set xdb_edge [expr {2 * $xc - $xda_edge}]
set xrob_edge [expr {2 * $xc - $xroa_edge}]
foreach k {1 4} {
    rect metal1 [expr {$col($k) - 0.5}] [expr {$ycas + 1.54}] [expr {$col($k) + 0.5}] [expr {$yda + 0.15}]
}
foreach k {2 3} {
    rect metal2 [expr {$col($k) - 0.4}] [expr {$ycas + 1.59}] [expr {$col($k) + 0.4}] [expr {$ydb + 0.15}]
    via $col($k) $ydb
}
hwire metal1 $xda_edge $col(4) $yda
hwire metal1 $col(2) $xdb_edge $ydb
via $xda_edge $yda
via $xdb_edge $ydb
vwire metal2 $xda_edge $yda $yhold
vwire metal2 $xdb_edge $ydb $yhold

# ROLE SWITCH WIRING
# lower strips to da and db, upper strips to o (inner pair) and r (outer pair)
set yo 15.7
set yr 16.5
foreach x [list $xra $xoa] {
    rect metal1 [expr {$x - 0.3}] [expr {$yda - 0.15}] [expr {$x + 0.3}] [expr {$yrole - 0.415}]
}
foreach x [list $xob $xrb] {
    rect metal1 [expr {$x - 0.3}] [expr {$ydb - 0.15}] [expr {$x + 0.3}] [expr {$yrole - 0.415}]
}
foreach x [list $xoa $xob] {
    rect metal1 [expr {$x - 0.3}] [expr {$yrole + 0.415}] [expr {$x + 0.3}] [expr {$yo + 0.15}]
}
foreach x [list $xra $xrb] {
    rect metal1 [expr {$x - 0.3}] [expr {$yrole + 0.415}] [expr {$x + 0.3}] [expr {$yr + 0.15}]
}
hwire metal1 [expr {$xoa - 0.3}] [expr {$xob + 0.3}] $yo
hwire metal1 [expr {$xra - 0.3}] [expr {$xrb + 0.3}] $yr

# role drives: each gate contact reaches a via 0.55 um outside its switch; roa and rob
# run down the outer edges to the diode switches as well
proc gate_out {xpad y side} {
    set xvia [expr {$xpad + $side * 0.55}]
    rect metal1 [expr {min($xpad, $xvia) - 0.08}] [expr {$y - 0.205}] [expr {max($xpad, $xvia) + 0.08}] [expr {$y + 0.205}]
    via $xvia $y
    return $xvia
}
set xvra [gate_out [expr {$xra - 2.125}] $yrole -1]
set xvoa [gate_out [expr {$xoa - 1.125}] $yrole -1]
set xvob [gate_out [expr {$xob + 1.125}] $yrole 1]
set xvrb [gate_out [expr {$xrb + 2.125}] $yrole 1]
hwire metal2 $xroa_edge $xvra $yrole
hwire metal2 $xvrb $xrob_edge $yrole
set xrnb $xvoa
set xrna $xvob
vwire metal2 $xrnb $yrole 18.2
vwire metal2 $xrna $yrole 18.2

# HOLD NODES
# ga: the outer memory columns' gate strips join under the row (between the sources and
# R1), then drop through R1 to the ga track. gb: the middle strips join and drop at the
# centre. Only the link's and the dummies' gates and the diode switches meet these nets.
set yga_bus -5.85
set yhold_track -7.8
set xga_drop 1.6
set xgb_drop 10.0
set xga_l [expr {$col(1) - 1.375}]
set xga_r [expr {$col(4) + 1.375}]
foreach x [list $xga_l $xga_r] {
    rect metal1 [expr {$x - 0.08}] [expr {$yga_bus - 0.15}] [expr {$x + 0.08}] [expr {$ymem - 4.9}]
}
rect metal1 [expr {$xga_drop - 0.15}] [expr {$yga_bus - 0.15}] [expr {$xga_r + 0.08}] [expr {$yga_bus + 0.15}]
via $xga_drop $yga_bus
vwire metal2 $xga_drop $yga_bus $yhold_track
via $xga_drop $yhold_track
rect metal1 [expr {$col(2) + 1.295}] [expr {$ymem - 4.94}] [expr {$col(3) - 1.295}] [expr {$ymem - 4.44}]
rect metal1 [expr {$col(2) + 1.295}] [expr {$ymem + 4.44}] [expr {$col(3) - 1.295}] [expr {$ymem + 4.94}]
via $xgb_drop [expr {$ymem - 4.69}]
vwire metal2 $xgb_drop [expr {$ymem - 4.69}] $yhold_track
via $xgb_drop $yhold_track

# hold tracks: ga from XDA to XL, gb from XL to XDB, each switch terminal straight up
hwire metal1 [expr {$xda + 0.415}] [expr {$xl - 0.415}] $yhold_track
hwire metal1 [expr {$xl + 0.415}] [expr {$xdb - 0.415}] $yhold_track
foreach x [list [expr {$xda + 0.415}] [expr {$xsda - 0.415}] [expr {$xsda + 0.415}] [expr {$xl - 0.415}] \
               [expr {$xl + 0.415}] [expr {$xsdb - 0.415}] [expr {$xsdb + 0.415}] [expr {$xdb - 0.415}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$yhold + 0.05}] [expr {$x + 0.13}] $yhold_track
}

# da and db reach the diode switches' outer terminals
via $xda_edge $yhold
via $xdb_edge $yhold
hwire metal1 $xda_edge [expr {$xda - 0.415}] $yhold
hwire metal1 [expr {$xdb + 0.415}] $xdb_edge $yhold

# HOLD SWITCH DRIVES
# from below only: roa and rob round the end of da and db, p2d along the bottom under R0,
# p2 up the middle to the link
set yroa [expr {$yhold - 0.875}]
set yp2d -12.6
proc gate_down {x ypad yend} {
    set yvia [expr {$ypad - 0.45}]
    vwire metal1 $x $ypad $yvia 0.2
    via $x $yvia
    vwire metal2 $x $yvia $yend
}
vwire metal2 $xroa_edge $yrole $yroa
vwire metal2 $xrob_edge $yrole $yroa
hwire metal2 $xroa_edge $xda $yroa
hwire metal2 $xdb $xrob_edge $yroa
foreach x [list $xda $xdb] {
    gate_down $x [expr {$yhold - 0.425}] $yroa
}
foreach x [list $xsda $xsdb] {
    gate_down $x [expr {$yhold - 0.275}] $yp2d
    via $x $yp2d
}
hwire metal1 $xsda $xsdb $yp2d
gate_down $xl [expr {$yhold - 0.425}] -13.3

# LABELS
pin vss  metal1 0.0 $yr0
pin r    metal1 $xc $yr
pin o    metal1 $xc $yo
pin p2   metal2 $xl -13.3
pin p2d  metal1 $xc $yp2d
pin rna  metal2 $xrna 18.2
pin rnb  metal2 $xrnb 18.2
pin roa  metal2 $xroa_edge 0.0
pin rob  metal2 $xrob_edge 0.0
pin vbnc metal2 $xc 18.2
pin ga metal1 5.0 $yhold_track 0
pin gb metal1 15.0 $yhold_track 0
pin qa metal2 $xc 6.9 0
pin qb metal1 $xc 6.2 0
pin da metal1 $xc $yda 0
pin db metal1 $xc $ydb 0

select top cell
gds write build/layout/quota_nmem.gds
quit -noprompt
