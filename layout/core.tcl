# lepcurve core: ptat, ctat, outleg and startup, drawn with the kit's device
# generators and hand-placed wiring.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
#
# writes $LAYOUT_OUT/core.mag and core_magic.gds (default build/layout); `make layout`
# then adds the rhigh layers that Magic leaves out and writes build/layout/core.gds.
#
# Floorplan (y up):
#
#   pull-up row (Mpu, Mpue), gates down                 wiring: metal2 down
#   ---- pull-up channel, tied down to main by metal4 risers ----
#   nwell tie strip (VDD)
#   PMOS row, gates down                                wiring: metal2 down
#   ---- main channel: one metal3 track per net, as listed in main_tracks ----
#   PTAT array | risers | NMOS row, gates up            wiring: metal4 up
#              |        | R1/R2/R3 array
#              |        | Cpb  Cc  | free for the trim switches
#              |        | Cpc      |
#
# Every terminal runs straight to its net's track in the channel next to it:
# metal2 from the PMOS rows above, metal4 from everything below.  The PTAT
# array, the resistor array and the capacitors have channels of their
# own, joined to the main channel by metal4 risers.  Positions follow from the
# generated cells' sizes; the script stops if two vertical wires on one layer
# would touch (two nets) or leave less than the 0.21 um spacing between them
# (one net), and if two nets that share a track would meet.
#
# To change a size, edit its row in `devices` or `caps` (W and L in um, W is
# the total width, nf the fingers); to add a device, add a row with its nets
# and its row (prow, purow or nrow), and add a track for any new net.  Then
# `make layout lvs`.

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- device table
#   name   type W    L   nf  drain     gate     source   row
set devices {
    M3     p    8    8   1   x3        pbias    VDD      prow
    M5     p    8    1   1   ngate     pcas     x3       prow
    M4     p    8    8   1   x4        pbias    VDD      prow
    M6     p    8    1   1   pbias     pcas     x4       prow
    Mb3    p    4    4   1   ncas      pbias    VDD      prow
    Mb2    p    1    8   1   pcas      pcas     VDD      prow
    Mf0    p    4    8   1   f0        pbias    VDD      prow
    Mf0c   p    8    1   1   vg        pcas     f0       prow
    Mf1    p    4    8   1   f1        pbias    VDD      prow
    Mf1c   p    8    1   1   nd        pcas     f1       prow
    Mld    p    8    8   1   pbias_c   pbias_c  VDD      prow
    Mp0    p    8    8   1   xp        pbias_c  VDD      prow
    Mpc0   p    8    1   1   vr2       pcas     xp       prow
    Mp1    p    8    8   1   xp        pbias_c  VDD      prow
    Mpc1   p    8    1   1   vr2       pcas     xp       prow
    Map    p    8    8   1   xa        pbias    VDD      prow
    Mapc   p    8    1   1   tap_full  pcas     xa       prow
    Mac0   p    8    8   1   xc        pbias_c  VDD      prow
    Macc0  p    8    1   1   tap_full  pcas     xc       prow
    Mac1   p    8    8   1   xc        pbias_c  VDD      prow
    Macc1  p    8    1   1   tap_full  pcas     xc       prow
    Msc    p    8    8   1   xs        pbias_c  VDD      prow
    Mscc   p    8    1   1   sense     pcas     xs       prow
    Mgb    p    4    8   1   pu_gate   pbias    VDD      prow
    Mpdb   p    1    1   1   pbias     pd_n     VDD      prow
    Mpdc   p    1    1   1   pbias_c   pd_n     VDD      prow
    Mpu0   p    0.5  40  1   sg        pu_gate  pu0      purow
    Mpu1   p    0.5  40  1   pu0       pu_gate  pu1      purow
    Mpu2   p    0.5  40  1   pu1       pu_gate  pu2      purow
    Mpu3   p    0.5  40  1   pu2       pu_gate  top      purow
    Mpue   p    1    1   1   top       pd_h     VDD      purow
    Mb1    n    80   2   4   pcas      ngate    VSS      nrow
    Mc1    n    20   1   1   ngate     ncas     d1       nrow
    Mc2    n    20   1   1   pbias     ncas     d2       nrow
    Mb4    n    1    8   1   ncas      ncas     VSS      nrow
    M0     n    1    4   1   vg        vg       VSS      nrow
    M0r    n    1    4   1   nd        vr2      VSS      nrow
    Minv   n    1    8   1   pbias_c   nd       VSS      nrow
    Mpdn   n    1    1   1   nd        pd_h     VSS      nrow
    M7     n    0.5  2   1   tap_full  vg_tap   VSS      nrow
    Msn    n    2    2   1   sense     sense    VSS      nrow
    Mrel   n    16   2   1   sg        sense    VSS      nrow
    Mpds   n    1    1   1   sg        pd_h     VSS      nrow
    Minj   n    0.5  20  1   pbias     sg       VSS      nrow
    Minjc  n    0.5  20  1   pcas      sg       VSS      nrow
    Mgd    n    1    8   1   pu_gate   pu_gate  VSS      nrow
    Mpdg   n    1    1   1   ngate     pd_h     VSS      nrow
}

# PTAT pair: one unit size for the M1 and M2 units and for the dummies around
# them, laid out by the map (rows run top to bottom): 1 = a unit of M1, 2 = a
# unit of M2, d = a dummy.  The schematic has M1 as one unit and M2 as eight.
#   unit: type W   L  nf
set ptat_unit {n 80 2 4}
set ptat_map {
    {d d d d d}
    {d 2 2 2 d}
    {d 2 1 2 d}
    {d 2 2 2 d}
    {d d d d d}
}
#               drain gate   source
set ptat_role(1) {d1    ngate  VSS}
set ptat_role(2) {d2    ngate  s2}
set ptat_role(d) {VSS   VSS    VSS}

# Resistors: rhigh unit segments, w 0.5 um, l 6.1 um, in one interleaved row.
# A = R1 (14, s2 to VSS), B = R2b (22, vg_tap to VSS), C = R2a (18, vr2 to
# vg_tap), D = R3b (15, tap_half to VSS), E = R3a (15, tap_full to tap_half).
# A, B and C are mirror-symmetric about the centre, D and E are each other's
# mirror image, so every centroid lies within 0.04 of a pitch of the centre.
set res_unit {0.5 6.1}
set res_order DBCAEBCDABECDBAECBEABCDEBCDABECDBACEBDACBDEBCAEBDCABECDBAECBDECBADBCDABECDBAECBDACBE
set res_dummies 2
#              start     end       first terminal
set res_chain(A) {VSS      s2        top}
set res_chain(B) {VSS      vg_tap    top}
set res_chain(C) {vg_tap   vr2       top}
set res_chain(D) {VSS      tap_half  bottom}
set res_chain(E) {tap_half tap_full  top}

# cap_cmim under the resistor array, in columns from left to right, each
# column stacked downwards in table order
#   name  top plate  bottom plate  W   L   column
set caps {
    Cpb   pbias      VDD           26  26  1
    Cpc   pcas       VDD           26  26  1
    Cc    nd         VSS           40  40  2
}

# tracks of the main and pull-up channels, bottom to top.  Nets in braces
# share one track: each joins devices that stand next to each other in their
# row, so they never overlap while the rows keep their order.
set main_tracks {VSS tap_half tap_full vg_tap s2 d2 d1 ncas ngate sg pu_gate pd_h sense vr2 nd vg
                 {x3 x4 f0 f1 xp xa xc xs} pd_n pbias_c pcas pbias VDD}
set pullup_tracks {VDD sg pd_h pu_gate {pu0 pu1 pu2 top}}

# ports and the inner nets that the benches probe, labelled on their tracks.
# Magic takes no '/' in a label, so the inner nets carry the names that
# signoff's extraction gives them (xptat/s2 becomes xptat_s2).
set ports {VDD VSS pbias_c tap_full tap_half pd_h pd_n}
set probes {pbias pcas ngate vg_tap xptat_s2 xptat_ncas xctat_vr2 xctat_vg xctat_f0
            xctat_f1 xctat_nd xctat_xp xstartup_sg xstartup_pu_gate xstartup_top}

# ---------------------------------------------------------------- dimensions (um)
set TW   0.38   ;# metal3 track width, as wide as a via's pad
set TP   0.80   ;# track pitch
set SW   0.38   ;# metal2 and metal4 stub width, likewise
set PAD  0.38   ;# via landing pad (0.1444 um2, above the 0.144 minimum area)
set VIA  0.20   ;# drawn via, cut plus enclosure
set GAP  1.60   ;# between devices in a row
set RP   1.60   ;# resistor pitch
set CGAP 3.00   ;# between capacitors

# ---------------------------------------------------------------- drawing helpers
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [snap $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a via with landing pads on both metals
proc via {n x y} {
    global PAD VIA
    set below [expr {$n == 1 ? "metal1" : "metal$n"}]
    set above "metal[expr {$n + 1}]"
    square $below $x $y [expr {$n == 1 ? 0.30 : $PAD}]
    square $above $x $y $PAD
    square via$n $x $y $VIA
}

# vertical wires, kept for the check against shorts
set wires {}
proc vwire {layer net x y1 y2} {
    global SW wires
    set h [expr {$SW / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    lappend wires [list $layer $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}
# the first x from x0 rightwards where a vertical wire from y1 to y2 clears
# every wire drawn so far on its layer
proc free_x {layer x0 y1 y2} {
    global SW wires
    set lo [expr {min($y1,$y2)}]
    set hi [expr {max($y1,$y2)}]
    set x [snap $x0]
    set moved 1
    while {$moved} {
        set moved 0
        foreach w $wires {
            lassign $w la - xa ya1 ya2
            if {$la ne $layer || abs($xa - $x) >= $SW + 0.21 || $ya1 >= $hi + 0.21 || $lo >= $ya2 + 0.21} continue
            set x [snap [expr {$xa + $SW + 0.25}]]
            set moved 1
        }
    }
    return $x
}

# channels: tracks by net, and what lands on each
array set track_y {}
array set track_x {}
proc channel {name y0 lanes} {
    global track_y TP
    set y $y0
    foreach lane $lanes {
        foreach net $lane { set track_y($name,$net) $y }
        set y [expr {$y + $TP}]
    }
    return $y
}
proc land {chan net x} {
    global track_x
    lappend track_x($chan,$net) $x
}
proc tracks {} {
    global track_y track_x TW PAD
    set h [expr {$TW / 2.0}]
    set e [expr {$PAD / 2.0}]
    set spans {}
    foreach key [lsort [array names track_x]] {
        set xs [lsort -real $track_x($key)]
        lappend spans [list $key $track_y($key) [expr {[lindex $xs 0] - $e}] [expr {[lindex $xs end] + $e}]]
    }
    set bad 0
    set n [llength $spans]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $spans $i] ka ya xa1 xa2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $spans $j] kb yb xb1 xb2
            if {[lindex [split $ka ,] 0] ne [lindex [split $kb ,] 0] || abs($ya - $yb) > 0.001} continue
            if {$xa1 >= $xb2 + 0.21 || $xb1 >= $xa2 + 0.21} continue
            puts "SHORT: tracks $ka and $kb meet at y=$ya"
            incr bad
        }
    }
    if {$bad} { puts "core.tcl: $bad shared tracks overlap"; exit 1 }
    foreach s $spans {
        lassign $s - y x1 x2
        rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
}

# A terminal's stack starts on metal1 (gate, tie) or metal2 (source, drain,
# resistor end), and its stub runs on metal2 (from the PMOS rows) or metal4.
proc stub {net x y from layer chan} {
    global track_y
    if {![info exists track_y($chan,$net)]} { error "net $net has no track in channel $chan" }
    set ty $track_y($chan,$net)
    if {$from eq "metal1"} { via 1 $x $y }
    if {$layer eq "metal2"} {
        vwire metal2 $net $x $y $ty
        via 2 $x $ty
    } else {
        if {$from ne "metal4"} {
            via 2 $x $y
            via 3 $x $y
        }
        vwire metal4 $net $x $y $ty
        via 3 $x $ty
    }
    land $chan $net $x
}
# a metal4 riser from a track of one channel to the same net's track of another
proc riser {net x chan1 chan2} {
    global track_y
    set y1 $track_y($chan1,$net)
    set y2 $track_y($chan2,$net)
    via 3 $x $y1
    via 3 $x $y2
    vwire metal4 $net $x $y1 $y2
    land $chan1 $net $x
    land $chan2 $net $x
}

# tie strips: plain substrate or nwell taps under metal1
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
}

# ---------------------------------------------------------------- generated cells
load core
box 0 0 0 0
array set made {}
array set info {}

proc gencell {args} {
    global made
    if {![info exists made($args)]} {
        set made($args) [magic::gencell_makecell {*}$args]
        select top cell
    }
    return $made($args)
}
proc mos_cell {type w l nf} {
    set fw [expr {$w / double($nf)}]
    if {$type eq "n"} {
        return [gencell sg13g2::sg13_hv_nmos w $fw l $l nf $nf m 1 viagate 0 topc 1 botc 0 guard 0]
    }
    return [gencell sg13g2::sg13_hv_pmos w $fw l $l nf $nf m 1 viagate 0 topc 0 botc 1 guard 0]
}
# bounding box and label points of a cell, relative to its origin
proc cellinfo {cell labels} {
    global info
    if {![info exists info($cell)]} {
        select top cell
        getcell $cell child 0 0 parent 0 0
        identify probe_tmp
        select cell probe_tmp
        set bb [box values]
        set found {}
        foreach name $labels {
            if {![catch {goto probe_tmp/$name}]} {
                lassign [box values] x y
                dict set found $name [list $x $y]
            }
        }
        select cell probe_tmp
        delete
        select top cell
        set info($cell) [list $bb $found]
    }
    return $info($cell)
}
proc mos_labels {nf} {
    if {$nf == 1} { return {D S G} }
    set names {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend names [expr {$i % 2 ? "S$i" : "D$i"}] G$i
    }
    return $names
}
# place a cell with its bounding box's lower left corner at x y: returns the offset
proc place {inst cell x y} {
    lassign [lindex [cellinfo $cell {}] 0] bx1 by1
    set ox [snap [expr {$x - $bx1}]]
    set oy [snap [expr {$y - $by1}]]
    select top cell
    getcell $cell child 0 0 parent [um $ox] [um $oy]
    identify $inst
    select top cell
    return [list $ox $oy]
}
# terminals of a placed MOS: {net x y from}, strips first, then gates
proc mos_terms {cell nf ox oy nets} {
    lassign $nets nd ng ns
    set labels [lindex [cellinfo $cell [mos_labels $nf]] 1]
    set terms {}
    if {$nf == 1} {
        set strips [list $nd [dict get $labels D] $ns [dict get $labels S]]
        set gates [list [dict get $labels G]]
    } else {
        set strips {}
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {
            set s [expr {$i % 2 ? "S$i" : "D$i"}]
            lappend strips [expr {$i % 2 ? $ns : $nd}] [dict get $labels $s]
            lappend gates [dict get $labels G$i]
        }
        # the last strip carries no label: one pitch on from the one before
        set pitch [expr {[lindex [dict get $labels S1] 0] - [lindex [dict get $labels D0] 0]}]
        lassign [dict get $labels [expr {($nf - 1) % 2 ? "S[expr {$nf - 1}]" : "D[expr {$nf - 1}]"}]] lx ly
        lappend strips [expr {$nf % 2 ? $ns : $nd}] [list [expr {$lx + $pitch}] $ly]
    }
    foreach {net pt} $strips {
        lappend terms [list $net [expr {[lindex $pt 0] + $ox}] [expr {[lindex $pt 1] + $oy}] metal2]
    }
    foreach pt $gates {
        lappend terms [list $ng [expr {[lindex $pt 0] + $ox}] [expr {[lindex $pt 1] + $oy}] metal1]
    }
    return $terms
}

# A row of devices from x rightwards, standing on y (grow up) or hanging from
# it (grow down), each terminal stubbed to its track in chan on layer.
# Returns the row's right end, its far edge and the gaps between devices.
proc mos_row {devs x y grow layer chan} {
    global GAP
    set far $y
    set gaps {}
    foreach dev $devs {
        lassign $dev name type w l nf d g s
        set cell [mos_cell $type $w $l $nf]
        lassign [lindex [cellinfo $cell [mos_labels $nf]] 0] bx1 by1 bx2 by2
        set h [expr {$by2 - $by1}]
        set y0 [expr {$grow eq "up" ? $y : $y - $h}]
        lassign [place $name $cell $x $y0] ox oy
        foreach t [mos_terms $cell $nf $ox $oy [list $d $g $s]] {
            lassign $t net tx ty from
            stub $net $tx $ty $from $layer $chan
        }
        set far [expr {$grow eq "up" ? max($far, $y + $h) : min($far, $y - $h)}]
        set x [expr {$x + $bx2 - $bx1}]
        lappend gaps [expr {$x + $GAP / 2.0}]
        set x [expr {$x + $GAP}]
    }
    return [list [expr {$x - $GAP}] $far [lrange $gaps 0 end-1]]
}

array set rowdevs {prow {} purow {} nrow {}}
foreach {name type w l nf d g s row} $devices {
    lappend rowdevs($row) [list $name $type $w $l $nf $d $g $s]
}

# ---------------------------------------------------------------- main channel
set main_top [channel main 0 $main_tracks]
set chan_top [expr {$main_top - $TP + $TW / 2.0}]
set chan_bot [expr {-$TW / 2.0}]

# ---------------------------------------------------------------- PMOS rows
set prow_y [expr {$chan_top + 1.5}]
lassign [mos_row $rowdevs(prow) 0.0 $prow_y up metal2 main] prow_end ptop gaps
# nwell tie strip above the row, tied down through the gaps between devices
set tie_y [expr {$ptop + 1.2}]
foreach gx $gaps {
    stub VDD $gx $tie_y metal1 metal2 main
}

# the pull-up row over its own channel, whose VDD track is tied to the strip
set pu_top [channel pullup [expr {$tie_y + 1.0}] $pullup_tracks]
set purow_y [expr {$pu_top - $TP + $TW / 2.0 + 1.5}]
lassign [mos_row $rowdevs(purow) 0.0 $purow_y up metal2 pullup] purow_end putop -
foreach x $track_x(pullup,VDD) {
    stub VDD $x $tie_y metal1 metal2 pullup
}
set nwell_end [expr {max($prow_end, $purow_end)}]
tie n -0.5 [expr {$nwell_end + 0.5}] $tie_y
rect nwell -1.2 [expr {$prow_y - 0.3}] [expr {$nwell_end + 1.2}] [expr {$putop + 0.3}]

# ---------------------------------------------------------------- PTAT array
lassign $ptat_unit utype uw ul unf
set ucell [mos_cell $utype $uw $ul $unf]
lassign [lindex [cellinfo $ucell [mos_labels $unf]] 0] bx1 by1 bx2 by2
set uwid [expr {$bx2 - $bx1}]
set uhgt [expr {$by2 - $by1}]
set ucols [llength [lindex $ptat_map 0]]
set urows [llength $ptat_map]
set array_nets {ngate d1 d2 s2 VSS}
# risers on the left, then the units
set ax0 [expr {[llength $array_nets] * $TP + 1.0}]
set acol [expr {$uwid + $GAP}]
set ax1 [expr {$ax0 + $ucols * $acol - $GAP}]
# a substrate tie strip above each row of units, then that row's channel
set y [expr {$chan_bot - 1.5}]
set strip_y [expr {$y - 0.25}]
tie p [expr {$ax0 - 0.6}] [expr {$ax1 + 1.3}] $strip_y
set gapx {}
for {set c 1} {$c < $ucols} {incr c} { lappend gapx [expr {$ax0 + $c * $acol - $GAP / 2.0}] }
lappend gapx [expr {$ax1 + 0.8}]
foreach gx $gapx { stub VSS $gx $strip_y metal1 metal4 main }
set rowtop [expr {$strip_y - 0.25 - 0.8}]
set chan main
for {set r 0} {$r < $urows} {incr r} {
    set mapline [lindex $ptat_map $r]
    set ybot [expr {$rowtop - $uhgt}]
    for {set c 0} {$c < $ucols} {incr c} {
        set role [lindex $mapline $c]
        set inst [expr {$role eq "d" ? "MD_${r}_$c" : ($role eq "1" ? "M1" : "M2_${r}_$c")}]
        lassign [place $inst $ucell [expr {$ax0 + $c * $acol}] $ybot] ox oy
        foreach t [mos_terms $ucell $unf $ox $oy $ptat_role($role)] {
            lassign $t net tx ty from
            stub $net $tx $ty $from metal4 $chan
        }
    }
    # channel below this row: substrate tie strip, then the tracks of the next row
    set strip_y [expr {$ybot - 0.8 - 0.25}]
    tie p [expr {$ax0 - 0.6}] [expr {$ax1 + 1.3}] $strip_y
    if {$r == $urows - 1} {
        # last strip: tie it up through the column gaps to the channel above
        foreach gx $gapx { stub VSS $gx $strip_y metal1 metal4 $chan }
        break
    }
    set chan arr[expr {$r + 1}]
    set nets {}
    foreach role [lindex $ptat_map [expr {$r + 1}]] {
        foreach net $ptat_role($role) { if {$net ni $nets} { lappend nets $net } }
    }
    set ordered {}
    foreach net $array_nets { if {$net in $nets} { lappend ordered $net } }
    set t0 [expr {$strip_y - 0.25 - 0.8 - [llength $ordered] * $TP + $TP}]
    channel $chan $t0 $ordered
    foreach gx $gapx { stub VSS $gx $strip_y metal1 metal4 $chan }
    set rowtop [expr {$t0 - $TW / 2.0 - 1.0}]
    foreach net $ordered {
        set k [lsearch $array_nets $net]
        riser $net [expr {$ax0 - 1.0 - $k * $TP}] $chan main
    }
}
set array_bottom [expr {$strip_y - 0.25}]

# ---------------------------------------------------------------- riser column
# Right of the array: metal4 risers that bring the resistor array's and the
# capacitors' nets up to the main channel.
set riser_nets {VSS s2 vg_tap vr2 tap_half tap_full}
foreach {name top bottom w l col} $caps {
    foreach net [list $top $bottom] { if {$net ni $riser_nets} { lappend riser_nets $net } }
}
set rc0 [expr {$ax1 + 2.5}]
foreach net $riser_nets {
    set riser_x($net) [expr {$rc0 + [lsearch $riser_nets $net] * $TP}]
}
set rc1 [expr {$rc0 + ([llength $riser_nets] - 1) * $TP}]

# ---------------------------------------------------------------- NMOS row
set nx0 [expr {$rc1 + 2.5}]
set top_strip [expr {$chan_bot - 1.5 - 0.25}]
set ytop [expr {$top_strip - 0.25 - 0.8}]
lassign [mos_row $rowdevs(nrow) $nx0 $ytop down metal4 main] nx1 nbottom ngaps
set bot_strip [expr {$nbottom - 0.8 - 0.25}]
tie p [expr {$nx0 - 0.6}] [expr {$nx1 + 0.6}] $top_strip
tie p [expr {$nx0 - 0.6}] [expr {$nx1 + 0.6}] $bot_strip
foreach gx $ngaps {
    stub VSS $gx $top_strip metal1 metal4 main
    via 1 $gx $bot_strip
    via 2 $gx $bot_strip
    via 3 $gx $bot_strip
    vwire metal4 VSS $gx $bot_strip $top_strip
}

# ---------------------------------------------------------------- resistor array
# Under the NMOS row: a top channel (jumpers, then the nets that leave the
# array), the row of segments, and a bottom channel.
lassign $res_unit rw rl
set rcell [gencell sg13g2::rhigh w $rw l $rl bar 0 guard 0]
set rinfo [cellinfo $rcell {R1 R2}]
lassign [lindex $rinfo 0] bx1 by1 bx2 by2
set rtop_y [lindex [dict get [lindex $rinfo 1] R1] 1]
set rbot_y [lindex [dict get [lindex $rinfo 1] R2] 1]
set order "[string repeat X $res_dummies]$res_order[string repeat X $res_dummies]"
set rx0 $nx0
set rchan_top {A B C D E VSS s2 vg_tap vr2 tap_half tap_full}
set rchan_bot {A B C D E VSS tap_full}
set t0 [expr {$bot_strip - 0.25 - 1.5 - [llength $rchan_top] * $TP + $TP}]
channel rtop $t0 [lreverse $rchan_top]
set segtop [expr {$t0 - $TW / 2.0 - 1.2}]
set segbot [expr {$segtop - ($by2 - $by1)}]
set b0 [expr {$segbot - 1.2 - [llength $rchan_bot] * $TP + $TP}]
channel rbot $b0 $rchan_bot
set seg {}
set i 0
foreach letter [split $order ""] {
    set x [expr {$rx0 + $i * $RP}]
    lassign [place R_$i $rcell $x $segbot] ox oy
    lappend seg [list $letter [expr {$ox}] [expr {$oy + $rtop_y}] [expr {$oy + $rbot_y}]]
    incr i
}
set rx1 [expr {$rx0 + ($i - 1) * $RP + $bx2 - $bx1}]
# chains: in x order, each segment's ends alternate between the top and bottom
foreach letter {A B C D E} {
    lassign $res_chain($letter) start end side
    set mine {}
    foreach s $seg { if {[lindex $s 0] eq $letter} { lappend mine $s } }
    set n [llength $mine]
    set net $start
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $mine $k] - sx yt yb
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        set next [expr {$k == $n - 1 ? $end : "r${letter}_$k"}]
        foreach {which tnet} [list $side $net $other $next] {
            set ty [expr {$which eq "top" ? $yt : $yb}]
            set chan [expr {$which eq "top" ? "rtop" : "rbot"}]
            if {[string match r${letter}_* $tnet]} {
                # jumper: to this resistor's own track, joined below
                via 2 $sx $ty
                via 3 $sx $ty
                set jy $track_y($chan,$letter)
                vwire metal4 $tnet $sx $ty $jy
                via 3 $sx $jy
                lappend jump($tnet) $sx $jy
            } else {
                stub $tnet $sx $ty metal2 metal4 $chan
            }
        }
        set side $other
        set net $next
    }
}
foreach j [array names jump] {
    lassign $jump($j) xa ya xb yb
    set h [expr {$PAD / 2.0}]
    rect metal3 [expr {min($xa,$xb) - $h}] [expr {$ya - $TW / 2.0}] [expr {max($xa,$xb) + $h}] [expr {$ya + $TW / 2.0}]
}
# dummies: both ends on one metal4 line between the two channels' VSS tracks
foreach s $seg {
    lassign $s letter sx yt yb
    if {$letter ne "X"} continue
    foreach ty [list $yt $yb] { via 2 $sx $ty; via 3 $sx $ty }
    via 3 $sx $track_y(rbot,VSS)
    vwire metal4 VSS $sx $track_y(rbot,VSS) $yb
    vwire metal4 VSS $sx $yb $yt
    stub VSS $sx $yt metal2 metal4 rtop
    land rbot VSS $sx
}
# tap_full comes up from the bottom channel right of the array, and every net
# that leaves the array goes up the riser column
riser tap_full [expr {$rx1 + 1.0}] rbot rtop
foreach net {VSS s2 vg_tap vr2 tap_half tap_full} {
    riser $net $riser_x($net) rtop main
}
set rbottom [expr {$b0 - $TW / 2.0}]

# ---------------------------------------------------------------- MIM capacitors
# The bottom plate (metal5) has a tab up to a via4.  The top plate (TopMetal1)
# has a tab over the plate's edge to a TopVia1 on a metal5 island, then via4.
proc mim {name top bottom w l x ytop chan} {
    set cell [gencell sg13g2::cap_cmim w $w l $l wmax $w lmax $l]
    lassign [lindex [cellinfo $cell {C1 C2}] 0] bx1 by1 bx2 by2
    place $name $cell $x [expr {$ytop - ($by2 - $by1)}]
    set x1 [expr {$x + $bx2 - $bx1}]
    set vx [expr {$x + 4.0}]
    rect metal5 [expr {$vx - 1.0}] [expr {$ytop - 0.5}] [expr {$vx + 1.0}] [expr {$ytop + 1.5}]
    via 4 $vx [expr {$ytop + 1.0}]
    stub $bottom $vx [expr {$ytop + 1.0}] metal4 metal4 $chan
    set tx [expr {($x + $x1) / 2.0}]
    set ty [expr {$ytop + 3.2}]
    rect metal6 [expr {$tx - 1.0}] [expr {$ytop - 3.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    rect metal5 [expr {$tx - 0.6}] [expr {$ty - 0.6}] [expr {$tx + 0.6}] [expr {$ty + 0.6}]
    square via5 $tx $ty 0.62
    via 4 $tx $ty
    stub $top $tx $ty metal4 metal4 $chan
    return [list $x1 [expr {$by2 - $by1}]]
}
# a channel whose top track lies 1 um under y, and the top edge of the caps
# under it, clear of their tabs
proc cap_channel {name y nets} {
    global TP TW
    set y0 [expr {$y - 1.0 - ([llength $nets] - 1) * $TP}]
    channel $name $y0 $nets
    return [expr {$y0 - $TW / 2.0 - 4.5}]
}

# The first cap of every column shares one channel, and each cap under it has
# a channel of its own, which runs left to the riser column.
array set column {}
foreach {name top bottom w l col} $caps { lappend column($col) [list $name $top $bottom $w $l] }
set first {}
foreach col [lsort -integer [array names column]] {
    lassign [lindex $column($col) 0] - top bottom
    foreach net [list $bottom $top] { if {$net ni $first} { lappend first $net } }
}
set ctop [cap_channel caps $rbottom $first]
set x $nx0
foreach col [lsort -integer [array names column]] {
    set y $ctop
    set chan caps
    set right $x
    foreach cap $column($col) {
        lassign $cap name top bottom w l
        if {$chan ne "caps"} {
            set y [cap_channel $chan $y [list $bottom $top]]
        }
        lassign [mim $name $top $bottom $w $l $x $y $chan] x1 h
        if {$chan ne "caps"} {
            foreach net [list $bottom $top] { riser $net $riser_x($net) $chan main }
        }
        set right [expr {max($right, $x1)}]
        set y [expr {$y - $h}]
        set chan cap_$name
    }
    set x [expr {$right + $CGAP}]
}
set caps_right [expr {$x - $CGAP}]
foreach net $first { riser $net $riser_x($net) caps main }

# ---------------------------------------------------------------- pull-up risers
# Drawn last, so that each finds a place clear of every metal4 wire below
foreach net {sg pu_gate pd_h} {
    set x0 [lindex [lsort -real $track_x(pullup,$net)] 0]
    riser $net [free_x metal4 $x0 $track_y(main,$net) $track_y(pullup,$net)] pullup main
}

# ---------------------------------------------------------------- tracks and labels
tracks
proc label_on_track {net text} {
    global track_y track_x
    foreach chan {main pullup} {
        if {[info exists track_x($chan,$net)]} break
    }
    set xs [lsort -real $track_x($chan,$net)]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set y $track_y($chan,$net)
    box [um $x] [um $y] [um $x] [um $y]
    label $text c metal3
}
set n 1
foreach p $ports {
    label_on_track $p $p
    port make $n
    incr n
}
foreach p $probes {
    label_on_track [regsub {^x[a-z]+_} $p {}] $p
}

# ---------------------------------------------------------------- check and write
set bad 0
set nw [llength $wires]
for {set i 0} {$i < $nw} {incr i} {
    lassign [lindex $wires $i] la na xa ya1 ya2
    for {set j [expr {$i + 1}]} {$j < $nw} {incr j} {
        lassign [lindex $wires $j] lb nb xb yb1 yb2
        if {$la ne $lb} continue
        set dx [expr {abs($xa - $xb)}]
        if {$dx >= $SW + 0.21 || $ya1 >= $yb2 + 0.21 || $yb1 >= $ya2 + 0.21} continue
        if {$na ne $nb} {
            puts "SHORT: $la $na at x=$xa ($ya1..$ya2) against $nb at x=$xb ($yb1..$yb2)"
            incr bad
        } elseif {$dx > $SW || $ya1 > $yb2 || $yb1 > $ya2} {
            puts "NOTCH: $la $na at x=$xa ($ya1..$ya2) and x=$xb ($yb1..$yb2)"
            incr bad
        }
    }
}
if {$bad} { puts "core.tcl: $bad wires would touch"; exit 1 }

select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts "core: $cx1 $cy1 $cx2 $cy2"
puts [format "free for trim: x %.2f to %.2f, y %.2f to %.2f" [expr {$caps_right + 1.5}] $cx2 $cy1 [expr {$rbottom - 1.0}]]
cd $out
writeall force
gds write core_magic.gds
puts "core.tcl: done"
quit -noprompt
