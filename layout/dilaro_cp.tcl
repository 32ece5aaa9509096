# dilaro_cp: the charge pump's layout on sky130A, drawn by this Magic script (batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc dilaro_cp.tcl
# run from the output folder; `make layout-cp` does it in build/layout/).  It writes dilaro_cp.mag and
# dilaro_cp.gds (with the kit's MIM capacitor and resistor cells) into the current folder.
#
# What is drawn (the schematic is the charge pump's block file, circuits/dilaro_cp.sp; its header gives
# the topology and the sizes; parallel devices are drawn as fingers of the same total W and the same L):
#   - The leg array (rows A to D, top to bottom): A = the PMOS sources (fingers W=10 L=0.5, 10 a leg),
#     B = each leg's PMOS switches under its sources, C = the NMOS switches, D = the NMOS sources
#     (one finger W=2.5 L=1 a unit, 5 a leg).  17 legs side by side: 7 acquisition legs, the replica,
#     the base leg (the middle one), 8 acquisition legs; shorted dummy fingers (gate, source and drain
#     on the rail) at the rows' source ends.  The vbp diode MPd closes row A; the NMOS units on ibias
#     (MNd, MNf1, MNf2, the buffer's tail XBnt and sink XBs) close row D, with the legs' finger.  The sources'
#     gates are one poly bar a row (vbp, ibias), contacted between every pair of fingers.  vctrl and dum
#     run as 0.8 um tracks mirrored about the middle of the channel between the switch rows (vctrl in
#     the middle, dum outside it behind a vdd / vss shield track), each tied at both ends of the array.
#   - The switch drivers below the array: stage A, the enable gates, the bank's slice (each m=15 pair
#     as 20 fingers of 1.5 times the unit width, ABBA order) and the base leg's slice (three times a
#     bank slice's widths, for its long lines); every NMOS strip over a PMOS strip with the same gate
#     order.  The full-length tracks of channel E2 put a static enable line between each pair of lines
#     that switch in opposite senses (ua / uba, da / dba), which halved their coupling (23 to 13 fF).
#   - Right of the array, by the ends of the vctrl / dum / vrep tracks they sense: the trim amplifier
#     and the dummy buffer (input pairs ABBA), the vbpt diode and the PMOS tails, Rz (the kit's
#     res_high_po cell); right of the drivers the MIM capacitors (the kit's cap_mim_m3_1 cells):
#     Cdum as 2 x 2 units, Cm, Cc.
#   - Taps: an n-tap under each vdd rail and a p-tap under each vss rail (full length), tap islands by
#     every switch and every strip of the trim / buffer block, a p+ guard ring closed around the cell;
#     a vss ring (inner) and a vdd ring (outer) in metal3 / metal4 around all, fed by every rail.
#   - Ports: vdd and vss on the rings' left sides; the signals on metal2 at the cell's left edge.
# Wiring, by explicit wires: every device terminal is a metal1 stub to a metal2 track of its net in the
# channel beside its row (the tracks of each channel are listed by hand below, bottom to top); a net on
# several channels is joined by a vertical metal3 spine at a hand-chosen x.  The script stops if two
# nets' tracks would touch (on one track or across channels) or two nets' spines would cross.

proc sn {v} {return [format %.3f [expr {round($v*200.0)/200.0}]]}

# Contacts are painted last, over the layers they join.
set LATE {}
set CONTACTS {ndc pdc nsc psc pc mcon via1 via2 via3}
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    if {[lsearch $::CONTACTS $layer] >= 0} {
        lappend ::LATE [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}
proc flush_contacts {} {
    foreach layer $::CONTACTS {
        foreach c $::LATE {
            lassign $c l x1 y1 x2 y2
            if {$l ne $layer} continue
            box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
            paint $l
        }
    }
    set ::LATE {}
}

# ---------------------------------------------------------------------------------------------
# Channels: chan NAME YBOT {NET ...} puts one metal2 track a net (NET|NET2 share one), 0.3 um wide
# (NET/W: W um) and 0.3 um apart, bottom to top; it returns the channel's top.  rail NAME NET YEDGE: a supply rail that the channel's
# stubs of NET reach in metal1 (no track).
# ---------------------------------------------------------------------------------------------
proc chan {name ybot nets} {
    set i 0
    set y [expr {$ybot + 0.25}]
    foreach n $nets {
        set w 0.3
        if {[regexp {^(.*)/([0-9.]+)$} $n -> n w]} {}
        foreach m [split $n |] {
            set ::TRK($name,$m) [expr {$y + $w/2.0}]; set ::TIX($name,$m) $i; set ::TW($name,$m) $w
        }
        set y [expr {$y + $w + 0.3}]
        incr i
    }
    return [expr {$y + 0.1}]
}
# the height of a channel of these tracks
proc chanh {nets} {
    set h 0.35
    foreach n $nets {
        set w 0.3
        regexp {/([0-9.]+)$} $n -> w
        set h [expr {$h + $w + 0.3}]
    }
    return $h
}
proc railfor {name net yedge} { set ::RAIL($name,$net) $yedge }

# A stub from (x, y0) on a device to its net's track (or rail) in channel ch.
proc stub {ch net x y0} {
    if {[info exists ::RAIL($ch,$net)]} {
        set ye $::RAIL($ch,$net)
        if {$ye > $y0} { set ye [expr {$ye + 0.3}] } else { set ye [expr {$ye - 0.3}] }
        R m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $ye
        return
    }
    if {![info exists ::TRK($ch,$net)]} { error "no track for $net in channel $ch" }
    set yt $::TRK($ch,$net)
    if {$yt > $y0} {
        R m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] [expr {$yt+0.16}]
    } else {
        R m1 [expr {$x-0.13}] [expr {$yt-0.16}] [expr {$x+0.13}] $y0
    }
    R via1 [expr {$x-0.13}] [expr {$yt-0.13}] [expr {$x+0.13}] [expr {$yt+0.13}]
    lappend ::TX($ch,$net) $x
}

# A vertical metal3 spine for net at x, joining its tracks in the channels listed.
proc spine {net x chans} {
    set ys {}
    foreach ch $chans {
        if {![info exists ::TRK($ch,$net)]} { error "spine $net: no track in $ch" }
        lappend ys $::TRK($ch,$net)
        lappend ::TX($ch,$net) $x
    }
    set ys [lsort -real $ys]
    # one via2 a track; two tracks of the net closer than 0.6 um share one via and a metal2 patch
    set last -1e9
    foreach yt $ys {
        if {$yt - $last < 0.6} {
            R m2 [expr {$x-0.2}] [expr {$last-0.15}] [expr {$x+0.2}] [expr {$yt+0.15}]
            continue
        }
        R via2 [expr {$x-0.14}] [expr {$yt-0.14}] [expr {$x+0.14}] [expr {$yt+0.14}]
        set last $yt
    }
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    if {$y2 - $y1 < 0.5} { set y2 [expr {$y1 + 0.5}] }
    R m3 [expr {$x-0.17}] [expr {$y1-0.17}] [expr {$x+0.17}] [expr {$y2+0.17}]
    lappend ::SPINES [list $net $x $y1 $y2]
}

# A track's extent, forced (for a label or a spine elsewhere).
proc reach {ch net x} { lappend ::TX($ch,$net) $x }

# Draw every track from its leftmost to its rightmost user; stop on an overlap on one track.
proc draw_tracks {} {
    array set used {}
    foreach key [lsort [array names ::TX]] {
        lassign [split $key ,] ch net
        set xs $::TX($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$x2 - $x1 < 0.8} { set x2 [expr {$x1 + 0.8}] }
        set slot "$ch,$::TIX($ch,$net)"
        if {[info exists used($slot)]} {
            foreach seg $used($slot) {
                lassign $seg n a b
                if {$x1 < $b + 0.35 && $x2 > $a - 0.35} { error "tracks $n and $net overlap in channel $ch" }
            }
        }
        lappend used($slot) [list $net $x1 $x2]
        set yt $::TRK($ch,$net)
        set hw [expr {$::TW($ch,$net)/2.0}]
        R m2 $x1 [expr {$yt-$hw}] $x2 [expr {$yt+$hw}]
        set ::TEXT($ch,$net) [list $x1 $x2 $yt $hw]
    }
    # tracks of different nets (any channels) that would touch
    set segs {}
    foreach key [array names ::TEXT] { lassign [split $key ,] ch net; lappend segs [list $net {*}$::TEXT($key)] }
    set n [llength $segs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $segs $i] na a1 a2 ya ha
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $segs $j] nb b1 b2 yb hb
            if {$na ne $nb && abs($ya-$yb) < $ha + $hb + 0.29 && $a1 < $b2 + 0.3 && $a2 > $b1 - 0.3} {
                error "tracks $na and $nb touch near y $ya / $yb"
            }
        }
    }
    # spines that cross at one x
    set n [llength $::SPINES]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::SPINES $i] na xa a1 a2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $::SPINES $j] nb xb b1 b2
            if {$na ne $nb && abs($xa-$xb) < 0.65 && $a1 < $b2 + 0.65 && $a2 > $b1 - 0.65} {
                error "spines $na and $nb collide at x $xa / $xb"
            }
        }
    }
}

# ---------------------------------------------------------------------------------------------
# A MOS strip: diffusion from x0 (left) at y0 (bottom), height W; regions (source/drain nets, left to
# right) and gates (nets) alternate.  A region NET^ or NET_ goes up or down, else the default sddir;
# "-" leaves a region without contact.  Gates take their contact on gdir's side.  Returns the right
# end x.  chup / chdn: the channels above and below.
# ---------------------------------------------------------------------------------------------
proc mos {type x0 y0 W L regions gates sdw sddir gdir chup chdn} {
    set n [llength $gates]
    if {[llength $regions] != $n + 1} { error "mos: [llength $regions] regions for $n gates" }
    set len [expr {($n+1)*$sdw + $n*$L}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "n" ? "ndc" : "pdc"}]
    R $diff $x0 $y0 [expr {$x0+$len}] [expr {$y0+$W}]
    set pw [expr {max($L/2.0, 0.135)}]
    for {set j 0} {$j < $n} {incr j} {
        set gx [expr {$x0 + ($j+1)*$sdw + $j*$L + $L/2.0}]
        set net [lindex $gates $j]
        if {$gdir eq "up"} {
            set p1 [expr {$y0+$W+0.25}]; set p2 [expr {$p1+0.17}]
            R poly [expr {$gx-$L/2.0}] [expr {$y0-0.13}] [expr {$gx+$L/2.0}] $p2
            R poly [expr {$gx-$pw}] [expr {$p1-0.08}] [expr {$gx+$pw}] [expr {$p2+0.08}]
            R li [expr {$gx-0.085}] [expr {$p1-0.09}] [expr {$gx+0.085}] [expr {$p2+0.09}]
            R pc [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
            R mcon [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
            stub $chup $net $gx [expr {$p1-0.06}]
        } else {
            set p2 [expr {$y0-0.25}]; set p1 [expr {$p2-0.17}]
            R poly [expr {$gx-$L/2.0}] $p1 [expr {$gx+$L/2.0}] [expr {$y0+$W+0.13}]
            R poly [expr {$gx-$pw}] [expr {$p1-0.08}] [expr {$gx+$pw}] [expr {$p2+0.08}]
            R li [expr {$gx-0.085}] [expr {$p1-0.09}] [expr {$gx+0.085}] [expr {$p2+0.09}]
            R pc [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
            R mcon [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
            stub $chdn $net $gx [expr {$p2+0.06}]
        }
    }
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x0 + $i*($sdw+$L) + $sdw/2.0}]
        set net [lindex $regions $i]
        if {$net eq "-"} continue
        set dir $sddir
        if {[string index $net end] eq "^"} { set dir up; set net [string range $net 0 end-1] }
        if {[string index $net end] eq "_"} { set dir down; set net [string range $net 0 end-1] }
        sdcontact $dc $cx $y0 $W
        if {$dir eq "up"} { stub $chup $net $cx $y0 } else { stub $chdn $net $cx [expr {$y0+$W}] }
    }
    return [expr {$x0 + $len}]
}
proc sdcontact {dc cx y0 W} {
    R li [expr {$cx-0.085}] [expr {$y0-0.02}] [expr {$cx+0.085}] [expr {$y0+$W+0.02}]
    R $dc [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$y0+$W-0.06}]
    R mcon [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$y0+$W-0.06}]
}
proc mos_len {n sdw L} { return [expr {($n+1)*$sdw + $n*$L}] }

# A tap island (n: in an nwell, to vdd; p: to vss), its stub to ch.
proc tap {type x0 y0 w h ch net dir} {
    set d [expr {$type eq "n" ? "nsd" : "psd"}]
    set c [expr {$type eq "n" ? "nsc" : "psc"}]
    R $d $x0 $y0 [expr {$x0+$w}] [expr {$y0+$h}]
    set cx [expr {$x0 + $w/2.0}]
    R li [expr {$cx-0.085}] [expr {$y0+0.04}] [expr {$cx+0.085}] [expr {$y0+$h-0.04}]
    R $c [expr {$cx-0.085}] [expr {$y0+0.12}] [expr {$cx+0.085}] [expr {$y0+$h-0.12}]
    R mcon [expr {$cx-0.085}] [expr {$y0+0.12}] [expr {$cx+0.085}] [expr {$y0+$h-0.12}]
    if {$dir eq "up"} { stub $ch $net $cx [expr {$y0+0.06}] } else { stub $ch $net $cx [expr {$y0+$h-0.06}] }
}

# A supply rail from x1 to x2, y1..y2: a tap (n or p) along its middle from tx1 to tx2, metal1 and
# metal2 over it.
proc rail {type x1 x2 y1 y2 tx1 tx2} {
    set yc [expr {($y1+$y2)/2.0}]
    set d [expr {$type eq "n" ? "nsd" : "psd"}]
    set c [expr {$type eq "n" ? "nsc" : "psc"}]
    R $d $tx1 [expr {$yc-0.205}] $tx2 [expr {$yc+0.205}]
    R li [expr {$tx1+0.04}] [expr {$yc-0.085}] [expr {$tx2-0.04}] [expr {$yc+0.085}]
    R $c [expr {$tx1+0.12}] [expr {$yc-0.085}] [expr {$tx2-0.12}] [expr {$yc+0.085}]
    R mcon [expr {$tx1+0.12}] [expr {$yc-0.085}] [expr {$tx2-0.12}] [expr {$yc+0.085}]
    R m1 $x1 $y1 $x2 $y2
    R m2 $x1 $y1 $x2 $y2
    R via1 [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$yc-0.3}]
    R via1 [expr {$x1+0.2}] [expr {$yc+0.3}] [expr {$x2-0.2}] [expr {$y2-0.2}]
}

# A source row: one strip whose gates are a poly bar on barside (up or down) with contacts at the
# rail net's inner regions, stubbed to the bar net's track in chbar; regions of the rail net go to the
# rail (channel chrail), the others to chbar.  A gate named "dummy" is tied to the rail net by a
# contact on the rail's side.  Returns the list of each region's centre x.
proc srcrow {type x0 y0 W L sdw regions gates barside chbar chrail railnet barnet} {
    set n [llength $gates]
    set len [expr {($n+1)*$sdw + $n*$L}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "n" ? "ndc" : "pdc"}]
    R $diff $x0 $y0 [expr {$x0+$len}] [expr {$y0+$W}]
    set gxs {}
    for {set j 0} {$j < $n} {incr j} { lappend gxs [expr {$x0 + ($j+1)*$sdw + $j*$L + $L/2.0}] }
    # the bar spans the first to the last bar gate
    set first -1; set last -1
    for {set j 0} {$j < $n} {incr j} {
        if {[lindex $gates $j] ne "dummy"} { if {$first < 0} {set first $j}; set last $j }
    }
    set bx1 [expr {[lindex $gxs $first] - $L/2.0}]
    set bx2 [expr {[lindex $gxs $last] + $L/2.0}]
    if {$barside eq "down"} {
        set b1 [expr {$y0-0.70}]; set b2 [expr {$y0-0.25}]
    } else {
        set b1 [expr {$y0+$W+0.25}]; set b2 [expr {$y0+$W+0.70}]
    }
    R poly $bx1 $b1 $bx2 $b2
    set pcy1 [expr {($b1+$b2)/2.0 - 0.085}]; set pcy2 [expr {$pcy1 + 0.17}]
    for {set j 0} {$j < $n} {incr j} {
        set gx [lindex $gxs $j]
        if {[lindex $gates $j] eq "dummy"} {
            # tied to the rail on the rail's side
            if {$barside eq "down"} {
                set p1 [expr {$y0+$W+0.25}]; set p2 [expr {$p1+0.17}]
                R poly [expr {$gx-$L/2.0}] [expr {$y0-0.13}] [expr {$gx+$L/2.0}] [expr {$p2+0.08}]
                R li [expr {$gx-0.085}] [expr {$p1-0.09}] [expr {$gx+0.085}] [expr {$p2+0.09}]
                R pc [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
                R mcon [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
                stub $chrail $railnet $gx [expr {$p1-0.06}]
            } else {
                set p2 [expr {$y0-0.25}]; set p1 [expr {$p2-0.17}]
                R poly [expr {$gx-$L/2.0}] [expr {$p1-0.08}] [expr {$gx+$L/2.0}] [expr {$y0+$W+0.13}]
                R li [expr {$gx-0.085}] [expr {$p1-0.09}] [expr {$gx+0.085}] [expr {$p2+0.09}]
                R pc [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
                R mcon [expr {$gx-0.085}] $p1 [expr {$gx+0.085}] $p2
                stub $chrail $railnet $gx [expr {$p2+0.06}]
            }
        } else {
            if {$barside eq "down"} {
                R poly [expr {$gx-$L/2.0}] $b2 [expr {$gx+$L/2.0}] [expr {$y0+$W+0.13}]
            } else {
                R poly [expr {$gx-$L/2.0}] [expr {$y0-0.13}] [expr {$gx+$L/2.0}] $b1
            }
        }
    }
    set cxs {}
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x0 + $i*($sdw+$L) + $sdw/2.0}]
        lappend cxs $cx
        set net [lindex $regions $i]
        sdcontact $dc $cx $y0 $W
        set toward_rail [expr {$net eq $railnet}]
        if {($barside eq "down") == $toward_rail} { stub [expr {$toward_rail ? $chrail : $chbar}] $net $cx $y0 } else { stub [expr {$toward_rail ? $chrail : $chbar}] $net $cx [expr {$y0+$W}] }
        # a bar contact below/above an inner rail region between two bar gates
        if {$toward_rail && $i > 0 && $i < $n && [lindex $gates $i-1] ne "dummy" && [lindex $gates $i] ne "dummy"} {
            R li [expr {$cx-0.085}] [expr {$pcy1-0.09}] [expr {$cx+0.085}] [expr {$pcy2+0.09}]
            R pc [expr {$cx-0.085}] $pcy1 [expr {$cx+0.085}] $pcy2
            R mcon [expr {$cx-0.085}] $pcy1 [expr {$cx+0.085}] $pcy2
            if {$barside eq "down"} { stub $chbar $barnet $cx [expr {$pcy2+0.06}] } else { stub $chbar $barnet $cx [expr {$pcy1-0.06}] }
        }
    }
    return $cxs
}

# =============================================================================================
# The cell
# =============================================================================================
drc off
# a fresh cell, whatever an earlier run left in this folder
foreach f [glob -nocomplain dilaro_cp.mag] { file delete $f }
load dilaro_cp -silent

# ---------------- the leg array ----------------
# legs left to right: b = acquisition (ps1/ns1), R = replica (ps_r/ns_r), B = base (ps0/ns0)
set LEGS {b b b b b b b R B b b b b b b b b}
proc legnet {kind p} {
    switch $kind { b {return ${p}1} B {return ${p}0} R {return ${p}_r} }
}

# rows' y (top down)
set yRailA2 0.0 ; set yRailA1 -2.0
set yA0 -12.8 ; set WA 10.0 ; set LA 0.5 ; set SA 0.36
set yAB [expr {$yA0 - 1.0}]
set ybAB [expr {$yAB - (0.35 + 0.6*7)}]
set WB 4.0 ; set yB0 [expr {$ybAB - 0.7 - $WB}]
set ytBC [expr {$yB0 - 0.3}]
# vctrl and dum carry the legs' pulses to the port and the buffer: 0.8 um wide, the two vctrl tracks
# in the middle, each dum track one further out behind a supply track (vdd above, vss below) as shield
set NBCp {vctrl/0.8 vdd dum/0.8 vrep}
set NBCn {vrep dum/0.8 vss vctrl/0.8}
set ybBCp [expr {$ytBC - [chanh $NBCp]}]
set ybBC [expr {$ybBCp - [chanh $NBCn]}]
set WC 2.0 ; set yC0 [expr {$ybBC - 0.3 - $WC}]
set ytCD [expr {$yC0 - 0.7}]
set ybCD [expr {$ytCD - (0.35 + 0.6*11)}]
set WD 2.5 ; set LD 1.0 ; set SD 0.36
set yD0 [expr {$ybCD - 1.0 - $WD}]
set yRailD2 [expr {$yD0 - 0.9}] ; set yRailD1 [expr {$yRailD2 - 2.0}]

chan AB $ybAB {gpd0 gpo0|vss gpd1 gpo1 ps0|ps_r ps1 vbp}
# between the switch rows: the PMOS switches' tracks above (BCp), the NMOS switches' below (BCn),
# mirrored about the middle so that vctrl and dum run alike
chan BCp $ybBCp $NBCp
chan BCn $ybBC $NBCn
chan CD $ybCD {ibias ns1 ns0|ns_r vbpt bn_t vbp dum gnd0|vdd gno0 gnd1 gno1}
railfor RA vdd $yRailA1
railfor RD vss $yRailD2

# Row A: PMOS sources, one dummy a side, the vbp diode MPd at the right end.
set xA0 0.0
set regs {vdd vdd} ; set gts {dummy}
foreach k $LEGS { for {set f 0} {$f < 5} {incr f} { lappend gts vbp vbp ; lappend regs [legnet $k ps] vdd } }
lappend gts vbp vbp ; lappend regs vbp vdd
lappend gts dummy ; lappend regs vdd
set cxA [srcrow p $xA0 $yA0 $WA $LA $SA $regs $gts down AB RA vdd vbp]
set xA1 [expr {$xA0 + [mos_len [llength $gts] $SA $LA]}]
set PA [expr {$SA + $LA}]
proc pleg_c {i} { return [expr {$::xA0 + (1 + 10*$i)*$::PA + (10*$::PA + $::SA)/2.0}] }

# Row D: every NMOS unit on ibias as one finger W=2.5 L=1, the schematic's own unit, so that the mirror
# from MNd to the legs keeps its ratio (fingers of other widths shift it: docs/notes/layout-cp-finger-width.md).
# A leg is 5 fingers, an odd count, so the row is five strips, each with drain ends where an odd group
# has to end: (1) the 7 left acquisition legs and the replica; (2) the base leg, the 8 right
# acquisition legs and a dummy; (3) the buffer's sink XBs (5) after a dummy; (4) MNd and MNf1;
# (5) MNf2 and the buffer's tail XBnt.  The base leg sits under row A's base leg.
set PD [expr {$SD + $LD}]
set NCEN {}
# strip 2 first, placed so that the base leg's centre is under row A's
set x4 [expr {[pleg_c 8] - (2.5*$PD + $SD/2.0)}]
set regs {} ; set gts {}
for {set k 0} {$k < 5} {incr k} { lappend regs [expr {$k % 2 ? "vss" : "ns0"}] ; lappend gts ibias }
for {set k 5} {$k < 45} {incr k} { lappend regs [expr {$k % 2 ? "vss" : "ns1"}] ; lappend gts ibias }
lappend regs vss ; lappend gts dummy ; lappend regs vss
set x3 [expr {$x4 - 0.6 - [mos_len 40 $SD $LD]}]
# strip 1: regions 0..40, ns1 / vss alternating from ns1, the replica's 5 fingers last (ns_r)
set r1 {} ; set g1 {}
for {set k 0} {$k < 35} {incr k} { lappend r1 [expr {$k % 2 ? "vss" : "ns1"}] ; lappend g1 ibias }
for {set k 35} {$k < 40} {incr k} { lappend r1 [expr {$k % 2 ? "vss" : "ns_r"}] ; lappend g1 ibias }
lappend r1 ns_r
srcrow n $x3 $yD0 $WD $LD $SD $r1 $g1 up CD RD vss ibias
srcrow n $x4 $yD0 $WD $LD $SD $regs $gts up CD RD vss ibias
for {set i 0} {$i < 7} {incr i} { lappend NCEN [expr {$x3 + (5*$i + 2.5)*$PD + $SD/2.0}] }
lappend NCEN [expr {$x3 + 37.5*$PD + $SD/2.0}]
lappend NCEN [expr {$x4 + 2.5*$PD + $SD/2.0}]
for {set j 0} {$j < 8} {incr j} { lappend NCEN [expr {$x4 + (7.5 + 5*$j)*$PD + $SD/2.0}] }
proc nleg_c {i} { return [lindex $::NCEN $i] }
set x [expr {$x4 + [mos_len 46 $SD $LD] + 0.6}]
srcrow n $x $yD0 $WD $LD $SD {vss vss dum vss dum vss dum} {dummy ibias ibias ibias ibias ibias} up CD RD vss ibias
set x [expr {$x + [mos_len 6 $SD $LD] + 0.6}]
srcrow n $x $yD0 $WD $LD $SD {ibias vss vbp} {ibias ibias} up CD RD vss ibias
set x [expr {$x + [mos_len 2 $SD $LD] + 0.6}]
srcrow n $x $yD0 $WD $LD $SD {vbpt vss bn_t} {ibias ibias} up CD RD vss ibias
set xE1 [expr {$x + [mos_len 2 $SD $LD]}]
puts "row D from $x3 to $xE1"

# Rows B and C: the switches of each leg, centred on its sources; a tap island left of each.
set SW 0.7 ; set LS 0.15
set i 0
foreach k $LEGS {
    set cx [pleg_c $i]
    set x0 [expr {$cx - 1.2}]
    if {$k eq "R"} {
        mos p $x0 $yB0 $WB $LS {vrep_ ps_r^} {vss} $SW down up AB BCp
    } else {
        set s [expr {$k eq "B" ? 0 : 1}]
        mos p $x0 $yB0 $WB $LS [list vctrl_ [legnet $k ps]^ dum_] [list gpo$s gpd$s] $SW down up AB BCp
    }
    tap n [expr {$x0 - 1.1}] [expr {$yB0 + 1.0}] 0.5 2.0 BCp vdd down
    set cx [nleg_c $i]
    set x0 [expr {$cx - 1.2}]
    if {$k eq "R"} {
        mos n $x0 $yC0 $WC $LS {vrep^ ns_r_} {vdd} $SW up down BCn CD
    } else {
        set s [expr {$k eq "B" ? 0 : 1}]
        mos n $x0 $yC0 $WC $LS [list vctrl^ [legnet $k ns]_ dum^] [list gno$s gnd$s] $SW up down BCn CD
    }
    tap p [expr {$x0 - 1.1}] [expr {$yC0 + 0.25}] 0.5 1.5 BCn vss up
    incr i
}

# rails and the nwell of rows A and B
# (the rails are drawn at the end, once the ring's sides are known)
R nwell [expr {$xA0 - 1.5}] [expr {$yB0 - 0.6}] [expr {$xA1 + 1.5}] [expr {$yRailA2 - 0.3}]

# spines inside the array: the replica's switch gates to the supply tracks
set xR [pleg_c 7]
spine vss [expr {$xR + 2.0}] {AB BCn}
spine vdd [expr {[nleg_c 7] + 2.2}] {CD BCp}
spine vrep [expr {$xR - 2.0}] {BCp BCn}

# ---------------- the switch drivers (below the array) ----------------
# N strips (tops aligned, drains up to E1), the gate channel E2, P strips (tops aligned, drains down to
# E3); each N strip sits over its P strip with the same gate order, so the two gates of one x are one
# net.  vss rail on top (row D's), vdd rail below.
set ytE1 [expr {$yRailD1 - 0.2}]
set ybE1 [expr {$ytE1 - (0.35 + 0.6*10)}]
set yN1 [expr {$ybE1 - 0.2}]
set WNmax 6.0
set ytE2 [expr {$yN1 - $WNmax - 0.7}]
set ybE2 [expr {$ytE2 - (0.35 + 0.6*14)}]
set yP1 [expr {$ybE2 - 0.7}]
set WPmax 6.0
set ytE3 [expr {$yP1 - $WPmax - 0.3}]
set ybE3 [expr {$ytE3 - (0.35 + 0.6*10)}]
set yRailF2 [expr {$ybE3 - 0.2}] ; set yRailF1 [expr {$yRailF2 - 2.0}]

chan E1 $ybE1 {ua|en_n|u0|u1 uba|eb|ub0|ub1 da|e|d0|d1 dba|e1|db0|db1 e1b|gpo0|gpo1 e1n|gpd0|gpd1 gno0|gno1 gnd0|gnd1 go1_m hd1_m}
chan E2 $ybE2 {up|en_n|u0|u1 upb|e1n|ub0|ub1 dn|d0|d1 dnb|db0|db1 en acq ua da e uba dba eb e1 e1b}
chan E3 $ybE3 {ua|en_n|u0|u1 uba|eb|ub0|ub1 da|e|d0|d1 dba|e1|db0|db1 e1b|gpo0|gpo1 e1n|gpd0|gpd1 gno0|gno1 gnd0|gnd1 gd1_m hn1_m}
railfor E1 vss $yRailD1
railfor E3 vdd $yRailF2

# pair X0 WN WP {LN SN} {LP SP} NREGIONS PREGIONS GATES: an N strip over a P strip; returns the end x
proc pair {x0 wn wp ln lp nregs pregs gates} {
    lassign $ln Ln Sn
    lassign $lp Lp Sp
    set e1 [mos n $x0 [expr {$::yN1 - $wn}] $wn $Ln $nregs $gates $Sn up down E1 E2]
    set e2 [mos p $x0 [expr {$::yP1 - $wp}] $wp $Lp $pregs $gates $Sp down up E2 E3]
    return [expr {max($e1, $e2)}]
}
set T15 {0.15 0.5}
set xc 2.0
# stage A: one inverter per PFD pin (N W=6, P W=12, two fingers each)
set xc [pair $xc 3.0 6.0 $T15 $T15 {vss ua vss uba vss} {vdd ua vdd uba vdd} {up up upb upb}]
spine ua [expr {$xc + 0.8}] {E1 E2 E3}
spine uba [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
set xc [pair $xc 3.0 6.0 $T15 $T15 {vss da vss dba vss} {vdd da vdd dba vdd} {dn dn dnb dnb}]
spine da [expr {$xc + 0.8}] {E1 E2 E3}
spine dba [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.6}]
# enables: en_n = not en; e1n = nand(en, acq); e, eb; e1, e1b
set xc [pair $xc 1.0 2.0 $T15 $T15 {en_n vss} {en_n vdd} {en}]
set xc [expr {$xc + 0.6}]
set xc [pair $xc 2.0 2.0 $T15 $T15 {vss - e1n} {vdd e1n vdd} {acq en}]
spine en_n [expr {$xc + 0.8}] {E1 E2 E3}
spine e1n [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
set xc [pair $xc 2.0 4.0 $T15 $T15 {eb vss e} {eb vdd e} {e en_n}]
spine e [expr {$xc + 0.8}] {E1 E2 E3}
spine eb [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
set xc [pair $xc 2.0 4.0 $T15 $T15 {vss e1 vss e1b vss} {vdd e1 vdd e1b vdd} {e1n e1n e1 e1}]
spine e1 [expr {$xc + 0.8}] {E1 E2 E3}
spine e1b [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.6}]
# slice 1 (the 15 acquisition legs, m = 15): each pair as 20 fingers of 1.5 times the unit width in
# ABBA order (10 + 10; the bank's internal nodes are one net each, as in the schematic); stage B's
# fingers 1.69 / 3.375 um (the schematic's 15 x 1.125 / 2.25 um within 0.2 %: 1.6875 is off the grid)
proc abba {r0 r1 r2 r3 a b} {
    set regs {} ; set gts {}
    for {set k 0} {$k <= 20} {incr k} { lappend regs [lindex [list $r0 $r1 $r2 $r3] [expr {$k % 4}]] }
    for {set k 0} {$k < 20} {incr k} { lappend gts [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}] }
    return [list $regs $gts]
}
lassign [abba u1 vss ub1 vss ua uba] nr g
lassign [abba u1 vdd ub1 vdd ua uba] pr g
set xc [pair $xc 1.69 3.375 $T15 $T15 $nr $pr $g]
spine u1 [expr {$xc + 0.8}] {E1 E2 E3}
spine ub1 [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
lassign [abba d1 vss db1 vss da dba] nr g
lassign [abba d1 vdd db1 vdd da dba] pr g
set xc [pair $xc 1.69 3.375 $T15 $T15 $nr $pr $g]
spine d1 [expr {$xc + 0.8}] {E1 E2 E3}
spine db1 [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
lassign [abba gpo1 go1_m vss go1_m u1 e1] nr g
lassign [abba vdd gpo1 vdd gpo1 u1 e1] pr g
set xc [pair $xc 3.0 1.5 $T15 $T15 $nr $pr $g]
set xc [expr {$xc + 0.6}]
lassign [abba vss gpd1 vss gpd1 e1b ub1] nr g
lassign [abba vdd gd1_m gpd1 gd1_m e1b ub1] pr g
set xc [pair $xc 1.5 3.0 $T15 $T15 $nr $pr $g]
spine gpo1 [expr {$xc + 0.8}] {E1 E3 AB}
spine gpd1 [expr {$xc + 1.6}] {E1 E3 AB}
set xc [expr {$xc + 2.4}]
lassign [abba vss gno1 vss gno1 e1b db1] nr g
lassign [abba vdd hn1_m gno1 hn1_m e1b db1] pr g
set xc [pair $xc 0.63 6.0 {0.23 0.5} {0.15 0.58} $nr $pr $g]
set xc [expr {$xc + 0.6}]
lassign [abba gnd1 hd1_m vss hd1_m d1 e1] nr g
lassign [abba vdd gnd1 vdd gnd1 d1 e1] pr g
set xc [pair $xc 1.5 3.0 $T15 $T15 $nr $pr $g]
spine gno1 [expr {$xc + 0.8}] {E1 E3 CD}
spine gnd1 [expr {$xc + 1.6}] {E1 E3 CD}
set xc [expr {$xc + 2.6}]
# slice 0 (the base leg): stage B, then gpo = nand(u0, e), gpd = nor(ub0, eb), gnd = nand(d0, e),
# gno = nor(db0, eb)
set xc [pair $xc 2.25 4.5 $T15 $T15 {u0 vss ub0} {u0 vdd ub0} {ua uba}]
spine u0 [expr {$xc + 0.8}] {E1 E2 E3}
spine ub0 [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
set xc [pair $xc 2.25 4.5 $T15 $T15 {d0 vss db0} {d0 vdd db0} {da dba}]
spine d0 [expr {$xc + 0.8}] {E1 E2 E3}
spine db0 [expr {$xc + 1.6}] {E1 E2 E3}
set xc [expr {$xc + 2.4}]
set xc [pair $xc 6.0 3.0 $T15 $T15 {gpo0 - vss} {vdd gpo0 vdd} {u0 e}]
set xc [expr {$xc + 0.6}]
set xc [pair $xc 3.0 6.0 $T15 $T15 {vss gpd0 vss - gnd0} {gpd0 - vdd gnd0 vdd} {ub0 eb e d0}]
set xc [expr {$xc + 0.6}]
set xc [pair $xc 0.75 6.0 $T15 $T15 {vss gno0 vss gno0 vss} {gno0 - vdd - gno0} {db0 eb eb db0}]
spine gpo0 [expr {$xc + 0.8}] {E1 E3 AB}
spine gpd0 [expr {$xc + 1.6}] {E1 E3 AB}
spine gno0 [expr {$xc + 2.4}] {E1 E3 CD}
spine gnd0 [expr {$xc + 3.2}] {E1 E3 CD}
set xDrv1 [expr {$xc + 4.0}]
R nwell 0.0 [expr {$yRailF1 + 0.4}] [expr {$xDrv1 + 1.5}] [expr {$ybE2 + 1.0}]
puts "drivers end at x $xDrv1"

# ---------------- trim amplifier, dummy buffer, vbpt bias (right of the array) ----------------
# Between row A's vdd rail and row D's vss rail, both carried on over this block: G1 (the PMOS drains),
# the PMOS strips, G2p / G2n (PMOS / NMOS gates), Rz, the NMOS strips, G3 (the NMOS drains).
# A corridor of spines between the array and this block joins the array's tracks to these.
set xCor 152.6
set COR {vbp vctrl dum vrep ibias vbpt bn_t}
set k 0
foreach n $COR { set XC($n) [expr {$xCor + 0.8*$k}]; incr k }
set xQ0 [expr {$xCor + 0.8*[llength $COR] + 1.5}]
set ytG1 [expr {$yRailA1 - 0.2}]
set ybG1 [expr {$ytG1 - (0.35 + 0.6*10)}]
set yQ1 [expr {$ybG1 - 0.2}]
set ytG2p [expr {$yQ1 - 5.0 - 0.7}]
set ybG2p [expr {$ytG2p - (0.35 + 0.6*7)}]
set ybG2n [expr {$ybG2p - (0.35 + 0.6*7)}]
set ybG3 [expr {$yRailD2 + 0.2}]
set ytG3 [expr {$ybG3 + 0.35 + 0.6*9}]
set yR0 [expr {$ytG3 + 0.3}]
chan G1 $ybG1 {vbpt bp_t tp_t tn_d vbp tp_d bo bn_d dum bp_d}
chan G2p $ybG2p {vbpt tn_d vrep vctrl bn_d dum bo}
chan G2n $ybG2n {ibias vrep vctrl tp_d dum bp_d bo}
chan G3 $ybG3 {tn_t tn_d vbp tp_d bn_d bn_t bo bp_d bz}
railfor G1 vdd $yRailA1
railfor G3 vss $yRailD2

# PMOS strips (tops at yQ1, drains up, gates down), an n-tap island before each
proc pstrip {x W L regs gts} {
    tap n $x [expr {$::yQ1 - 2.0}] 0.5 2.0 G1 vdd up
    return [mos p [expr {$x + 1.1}] [expr {$::yQ1 - $W}] $W $L $regs $gts 0.5 up down G1 G2p]
}
# NMOS strips (bottoms at yR0, drains down, gates up), a p-tap island before each
proc nstrip {x W L regs gts} {
    tap p $x $::yR0 0.5 [expr {max($W, 1.0)}] G3 vss down
    return [mos n [expr {$x + 1.1}] $::yR0 $W $L $regs $gts 0.5 down up G2n G3]
}
set x $xQ0
# vbpt diode MPt (4 fingers), the buffer's PMOS tail XBpt (4), the trim's PMOS tail XTpt (2): W=5
set x [expr {[pstrip $x 5.0 0.5 {vdd vbpt vdd vbpt vdd bp_t vdd bp_t vdd tp_t vdd} {vbpt vbpt vbpt vbpt vbpt vbpt vbpt vbpt vbpt vbpt}] + 0.8}]
# trim OTAs: PMOS mirror of the NMOS-input pair (XTn3/4), PMOS-input pair ABBA (XTp1/2)
set x [expr {[pstrip $x 4.0 0.5 {tn_d vdd vbp} {tn_d tn_d}] + 0.8}]
set x [expr {[pstrip $x 2.0 0.5 {tp_d tp_t vbp tp_t tp_d} {vrep vctrl vctrl vrep}] + 0.8}]
# buffer: PMOS mirror (XBn3/4, 2 fingers W=4 each, ABBA), PMOS-input pair ABBA (XBp1/2), output
# stage XBo (20 fingers W=4)
set x [expr {[pstrip $x 4.0 0.5 {bn_d vdd bo vdd bn_d} {bn_d bn_d bn_d bn_d}] + 0.8}]
set x [expr {[pstrip $x 1.0 0.5 {bp_d bp_t bo bp_t bp_d} {dum vctrl vctrl dum}] + 0.8}]
set rg {vdd} ; set gg {}
for {set f 0} {$f < 10} {incr f} { lappend rg dum vdd ; lappend gg bo bo }
set xPend [pstrip $x 4.0 0.5 $rg $gg]
set x $xQ0
# NMOS: trim tail XTnt, NMOS-input pair ABBA (XTn1/2), mirror XTp3/4; buffer pair XBn1/2, mirror XBp3/4
set x [expr {[nstrip $x 1.25 1.0 {tn_t vss} {ibias}] + 0.8}]
set x [expr {[nstrip $x 1.0 0.5 {tn_d tn_t vbp tn_t tn_d} {vrep vctrl vctrl vrep}] + 0.8}]
set x [expr {[nstrip $x 1.0 1.0 {tp_d vss vbp} {tp_d tp_d}] + 0.8}]
set x [expr {[nstrip $x 0.5 0.5 {bn_d bn_t bo bn_t bn_d} {dum vctrl vctrl dum}] + 0.8}]
set x [expr {[nstrip $x 2.0 1.0 {bp_d vss bo} {bp_d bp_d}] + 0.8}]
# Rz (the kit's res_high_po, W=1.41 L=3.06): bo at its top, bz at its bottom
set xRz [expr {$x + 1.5}]
set yRz [expr {($ybG2n + $ytG3) / 2.0}]
box values [sn [expr {$xRz - 0.705}]]um [sn [expr {$yRz - 3.61}]]um [sn [expr {$xRz - 0.705}]]um [sn [expr {$yRz - 3.61}]]um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XRz w 1.41 l 3.06 guard 0
stub G2n bo $xRz [expr {$yRz + 1.6}]
stub G3 bz $xRz [expr {$yRz - 1.6}]
set xNend [expr {$xRz + 2.5}]
set xQ1 [expr {max($xPend, $xNend) + 1.0}]
# the block's own spines at its right end, then the corridor
set k 0
foreach {n chs} {tn_d {G1 G2p G3} tp_d {G1 G2n G3} bp_d {G1 G2n G3} bn_d {G1 G2p G3} bo {G1 G2p G2n G3}} {
    spine $n [expr {$xQ1 + 0.8*$k}] $chs
    incr k
}
set xBz [expr {$xQ1 + 0.8*$k}]
set xQ2 [expr {$xBz + 1.5}]
# vctrl and dum: a second spine each at the array's left end, so that both ends of the two tracks
# are tied alike (symmetry)
spine vctrl 1.4 {BCp BCn}
spine dum 2.2 {BCp BCn}
R nwell [expr {$xA1 + 1.5}] [expr {$yQ1 - 5.0 - 0.6}] [expr {$xQ2 + 0.5}] [expr {$yRailA2 - 0.3}]
puts "analog block from $xQ0 to $xQ2"

# ---------------- the MIM capacitors (right of the drivers, below the trim and buffer block) ----------------
# Cdum = 4 units of 22.5 x 22.5 (dum over vss) as 2 x 2, Cm 30 x 30 (vrep over vbp) with Cc 14 x 14
# (bz over dum) below it; the kit's cells, top plate (metal4) first.  Metal3 risers from channel K
# (under row D's vss rail) come down to the upper caps: onto a bottom plate's edge, or through a via3
# to a top plate; the lower caps hang from the upper ones (metal4 between top plates, metal3 between
# bottom plates), and Cc's two plates are reached from the gap beside Cm.
set NK {dum vrep vbp bz}
set ytK [expr {$yRailD1 - 0.2}]
set ybK [expr {$ytK - [chanh $NK]}]
chan K $ybK $NK
set yCapTop [expr {$ybK - 2.5}]
# a cap of w x l, left edge x, plates' top edge ytop; returns its centre
proc mim {name x ytop w l} {
    set y0 [expr {$ytop - $l - 0.4}]
    box values [sn $x]um [sn $y0]um [sn $x]um [sn $y0]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    return [list [expr {$x + $w/2.0 + 0.93}] [expr {$y0 + $l/2.0 + 0.2}]]
}
proc riser_top {net x} {
    set yv [expr {$::yCapTop + 1.8}]
    R m3 [expr {$x-0.17}] [expr {$yv-0.2}] [expr {$x+0.17}] [expr {$::TRK(K,$net)+0.17}]
    R via2 [expr {$x-0.14}] [expr {$::TRK(K,$net)-0.14}] [expr {$x+0.14}] [expr {$::TRK(K,$net)+0.14}]
    R via3 [expr {$x-0.16}] [expr {$yv-0.16}] [expr {$x+0.16}] [expr {$yv+0.16}]
    R m4 [expr {$x-0.5}] [expr {$::yCapTop - 1.5}] [expr {$x+0.5}] [expr {$yv+0.2}]
    reach K $net $x
}
proc riser_bottom {net x} {
    R m3 [expr {$x-0.17}] [expr {$::yCapTop - 0.2}] [expr {$x+0.17}] [expr {$::TRK(K,$net)+0.17}]
    R via2 [expr {$x-0.14}] [expr {$::TRK(K,$net)-0.14}] [expr {$x+0.14}] [expr {$::TRK(K,$net)+0.14}]
    reach K $net $x
}
set xK0 [expr {$xDrv1 + 3.0}]
lassign [mim XCm $xK0 $yCapTop 30.0 30.0] cxm cym
riser_top vrep [expr {$cxm - 4.0}]
riser_bottom vbp [expr {$cxm + 4.0}]
set xU1 [expr {$xK0 + 31.86 + 3.1}]
set xU2 [expr {$xU1 + 24.36 + 1.5}]
set yU3 [expr {$yCapTop - 22.9 - 1.5}]
lassign [mim XCdum1 $xU1 $yCapTop 22.5 22.5] c1 y1
lassign [mim XCdum2 $xU2 $yCapTop 22.5 22.5] c2 y1
lassign [mim XCdum3 $xU1 $yU3 22.5 22.5] c3 y3
lassign [mim XCdum4 $xU2 $yU3 22.5 22.5] c4 y3
foreach c [list $c1 $c2] {
    riser_top dum [expr {$c - 4.0}]
    # top plates down to the lower unit's (metal4), bottom plates too (metal3)
    R m4 [expr {$c - 4.5}] [expr {$yCapTop - 25.5}] [expr {$c - 3.5}] [expr {$yCapTop - 22.0}]
    R m3 [expr {$c + 2.0}] [expr {$yCapTop - 24.5}] [expr {$c + 6.0}] [expr {$yCapTop - 22.8}]
}
foreach y [list $y1 $y3] { R m3 [expr {$xU1 + 24.26}] [expr {$y - 5.0}] [expr {$xU2 + 0.1}] [expr {$y + 5.0}] }
set yCc [expr {$yCapTop - 30.4 - 1.5}]
lassign [mim XCc $xK0 $yCc 14.0 14.0] cxc cyc
# Cc's top plate (bz): a riser in the gap beside Cm, under Cm in metal4, down onto the plate
set xg [expr {$xK0 + 31.86 + 1.55}]
set yb [expr {$yCapTop - 31.15}]
R m3 [expr {$xg-0.17}] [expr {$yb-0.2}] [expr {$xg+0.17}] [expr {$TRK(K,bz)+0.17}]
R via2 [expr {$xg-0.14}] [expr {$TRK(K,bz)-0.14}] [expr {$xg+0.14}] [expr {$TRK(K,bz)+0.14}]
R via3 [expr {$xg-0.16}] [expr {$yb-0.16}] [expr {$xg+0.16}] [expr {$yb+0.16}]
reach K bz $xg
R m4 [expr {$cxc - 3.5}] [expr {$yb-0.25}] [expr {$xg+0.2}] [expr {$yb+0.25}]
R m4 [expr {$cxc - 3.5}] [expr {$yCc - 1.5}] [expr {$cxc - 2.5}] [expr {$yb+0.25}]
# Cc's bottom plate (dum): metal3 out of its right side, via3, metal4 to Cdum3's top plate
set xv [expr {$xK0 + 19.0}]
R m3 [expr {$xK0 + 15.76}] [expr {$cyc - 1.0}] [expr {$xv + 0.2}] [expr {$cyc + 1.0}]
R via3 [expr {$xv-0.16}] [expr {$cyc-0.16}] [expr {$xv+0.16}] [expr {$cyc+0.16}]
R m4 [expr {$xv - 0.2}] [expr {$cyc - 0.5}] [expr {$xU1 + 2.5}] [expr {$cyc + 0.5}]
set yBot [expr {$yU3 - 22.9}]
set xCapR [expr {$xU2 + 24.36}]
# the corridor's spines (array channels, this block's channels, K)
spine vbp $XC(vbp) {AB CD G1 G3 K}
spine vctrl $XC(vctrl) {BCp BCn G2p G2n}
spine dum $XC(dum) {BCp BCn CD G1 G2p G2n K}
spine vrep $XC(vrep) {BCp G2p G2n K}
spine ibias $XC(ibias) {CD G2n}
spine vbpt $XC(vbpt) {CD G1 G2p}
spine bn_t $XC(bn_t) {CD G3}
spine bz $xBz {G3 K}

# ---------------- supply rails, rings, ports ----------------
set XL 0.0 ; set XR [expr {max($xQ2, $xCapR) + 0.5}] ; set YT 0.0 ; set YB $yBot
# vss ring (inner): sides 2 um wide, 2.8 um out; vdd ring (outer): 5.3 um out
proc ring {d1 d2} {
    set xl1 [expr {$::XL - $d2}] ; set xl2 [expr {$::XL - $d1}]
    set xr1 [expr {$::XR + $d1}] ; set xr2 [expr {$::XR + $d2}]
    set yt1 [expr {$::YT + $d1}] ; set yt2 [expr {$::YT + $d2}]
    set yb1 [expr {$::YB - $d2}] ; set yb2 [expr {$::YB - $d1}]
    R m3 $xl1 $yb1 $xl2 $yt2
    R m3 $xr1 $yb1 $xr2 $yt2
    R m4 $xl1 $yt1 $xr2 $yt2
    R m4 $xl1 $yb1 $xr2 $yb2
    foreach {x1 x2} [list $xl1 $xl2 $xr1 $xr2] {
        foreach {y1 y2} [list $yt1 $yt2 $yb1 $yb2] {
            R via3 [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
        }
    }
}
ring 2.8 4.8
ring 5.3 7.3
# A p+ guard ring (substrate tap, vss) closed around the whole block, 1.8 um out: tap, li, metal1;
# its metal1 stops where a vdd rail crosses and joins row D's vss rail where that crosses.
proc guard {d w gaps} {
    set x1 [expr {$::XL - $d - $w}] ; set x2 [expr {$::XR + $d + $w}]
    set y1 [expr {$::YB - $d - $w}] ; set y2 [expr {$::YT + $d + $w}]
    set h [expr {$w/2.0}]
    # the four sides as centre lines: {x1 y1 x2 y2}
    set sides [list [list [expr {$x1+$h}] $y1 [expr {$x1+$h}] $y2] [list [expr {$x2-$h}] $y1 [expr {$x2-$h}] $y2] \
                    [list $x1 [expr {$y1+$h}] $x2 [expr {$y1+$h}]] [list $x1 [expr {$y2-$h}] $x2 [expr {$y2-$h}]]]
    foreach sd $sides {
        lassign $sd a b c e
        if {$a == $c} {
            R psd [expr {$a-$h}] $b [expr {$a+$h}] $e
            R li [expr {$a-0.085}] [expr {$b+0.2}] [expr {$a+0.085}] [expr {$e-0.2}]
            R psc [expr {$a-0.085}] [expr {$b+0.8}] [expr {$a+0.085}] [expr {$e-0.8}]
            # metal1 and mcon in pieces between the vdd rails' crossings
            set cuts [lsort -real -index 0 $gaps]
            set lo [expr {$b+0.8}]
            foreach g $cuts {
                lassign $g g1 g2
                if {$g1 - $lo > 1.0} {
                    R mcon [expr {$a-0.085}] $lo [expr {$a+0.085}] $g1
                    R m1 [expr {$a-0.16}] [expr {$lo == $b+0.8 ? $b+0.2 : $lo-0.06}] [expr {$a+0.16}] [expr {$g1+0.06}]
                }
                set lo $g2
            }
            if {$e - 0.8 - $lo > 1.0} {
                R mcon [expr {$a-0.085}] $lo [expr {$a+0.085}] [expr {$e-0.8}]
                R m1 [expr {$a-0.16}] [expr {$lo-0.06}] [expr {$a+0.16}] [expr {$e-0.2}]
            }
        } else {
            R psd $a [expr {$b-$h}] $c [expr {$b+$h}]
            R li [expr {$a+0.2}] [expr {$b-0.085}] [expr {$c-0.2}] [expr {$b+0.085}]
            R psc [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$b+0.085}]
            R mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$b+0.085}]
            R m1 [expr {$a+0.24}] [expr {$b-0.16}] [expr {$c-0.24}] [expr {$b+0.16}]
        }
    }
}
guard 1.8 0.6 [list [list [expr {$yRailA1 - 0.5}] [expr {$yRailA2 + 0.5}]] [list [expr {$yRailF1 - 0.5}] [expr {$yRailF2 + 0.5}]]]
# rail NET TYPE y1 y2 to the ring sides (left, and right if full)
proc railtie {net y1 y2 right} {
    if {$net eq "vdd"} { set d1 5.3 ; set d2 7.3 } else { set d1 2.8 ; set d2 4.8 }
    R via2 [expr {$::XL - $d2 + 0.2}] [expr {$y1+0.2}] [expr {$::XL - $d1 - 0.2}] [expr {$y2-0.2}]
    if {$right} { R via2 [expr {$::XR + $d1 + 0.2}] [expr {$y1+0.2}] [expr {$::XR + $d2 - 0.2}] [expr {$y2-0.2}] }
}
rail n [expr {$XL - 7.3}] [expr {$XR + 7.3}] $yRailA1 $yRailA2 [expr {$xA0 - 0.5}] [expr {$xQ2}]
railtie vdd $yRailA1 $yRailA2 1
rail p [expr {$XL - 4.8}] [expr {$XR + 4.8}] $yRailD1 $yRailD2 1.0 [expr {$xQ2}]
railtie vss $yRailD1 $yRailD2 1
rail n [expr {$XL - 7.3}] [expr {$xDrv1 + 1.0}] $yRailF1 $yRailF2 1.0 [expr {$xDrv1 + 0.5}]
railtie vdd $yRailF1 $yRailF2 0
# the switch rows' tap tracks to the rings
proc tracktie {ch net} {
    set d [expr {$net eq "vdd" ? 6.3 : 3.8}]
    set x [expr {$::XL - $d}]
    set y $::TRK($ch,$net)
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    reach $ch $net $x
}
tracktie BCp vdd
tracktie BCn vss
# the Cdum bottom plates to the vss ring's right side
foreach y [list $y1 $y3] { R m3 [expr {$xCapR - 0.1}] [expr {$y - 5.0}] [expr {$XR + 3.5}] [expr {$y + 5.0}] }

# port pins: the supplies on the rings' left sides; the signals on their tracks, carried in metal2
# under the guard and supply rings to the cell's left edge
set XE [expr {$XL - 7.3}]
foreach {ch net} {E2 up E2 upb E2 dn E2 dnb E2 en E2 acq CD ibias BCp vctrl} { reach $ch $net [expr {$XE + 0.2}] }
draw_tracks
flush_contacts
proc pin {name layer x1 y1 x2 y2} {
    box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    label $name center $layer
    port make
}
set PORTS {vdd vss ibias en acq up upb dn dnb vctrl}
pin vdd metal3 [expr {$XL - 7.3}] [expr {$YB - 4.0}] [expr {$XL - 5.3}] [expr {$YB - 2.0}]
pin vss metal3 [expr {$XL - 4.8}] [expr {$YB - 2.0}] [expr {$XL - 2.8}] [expr {$YB + 0.0}]
foreach {ch n} {E2 en E2 acq E2 up E2 upb E2 dn E2 dnb CD ibias BCp vctrl} {
    lassign $::TEXT($ch,$n) x1 x2 y
    pin $n metal2 $XE [expr {$y - 0.15}] [expr {$XE + 0.6}] [expr {$y + 0.15}]
}
# the schematic's port order
set i 1
foreach n $PORTS {
    box values [sn [expr {$XL - 20}]]um [sn [expr {$YB - 20}]]um [sn [expr {$XR + 20}]]um [sn [expr {$YT + 20}]]um
    catch { port $n index $i }
    incr i
}
select top cell
puts "dilaro_cp: [expr {$XR + 7.3 - ($XL - 7.3)}] x [expr {$YT + 7.3 - ($YB - 7.3)}] um"
writeall force
gds write dilaro_cp.gds
quit -noprompt
