# HELPERS (lengths in um)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the same with Metal1 enclosing the via only at its ends, for tight places
proc narrowvia {x y} {
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical Metal1 from y1 to y2 with a via onto the Metal2 track at y2
proc riser {x y1 y2 {half 0.1}} {
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    if {$half > 0.1} {via $x $y2} else {narrowvia $x $y2}
}

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2 {isport 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$isport} {
        select clear
        select area label
        port make
        select clear
    }
}

# One device cell: no generator vias (Metal2 stays free for the tracks) and no port labels.
# topc/botc choose the side of the gate contact; the generator then centres the bounding
# box, so the gate centre sits 0.095 um off the cell origin, away from the contact.
proc device {w l args} {
    set p [sg13g2::sg13_hv_pmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    foreach {key value} $args {dict set p $key $value}
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$p]
}


# place a device by its gate centre (x, y); dy is the origin's offset from the gate centre
proc place {cell name x y dy} {
    box values ${x}um [expr {$y + $dy}]um ${x}um [expr {$y + $dy}]um
    getcell $cell child 0 0
    identify $name
}

load quota_pmem -force

# DEVICE CELLS
set memory  [device 5 5 topc 0 botc 1 polycov 50]
set cascode [device 5 2 topc 1 botc 0 polycov 50]
set steer   [device 2 0.45 topc 0 botc 1]
set switch  [device 0.6 0.45 topc 0 botc 1]
set dummy   [device 0.22 0.45 topc 0 botc 1]
load quota_pmem

# BLOCK OUTLINE
set xl -4.2
set xr 35.24
set yt 6.4

# MEMORY ROW
# One diffusion, W5 fingers sharing contacts:
#   da AC qa A vdd B qb BC db BC qb B vdd A qa AC da
# so A and B (L5) sit ABBA and the cascodes (L2) likewise, both common-centroid, and every
# memory finger has a memory on one side and a cascode on the other. A and B are each two
# W5 fingers (XA, XB W10), the cascodes too. Row contacts are 2.38 (L2) and 5.38 (L5) apart.
place $cascode xac1 1.19 0 0.095
place $memory xa1 5.07 0 -0.095
place $memory xb1 10.45 0 -0.095
place $cascode xbc1 14.33 0 0.095
place $cascode xbc2 16.71 0 0.095
place $memory xb2 20.59 0 -0.095
place $memory xa2 25.97 0 -0.095
place $cascode xac2 29.85 0 0.095
# end dummies on their own diffusion, 0.3 um from the row, every terminal on vdd
place $cascode xdm1 -1.79 0 0.095
place $cascode xdm2 32.83 0 0.095

# TOP CHANNEL: vbpc, qb and qa tracks under the vdd rail
set yvb 3.3
set yqb 3.9
set yqa 4.5
foreach x {1.19 14.33 16.71 29.85} {riser $x 2.64 $yvb 0.15}
track $yvb $xl 30.0
foreach x {13.14 17.90} {riser $x 2.3 $yqb 0.13}
track $yqb 12.99 18.05
foreach x {2.38 28.66} {riser $x 2.3 $yqa 0.13}
track $yqa 2.23 28.81
# the vdd contacts between A and B fingers run past both poly ends as a shield
foreach x {7.76 23.28} {rect m1 [expr {$x - 0.13}] -3.0 [expr {$x + 0.13}] 5.0}
rect m1 -3.11 2.3 -0.47 5.0
rect m1 31.51 2.3 34.15 5.0

# SWITCH ROW AND DRIVE TRACKS (heights from ys, the switches' diffusion tops)
set ys -7.6
set yd1 [expr {$ys - 2.8}]
set yd2 [expr {$ys - 3.4}]
set yd3 [expr {$ys - 4.0}]
set yd4 [expr {$ys - 4.6}]
set yb [expr {$ys - 6.5}]

# VDD RAILS AND WELL TIES
# ntap strips along the top and bottom edges, 0.62 um inside the well's edge (thick oxide),
# joined by Metal1 at both sides
proc rail {y1 y2} {
    global xl xr
    rect m1 $xl $y1 $xr $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    rect hvnsd [expr {$xl + 0.7}] [expr {$ym - 0.25}] [expr {$xr - 0.7}] [expr {$ym + 0.25}]
    rect hvnsc [expr {$xl + 0.8}] [expr {$ym - 0.08}] [expr {$xr - 0.8}] [expr {$ym + 0.08}]
}
set ylow [expr {$ys - 5.95}]
rail 5.0 6.0
rail $ylow [expr {$ys - 5.15}]
rect m1 $xl $ylow [expr {$xl + 0.6}] 6.0
rect m1 [expr {$xr - 0.6}] $ylow $xr 6.0

# BOTTOM CHANNEL
# gb and ga each between grounded (vdd) shields: a reader's gate moves with its current
# while the copy holds, and it must not couple into the held gate. Below them the cascode
# drains' tracks db and da, then r and o.
set ygb -3.3
set ysh1 -3.9
set yga -4.5
set ysh2 -5.1
set ydb -5.7
set yda -6.3
set yro -6.9
foreach x {10.45 20.59} {riser $x -2.64 $ygb 0.15}
track $ygb 10.30 20.74
foreach x {5.07 25.97} {riser $x -2.64 $yga 0.15}
track $yga 4.92 26.12
foreach y [list $ysh1 $ysh2] {
    track $y $xl $xr
    via [expr {$xl + 0.3}] $y
    via [expr {$xr - 0.3}] $y
}
track $ydb 4.51 25.81
track $yda -0.15 31.19
foreach x {0 31.04} {riser $x -2.3 $yda 0.13}
# db leaves the row's centre straight down to the diode switch's contact
rect m1 15.39 [expr {$ys - 0.07}] 15.65 -2.3
via 15.52 $ydb

# HOLD SWITCHES
# Mirror-symmetric about the link XL, so that A and B see the same injection:
#   [ga XSDA ga]  [da XDA ga XL gb XDB db]  [gb XSDB gb]
# Every gate contact faces down to the drive tracks, so the clocks meet ga and gb only at
# these gates.
set yh [expr {$ys - 0.3}]
set yd [expr {$ys - 0.12}]
place $dummy xsda 12.015 $yd -0.095
place $switch xda 13.445 $yh -0.095
place $switch xl 14.275 $yh -0.095
place $switch xdb 15.105 $yh -0.095
place $dummy xsdb 16.535 $yd -0.095
# A dummy's two contacts are joined 1.3 um above the end of its gate. Each 0.01 fF from p2
# to the held gate moves the copy by about 0.15 %: a bar across the poly end gave 0.069 fF,
# this one 0.030 fF.
set ybar [expr {$ys + 1.5}]
foreach x {12.015 16.535} {
    foreach side {-0.415 0.415} {
        set xc [expr {$x + $side}]
        rect m1 [expr {$xc - 0.13}] [expr {$ys - 0.08}] [expr {$xc + 0.13}] [expr {$ybar + 0.26}]
    }
    rect m1 [expr {$x - 0.545}] $ybar [expr {$x + 0.545}] [expr {$ybar + 0.26}]
}
riser 12.015 $ybar $yga
riser 13.86 [expr {$ys - 0.07}] $yga
riser 16.535 $ybar $ygb
riser 14.69 [expr {$ys - 0.07}] $ygb
riser 13.03 [expr {$ys - 0.07}] $yda
# grounded strip between the link's two sides, from its contacts up past the ga track
rect m1 14.175 [expr {$ys - 0.07}] 14.375 $ysh1
narrowvia 14.275 $ysh1

# CORE-BRANCH SWITCHES
# one diffusion of W2 fingers, four to a switch, no taller than the output switches:
#   da XRA r XRB db XRB r XRA da XRA r XRB db XRB r XRA da
set yr [expr {$ys - 1.0}]
set n 1
foreach {a b} {3.415 4.245 5.905 5.075 6.735 7.565 9.225 8.395} {
    place $steer xra$n $a $yr -0.095
    place $steer xrb$n $b $yr -0.095
    incr n
}
foreach x {3.0 6.32 9.64} {riser $x [expr {$ys - 0.07}] $yda}
foreach x {3.83 5.49 7.15 8.81} {riser $x [expr {$ys - 0.07}] $yro}
foreach x {4.66 7.98} {riser $x [expr {$ys - 0.07}] $ydb}
track $yro $xl 8.96

# OUTPUT SWITCHES
# da XOA o XOB db
set yo [expr {$ys - 1.0}]
place $steer xoa 24.415 $yo -0.095
place $steer xob 25.245 $yo -0.095
riser 24.0 [expr {$ys - 0.07}] $yda
riser 24.83 [expr {$ys - 0.07}] $yro
riser 25.66 [expr {$ys - 0.07}] $ydb
track $yro 24.68 $xr

# DRIVE TRACKS
# rnb: XRA, XDA; rna: XRB, XDB (left); roa: XOA, rob: XOB (right, on the same two tracks)
set ypo [expr {$ys - 2.14}]
set yph [expr {$ys - 0.74}]
set yps [expr {$ys - 0.475}]
foreach x {3.415 5.905 6.735 9.225} {riser $x $ypo $yd1}
foreach x {4.245 5.075 7.565 8.395} {riser $x $ypo $yd2}
riser 13.445 $yph $yd1
riser 15.105 $yph $yd2
track $yd1 $xl 13.6
track $yd2 $xl 15.26
riser 24.415 $ypo $yd1
riser 25.245 $ypo $yd2
track $yd1 24.26 $xr
track $yd2 25.09 $xr
# p2b: XL; p2: XSDA, XSDB
riser 14.275 $yph $yd3
track $yd3 $xl 14.43
foreach x {12.015 16.535} {riser $x $yps $yd4}
track $yd4 $xl 16.69

# N-WELL over the whole block, on vdd like every bulk
rect nwell $xl $yb $xr $yt

# LABELS: ports in the schematic's order, then the inner nets
pin vdd m1 0 5.2 1 5.8 1
pin r m2 $xl [expr {$yro - 0.15}] [expr {$xl + 0.3}] [expr {$yro + 0.15}] 1
pin o m2 [expr {$xr - 0.3}] [expr {$yro - 0.15}] $xr [expr {$yro + 0.15}] 1
pin p2 m2 $xl [expr {$yd4 - 0.15}] [expr {$xl + 0.3}] [expr {$yd4 + 0.15}] 1
pin p2b m2 $xl [expr {$yd3 - 0.15}] [expr {$xl + 0.3}] [expr {$yd3 + 0.15}] 1
pin rna m2 $xl [expr {$yd2 - 0.15}] [expr {$xl + 0.3}] [expr {$yd2 + 0.15}] 1
pin rnb m2 $xl [expr {$yd1 - 0.15}] [expr {$xl + 0.3}] [expr {$yd1 + 0.15}] 1
pin roa m2 [expr {$xr - 0.3}] [expr {$yd1 - 0.15}] $xr [expr {$yd1 + 0.15}] 1
pin rob m2 [expr {$xr - 0.3}] [expr {$yd2 - 0.15}] $xr [expr {$yd2 + 0.15}] 1
pin vbpc m2 $xl [expr {$yvb - 0.15}] [expr {$xl + 0.3}] [expr {$yvb + 0.15}] 1
pin ga m2 15.0 [expr {$yga - 0.15}] 15.3 [expr {$yga + 0.15}]
pin gb m2 15.0 [expr {$ygb - 0.15}] 15.3 [expr {$ygb + 0.15}]
pin qa m2 15.0 [expr {$yqa - 0.15}] 15.3 [expr {$yqa + 0.15}]
pin qb m2 15.0 [expr {$yqb - 0.15}] 15.3 [expr {$yqb + 0.15}]
pin da m2 20.0 [expr {$yda - 0.15}] 20.3 [expr {$yda + 0.15}]
pin db m2 20.0 [expr {$ydb - 0.15}] 20.3 [expr {$ydb + 0.15}]

select top cell
gds write build/layout/quota_pmem.gds
quit -noprompt
