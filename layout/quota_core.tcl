snap internal

# ---- DEVICE CELLS

# one generated cell per (kind, w, l, pad side), with its geometry read back in microns
proc devcell {kind w l pad} {
    global cells
    set key "$kind/$w/$l/$pad"
    if {[info exists cells($key)]} {return $cells($key)}
    set p [sg13g2::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    foreach k {viasrc viadrn viagate doports} {dict set p $k 0}
    if {$pad eq "top"} {
        dict set p topc 1
        dict set p botc 0
    } else {
        dict set p topc 0
        dict set p botc 1
    }
    set name [magic::gencell_makecell sg13g2::$kind {*}$p]
    load $name
    units microns
    select top cell
    set bb [box values]
    select clear
    set contact [expr {$kind eq "sg13_hv_nmos" ? "hvndiffc" : "hvpdiffc"}]
    box values {*}$bb
    select area $contact
    set dc [select bbox]
    select clear
    select area polycont
    set pc [select bbox]
    select clear
    set gx [expr {([lindex $pc 0] + [lindex $pc 2]) / 2.0}]
    set info [dict create name $name llx [lindex $bb 0] lly [lindex $bb 1] gx $gx \
        sx [expr {[lindex $dc 2] - 0.08 - $gx}] \
        cy0 [lindex $dc 1] cy1 [lindex $dc 3] \
        px [expr {([lindex $pc 2] - [lindex $pc 0]) / 2.0 + 0.05}] \
        py0 [lindex $pc 1] py1 [lindex $pc 3] pad $pad]
    set cells($key) $info
    return $info
}

# ---- DRAWING HELPERS

proc um {v} {return [format "%.3fum" $v]}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

# vias are painted last, so that later metal cannot cover them
set vias {}
proc via {layer x y} {
    global vias
    lappend vias [list $layer $x $y]
}

# Metal2 track and Metal3 link
proc track {y x0 x1} {rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]}
proc link {x y0 y1} {
    rect metal3 [expr {$x - 0.13}] [expr {$y0 - 0.18}] [expr {$x + 0.13}] [expr {$y1 + 0.18}]
    via via2 $x $y0
    via via2 $x $y1
}

# Metal1 from a stripe to height y (the stripe's own column)
proc stripe_to {x y0 y1} {rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1}

# Place one unit with its gate centred at x and its diffusion starting at yb (top pads)
# or ending at yb (bottom pads). Returns the absolute geometry used for wiring.
proc unit {info x yb} {
    set name [dict get $info name]
    if {[dict get $info pad] eq "top"} {
        set dy [expr {$yb - ([dict get $info cy0] - 0.07)}]
    } else {
        set dy [expr {$yb - ([dict get $info cy1] + 0.07)}]
    }
    set dx [expr {$x - [dict get $info gx]}]
    box [um [expr {$dx + [dict get $info llx]}]] [um [expr {$dy + [dict get $info lly]}]] \
        [um [expr {$dx + [dict get $info llx]}]] [um [expr {$dy + [dict get $info lly]}]]
    getcell $name
    set sx [dict get $info sx]
    return [dict create x $x xl [expr {$x - $sx}] xr [expr {$x + $sx}] \
        cy0 [expr {$dy + [dict get $info cy0]}] cy1 [expr {$dy + [dict get $info cy1]}] \
        px [dict get $info px] \
        py0 [expr {$dy + [dict get $info py0]}] py1 [expr {$dy + [dict get $info py1]}] \
        pad [dict get $info pad]]
}

# stripe (side l or r) to a Metal2 track at y
proc sd {u side y} {
    set x [dict get $u x$side]
    set y0 [dict get $u cy0]
    set y1 [dict get $u cy1]
    if {$y - 0.16 < $y0} {stripe_to $x [expr {$y - 0.16}] $y0}
    if {$y + 0.16 > $y1} {stripe_to $x $y1 [expr {$y + 0.16}]}
    via via1 $x $y
}

# stripe (side l or r) drawn on Metal1 to a rail edge at y
proc sd_rail {u side y} {
    set x [dict get $u x$side]
    if {$y < [dict get $u cy0]} {
        stripe_to $x $y [dict get $u cy0]
    } else {
        stripe_to $x [dict get $u cy1] $y
    }
}

# gate pad to a Metal2 track at y (or, with rail, on Metal1 to a rail edge)
proc gate {u y {rail 0}} {
    set x [dict get $u x]
    if {[dict get $u pad] eq "top"} {
        set y0 [dict get $u py0]
        set y1 [expr {$y + ($rail ? 0 : 0.25)}]
    } else {
        set y0 [expr {$y - ($rail ? 0 : 0.25)}]
        set y1 [dict get $u py1]
    }
    stripe_to $x $y0 $y1
    if {!$rail} {via via1 $x $y}
}

# gate joined on Metal1 to the stripes of side(s) given: a diode (one side) or a dummy (both)
proc tie {u sides} {
    set x [dict get $u x]
    set px [dict get $u px]
    set py0 [dict get $u py0]
    set py1 [dict get $u py1]
    foreach side $sides {
        set xs [dict get $u x$side]
        if {[dict get $u pad] eq "top"} {
            stripe_to $xs [dict get $u cy1] $py1
        } else {
            stripe_to $xs $py0 [dict get $u cy0]
        }
        rect metal1 [expr {$xs < $x ? $xs - 0.13 : $x}] $py0 [expr {$xs < $x ? $x : $xs + 0.13}] $py1
    }
}

# substrate or well tie strip: diffusion with a contact row under a Metal1 rail
proc tiestrip {kind x0 x1 y0 y1} {
    set ym [expr {($y0 + $y1) / 2.0}]
    if {$kind eq "p"} {set d hvpsd; set c hvpsc} else {set d hvnsd; set c hvnsc}
    rect metal1 $x0 $y0 $x1 $y1
    rect $d [expr {$x0 + 0.1}] [expr {$ym - 0.3}] [expr {$x1 - 0.1}] [expr {$ym + 0.3}]
    rect $c [expr {$x0 + 0.2}] [expr {$ym - 0.15}] [expr {$x1 - 0.2}] [expr {$ym + 0.15}]
}

proc pin {name layer x y {port 1}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {port make}
}

# ---- DEVICE CELLS USED

set n_sn1 [devcell sg13_hv_nmos 1.25 10 top]
set n_sn2 [devcell sg13_hv_nmos 2.5 3 top]
set n_core [devcell sg13_hv_nmos 2 1 top]
set p_core [devcell sg13_hv_pmos 16 1 top]
set p_sp2 [devcell sg13_hv_pmos 5 2 top]
set p_sp1 [devcell sg13_hv_pmos 1.25 5 bot]

load quota_core -force
snap internal
units microns

# ---- FLOORPLAN (y of rails, tracks and rows, in um)
# Sides A and B are mirror images about x = 0, side A (the inp well) on the left. Metal1
# carries the device stripes, gate stubs and supply rails, Metal2 the horizontal tracks,
# Metal3 the few vertical links between rows.

set xv 23.4             ;# vss side bars, outer edge
set xd 20.8             ;# vdd side bars, outer edge
set y_r0 0.0            ;# vss rail, bottom
set y_c0 {1.5 2.0}      ;# sna snb under the first source row
set yb_sn1 2.6
set y_vbn 4.52
set y_r1 6.7
set yb_sn2 8.6
set y_sn2 {9.0 9.5 10.0 10.5}   ;# gpb sna snb gpa
set y_vbnc 11.85
set yb_n 12.6
set y_n {12.85 13.35 13.85 14.35} ;# ta inp inn tb
set y_g3 {15.4 15.9}            ;# gna gnb
set y_r2 16.4
set y_wb 18.0           ;# bottom of the inp and inn wells
set y_tie 18.5          ;# their ties (the summing nodes)
set yb_p 20.6
set y_ba 28.0
set y_g5 {37.4 37.9}            ;# gpa gpb
set y_wt 38.3
set y_vw 40.2           ;# bottom of the vdd well
set y_r3 40.7
set yb_sp2 42.8
set y_sp2 {43.3 43.8 44.3 44.8} ;# gnb spa spb gna
set y_g4 {48.6 49.1}            ;# vbpc vbp
set yb_sp1 49.9
set y_c4 {51.7 52.2}            ;# spa spb
set y_r4 52.7
set y_top 54.2

# ---- NMOS SOURCE ROW (XSNA1, XSNB1)
# One W1.25 L10 finger each, the finger width of the bias's N unit (quota_bias: four such
# fingers), so that each source carries exactly a quarter of the unit at every corner:
# split into W0.63 and W0.62 fingers (a cross quad over two rows) they carried 7 % less
# and the core's N and P halves no longer matched (doc/design-notes.md, 29).
# Dummy, A, B, dummy; the gates face one vbn track above, the drains tracks below.

set r0t [expr {$y_r0 + 1.0}]
set r1t [expr {$y_r1 + 1.0}]
lassign $y_c0 ya0 yb0

set u [unit $n_sn1 -16.8 $yb_sn1]
tie $u {l r}; sd_rail $u l $r0t; sd_rail $u r $r0t
set u [unit $n_sn1 -5.6 $yb_sn1]
sd $u l $ya0; sd_rail $u r $r0t; gate $u $y_vbn
set u [unit $n_sn1 5.6 $yb_sn1]
sd_rail $u l $r0t; sd $u r $yb0; gate $u $y_vbn
set u [unit $n_sn1 16.8 $yb_sn1]
tie $u {l r}; sd_rail $u l $r0t; sd_rail $u r $r0t

foreach y $y_c0 {track $y -17.4 17.4}
track $y_vbn -6.2 6.2

# ---- NMOS CASCODE ROW (XSNA2, XSNB2): D A B B A D

lassign $y_sn2 t_gpb t_sna t_snb t_gpa
set u [unit $n_sn2 -10.5 $yb_sn2]
tie $u {l r}; sd_rail $u l $r1t; sd_rail $u r $r1t
set u [unit $n_sn2 -6.3 $yb_sn2]
sd $u l $t_gpb; sd $u r $t_sna; gate $u $y_vbnc
set u [unit $n_sn2 -2.1 $yb_sn2]
sd $u l $t_gpa; sd $u r $t_snb; gate $u $y_vbnc
set u [unit $n_sn2 2.1 $yb_sn2]
sd $u l $t_snb; sd $u r $t_gpa; gate $u $y_vbnc
set u [unit $n_sn2 6.3 $yb_sn2]
sd $u l $t_sna; sd $u r $t_gpb; gate $u $y_vbnc
set u [unit $n_sn2 10.5 $yb_sn2]
tie $u {l r}; sd_rail $u l $r1t; sd_rail $u r $r1t

foreach y $y_sn2 {track $y -8.9 8.9}
track $y_vbnc -6.9 6.9

# ---- NMOS CORE ROW (XNA, XNB, XDNA, XDNB)
# Core pairs and diodes are drawn from one W2 unit, so that the 1:4 ratio of diode to
# pair holds in the model too (W4 pair units beside W2 diode units gave 15 % less I_Q at
# tt). Each half reads dB dA A B B A A B B A D outwards from the centre, and the other
# half is its mirror: common-centroid for both ratios.
# Drains face outwards on each half. The four source/drain tracks run over the units in
# the order ta inp inn tb, so that each summing node couples to its own side's branch
# node and both see the same: with inp at the bottom, inn took 8.7 fF from ta and inp 1.1.

lassign $y_n t_ta t_inp t_inn t_tb
lassign $y_g3 t_gna t_gnb
array set t_of [list ta $t_ta tb $t_tb inp $t_inp inn $t_inn gna $t_gna gnb $t_gnb]
array set drain_of {A ta B tb dA gnb dB gna}
array set source_of {A inp B inn dA inp dB inn}
array set gate_of {A gna B gnb dA gnb dB gna}
set half {dB dA A B B A A B B A D}
for {set i 0} {$i < 11} {incr i} {
    set kind [lindex $half $i]
    foreach sign {-1 1} {
        set x [expr {$sign * (1.0 + 2.0 * $i)}]
        set u [unit $n_core $x $yb_n]
        set out [expr {$sign < 0 ? "l" : "r"}]
        set in [expr {$sign < 0 ? "r" : "l"}]
        if {$kind eq "D"} {
            tie $u {l r}
            gate $u $y_r2 1
            continue
        }
        if {[string index $kind 0] eq "d"} {
            # drain and gate are one net: joined beside the pad
            tie $u $out
        } else {
            sd $u $out $t_of($drain_of($kind))
        }
        sd $u $in $t_of($source_of($kind))
        gate $u $t_of($gate_of($kind))
    }
}
foreach y $y_n {track $y -20.0 20.0}
foreach y $y_g3 {track $y -19.6 19.6}

# ---- SUBSTRATE TIES AND VSS
# Three rails under, between and over the NMOS rows, joined by side bars.

tiestrip p -$xv $xv $y_r0 $r0t
tiestrip p -$xv $xv $y_r1 $r1t
tiestrip p -$xv $xv $y_r2 [expr {$y_r2 + 1.0}]
rect metal1 -$xv $y_r0 [expr {-$xv + 0.8}] [expr {$y_r2 + 1.0}]
rect metal1 [expr {$xv - 0.8}] $y_r0 $xv [expr {$y_r2 + 1.0}]

# ---- INPUT PMOS WELLS (XPA, XDPA in the inp well; XPB, XDPB in the inn well)
# Each well holds D P P dP P P D in W16 units above its tie strip. The two wells are
# exact mirror images, so their junction and wiring capacitance on inp and inn are
# equal. The sources and dummies drop straight onto the tie strip.

lassign $y_g5 t_gpa5 t_gpb5
foreach {sign well own other drain} {-1 inp gpa gpb ba 1 inn gpb gpa bb} {
    set xc [expr {$sign * 9.1}]
    set wx0 [expr {$xc - 8.06}]
    set wx1 [expr {$xc + 8.06}]
    rect nwell $wx0 $y_wb $wx1 $y_wt
    tiestrip n [expr {$wx0 + 0.56}] [expr {$wx1 - 0.56}] $y_tie [expr {$y_tie + 1.0}]
    set tt [expr {$y_tie + 1.0}]
    set gy [expr {$own eq "gpa" ? $t_gpa5 : $t_gpb5}]
    set dy [expr {$other eq "gpa" ? $t_gpa5 : $t_gpb5}]
    foreach k {-3 -2 -1 0 1 2 3} {
        set u [unit $p_core [expr {$xc + 2.2 * $k}] $yb_p]
        # drains face away from the well's centre; the mirror well flips them again
        set out [expr {$k < 0 || ($k == 0 && $sign < 0) ? "l" : "r"}]
        set in [expr {$out eq "l" ? "r" : "l"}]
        if {abs($k) == 3} {
            tie $u {l r}
            sd_rail $u l $tt
            sd_rail $u r $tt
        } elseif {$k == 0} {
            tie $u $out
            sd_rail $u $in $tt
            gate $u $dy
        } else {
            sd $u $out $y_ba
            sd_rail $u $in $tt
            gate $u $gy
        }
    }
    track $y_ba [expr {$xc - 7.0}] [expr {$xc + 7.0}]
}
foreach y $y_g5 {track $y -16.3 16.3}

# ---- PMOS SOURCE WELL (XSPA1, XSPB1, XSPA2, XSPB2 at vdd)
# Cascode row over its tie strip, then the unit sources with their pads turned down so
# that both rows share one pair of bias tracks, then the top rail.

set r3t [expr {$y_r3 + 1.0}]
rect nwell -21.5 $y_vw 21.5 $y_top
tiestrip n -$xd $xd $y_r3 $r3t
tiestrip n -$xd $xd $y_r4 [expr {$y_r4 + 1.0}]
rect metal1 -$xd $y_r3 [expr {-$xd + 0.8}] [expr {$y_r4 + 1.0}]
rect metal1 [expr {$xd - 0.8}] $y_r3 $xd [expr {$y_r4 + 1.0}]

lassign $y_sp2 t_gnb2 t_spa t_spb t_gna2
lassign $y_g4 t_vbpc t_vbp
set u [unit $p_sp2 -8.0 $yb_sp2]
tie $u {l r}; sd_rail $u l $r3t; sd_rail $u r $r3t
set u [unit $p_sp2 -4.8 $yb_sp2]
sd $u l $t_gnb2; sd $u r $t_spa; gate $u $t_vbpc
set u [unit $p_sp2 -1.6 $yb_sp2]
sd $u l $t_gna2; sd $u r $t_spb; gate $u $t_vbpc
set u [unit $p_sp2 1.6 $yb_sp2]
sd $u l $t_spb; sd $u r $t_gna2; gate $u $t_vbpc
set u [unit $p_sp2 4.8 $yb_sp2]
sd $u l $t_spa; sd $u r $t_gnb2; gate $u $t_vbpc
set u [unit $p_sp2 8.0 $yb_sp2]
tie $u {l r}; sd_rail $u l $r3t; sd_rail $u r $r3t
foreach y $y_sp2 {track $y -6.8 6.8}
track $t_vbpc -5.4 5.4

lassign $y_c4 t_spa4 t_spb4
set yb_sp1_top [expr {$yb_sp1 + 1.25}]
foreach {x kind} {-15.5 D -9.3 A -3.1 B 3.1 B 9.3 A 15.5 D} {
    set u [unit $p_sp1 $x $yb_sp1_top]
    set own [expr {$kind eq "A" ? $t_spa4 : $t_spb4}]
    if {$kind eq "D"} {
        tie $u {l r}
        sd_rail $u l $y_r4
        sd_rail $u r $y_r4
    } elseif {$x < 0} {
        sd $u l $own; sd_rail $u r $y_r4; gate $u $t_vbp
    } else {
        sd_rail $u l $y_r4; sd $u r $own; gate $u $t_vbp
    }
}
foreach y $y_c4 {track $y -12.6 12.6}
track $t_vbp -9.9 9.9

# ---- LINKS BETWEEN ROWS (Metal3)
# Side A's nets at negative x, side B's mirrored.

link -6.0 $ya0 $t_sna
link 6.0 $yb0 $t_snb
link -3.0 $t_gpb $t_gpb5
link 3.0 $t_gpa $t_gpa5
link -4.4 $t_gnb $t_gnb2
link 4.4 $t_gna $t_gna2
link -6.0 $t_spa $t_spa4
link 6.0 $t_spb $t_spb4

# summing nodes: core row track up to the well tie (Metal1 to Metal3 through a Metal2 pad)
set ytie [expr {$y_tie + 0.5}]
foreach {x t} [list -2.0 $t_inp 2.0 $t_inn] {
    link $x $t $ytie
    rect metal2 [expr {$x - 0.2}] [expr {$ytie - 0.2}] [expr {$x + 0.2}] [expr {$ytie + 0.2}]
    via via1 $x $ytie
}

foreach v $vias {
    lassign $v layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---- LABELS

pin vss metal1 0 [expr {$y_r0 + 0.5}]
pin vdd metal1 0 [expr {$y_r4 + 0.5}]
pin inp metal2 -19.3 $t_inp
pin inn metal2 19.3 $t_inn
pin ta metal2 -19.3 $t_ta
pin tb metal2 19.3 $t_tb
pin ba metal2 -15.9 $y_ba
pin bb metal2 15.9 $y_ba
pin vbp metal2 0 $t_vbp
pin vbpc metal2 0 $t_vbpc
pin vbn metal2 0 $y_vbn
pin vbnc metal2 0 $y_vbnc
pin gna metal2 19.3 $t_gna 0
pin gnb metal2 -19.3 $t_gnb 0
pin gpa metal2 16.1 $t_gpa5 0
pin gpb metal2 -16.1 $t_gpb5 0
pin spa metal2 -12.4 $t_spa4 0
pin spb metal2 12.4 $t_spb4 0
pin sna metal2 -17.2 $ya0 0
pin snb metal2 17.2 $yb0 0

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write build/layout/quota_core.gds
quit -noprompt
