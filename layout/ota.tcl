drc off
load ota
source [file join [file dirname [info script]] draw.tcl]

# rows from the output side (south) to the input side (north)
# A finger is {kind w l gate left right}, with kind n or p and the nets of its two diffusion
# stripes as left and right. A gate of D makes a dummy tied to the row's supply, and {gap G}
# leaves G um free. Most rows are given west of the axis and mirrored east of it.
set row_order {sinkc sinkb casn casp top tail_b tail_a pair_bottom pair_top}

# twin nets of the two halves
set twin {
    foldp foldn foldn foldp outp outn outn outp sinkp sinkn sinkn sinkp gatep gaten gaten gatep
    boostp boostn boostn boostp mirrorp mirrorn mirrorn mirrorp inp inn inn inp
}

proc twin_net {net} {
    global twin
    return [expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}]
}

# east half: the west half in reverse, twin nets, stripes exchanged
proc mirrored {west} {
    set east {}
    foreach finger [lreverse $west] {
        if {[lindex $finger 0] eq "gap"} {
            lappend east $finger
            continue
        }
        lassign $finger kind w l gate left right
        if {$gate eq "D"} {
            lappend east $finger
        } else {
            lappend east [list $kind $w $l [twin_net $gate] [twin_net $right] [twin_net $left]]
        }
    }
    return $east
}

proc symmetric {west {centre {}}} {
    return [concat $west $centre [mirrored $west]]
}

# a pattern of A (outp side) and B (outn side) fingers west of the axis
proc pattern {text a b} {
    set fingers {}
    foreach letter [split $text ""] {
        lappend fingers [expr {$letter eq "A" ? $a : $b}]
    }
    return $fingers
}

# input pair, w 10 l 1, common-centroid cross-quad with a dummy at each end
set inn_finger {n 10 1 inn foldp tail}
set inp_finger {n 10 1 inp foldn tail}
set pair_dummy {n 10 1 D}
set rows(pair_top) [symmetric [concat [list $pair_dummy] [pattern ABBA $inn_finger $inp_finger]]]
set rows(pair_bottom) [symmetric [concat [list $pair_dummy] [pattern BAAB $inn_finger $inp_finger]]]

# tail in two rows, with the sink reference follower and its sink at the ends of the second
set tail_finger {n 15 6 vbn tail vss}
set tail_dummy {n 15 6 D}
set rows(tail_a) [symmetric [concat [list $tail_dummy] [lrepeat 5 $tail_finger]] [list $tail_finger]]
set rows(tail_b) [concat {{n 15 3 vbcn vdd sinkref}} [list $tail_dummy] [lrepeat 10 $tail_finger] \
    [list $tail_dummy] {{n 15 6 vbn sinkref vss}}]

# top sources interdigitated, the cascode amplifiers' sources at the ends
set topp {p 24 2 vbp foldp vdd}
set topn {p 24 2 vbp foldn vdd}
set top_dummy {p 24 2 D}
set rows(top) [symmetric [concat [list $top_dummy {p 24 2 vbp boostp vdd} $top_dummy $top_dummy] \
    [pattern ABBAABBAABBAABBA $topp $topn]]]

# pmos cascodes interdigitated, the cascode amplifiers' input pairs at the ends
set pcp {p 16 1 vbcp outp foldp}
set pcn {p 16 1 vbcp outn foldn}
set casp_dummy {p 16 1 D}
set rows(casp) [symmetric [concat {{p 8 1 sinkref mirrorp boostp} {gap 2} {p 8 1 sinkp gatep boostp} {gap 2}} \
    [list $casp_dummy] [pattern ABBAABBA $pcp $pcn]]]

# regulated nmos cascodes interdigitated, the amplifiers' mirrors at the ends
set ncp {n 10 0.5 gatep outp sinkp}
set ncn {n 10 0.5 gaten outn sinkn}
set casn_dummy {n 10 0.5 D}
set rows(casn) [symmetric [concat {{n 4 2 mirrorp mirrorp vss} {n 4 2 mirrorp gatep vss} {gap 1}} \
    [list $casn_dummy] [pattern ABBA $ncp $ncn]]]

# sink shares, each pair interdigitated
set rows(sinkb) [symmetric [concat {{n 15 6 D}} [pattern AB {n 15 6 vbn sinkp vss} {n 15 6 vbn sinkn vss}]]]
set rows(sinkc) [symmetric [concat {{n 15 2 D}} [pattern A {n 15 2 cmc sinkp vss} {}]]]

# track levels of each row: diffusion nets over the fingers, gate nets beside them
# twin tracks lie either side of a supply track, or swap levels between the pair's rows, so that
# both see the same neighbours
set levels(pair_top) {vss 0 tail 1 foldp 2 foldn 3}
set gate_levels(pair_top) {inp 0 inn 1}
set levels(pair_bottom) {vss 0 tail 1 foldn 2 foldp 3}
set gate_levels(pair_bottom) {inn 0 inp 1}
set levels(tail_a) {vss 0 tail 1}
set gate_levels(tail_a) {vbn 0}
set levels(tail_b) {vss 0 tail 1 vdd 2 sinkref 3}
set gate_levels(tail_b) {vbn 0 vbcn 1}
set levels(top) {foldp 0 vdd 1 foldn 2 boostp 3 boostn 3}
set gate_levels(top) {vbp 0}
set levels(casp) {outp 0 foldp 1 vdd 2 foldn 3 outn 4 boostp 0 boostn 0 gatep 1 gaten 1 mirrorp 3 mirrorn 3}
set gate_levels(casp) {vbcp 0 sinkp 1 sinkn 1 sinkref 2}
set levels(casn) {outp 0 sinkp 1 vss 2 sinkn 3 outn 4 mirrorp 0 mirrorn 0 gatep 1 gaten 1}
set gate_levels(casn) {gatep 0 gaten 1 mirrorp 2 mirrorn 2}
set levels(sinkb) {sinkp 0 vss 1 sinkn 2}
set gate_levels(sinkb) {vbn 0}
set levels(sinkc) {sinkp 0 vss 1 sinkn 2}
set gate_levels(sinkc) {cmc 0}

# the pair's bottom row turns its gates up and its top row down, onto shared input lines
set gates_down {pair_top}

# the pair's rows reach the shared input lines side by side
set stub_offset {pair_top 0.3 pair_bottom -0.3}
foreach name $row_order {
    if {![dict exists $stub_offset $name]} {dict set stub_offset $name 0}
}
set pmos_rows {casp top}
set finger_gap 1.0
set track_pitch 1.0
set track_width 0.5
set strap_width 0.6

# vertical metal3 straps: net, x, and the rows, edges or caps that each one joins
set straps {
    {inn -6 pair_top pair_bottom north}
    {inp 6 pair_top pair_bottom north}
    {tail 0 pair_top pair_bottom tail_a tail_b}
    {tail -14 pair_top pair_bottom tail_a tail_b}
    {tail 14 pair_top pair_bottom tail_a tail_b}
    {foldp -4 pair_top pair_bottom top casp}
    {foldp -20 pair_top pair_bottom top casp}
    {foldn 4 pair_top pair_bottom top casp}
    {foldn 20 pair_top pair_bottom top casp}
    {sinkref -9 tail_b casp}
    {sinkref 9 tail_b casp}
    {vbn -11.5 tail_a tail_b sinkb south}
    {vbn 11.5 tail_a tail_b sinkb south}
    {vbp -35 top south}
    {vbp 35 top south}
    {vbcp -17 casp south}
    {vbcp 17 casp south}
    {vbcn -23 tail_b south}
    {outp -6.5 casp casn south}
    {outn 6.5 casp casn south}
    {sinkp -2 casp casn sinkb sinkc}
    {sinkn 2 casp casn sinkb sinkc}
    {cmc 0 sinkc south}
    {boostp -66 top casp}
    {boostn 66 top casp}
    {mirrorp -33.2 casp casn}
    {mirrorn 33.2 casp casn}
    {gatep -28.15 casp casn cap}
    {gaten 28.15 casp casn cap}
}

proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    rect $contact $x1 $y $x2 [expr {$y + 0.3}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
    rect m1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.3}]
}

# metal1 up to a metal3 strap
proc tie {x y} {
    via via1 $x $y 0.2
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y 0.2
}

proc finger_width {finger} {
    if {[lindex $finger 0] eq "gap"} {return [lindex $finger 1]}
    return [expr {[lindex $finger 2] + 0.68}]
}

# finger centres of each row, centred on the axis
set half_width 0
foreach name $row_order {
    set total 0
    foreach finger $rows($name) {
        set total [expr {$total + [finger_width $finger] + ([lindex $finger 0] eq "gap" ? 0 : $finger_gap)}]
    }
    set x [expr {-$total / 2.0}]
    set centres($name) {}
    foreach finger $rows($name) {
        set width [finger_width $finger]
        lappend centres($name) [expr {$x + ($width + $finger_gap) / 2.0}]
        set x [expr {$x + $width + ([lindex $finger 0] eq "gap" ? 0 : $finger_gap)}]
    }
    set half_width [expr {max($half_width, $total / 2.0)}]
}

# heights, bottom up: tie strip, fingers, gate tracks
set y 0
foreach name $row_order {
    set tallest 0
    foreach finger $rows($name) {
        if {[lindex $finger 0] ne "gap"} {set tallest [expr {max($tallest, [lindex $finger 1])}]}
    }
    set height($name) $tallest
    set gate_count [llength [lsort -unique [dict values $gate_levels($name)]]]
    set gate_span [expr {1.1 + $gate_count * $track_pitch}]
    if {$name eq "pair_top"} {
        set base($name) [expr {$base(pair_bottom) + $height(pair_bottom) + 2.2 + ($gate_count - 1) * $track_pitch}]
        set y [expr {$base($name) + $tallest + 1.5}]
        continue
    }
    if {$name eq "pair_bottom"} {
        set base($name) [expr {$y + 3.5}]
    } else {
        # room for the well's edge
        if {[lsearch $pmos_rows $name] >= 0 || $name eq "tail_b"} {
            set y [expr {$y + 2.5}]
        }
        set strip($name) [expr {$y + 0.3}]
        set base($name) [expr {$y + 1.5}]
    }
    set y [expr {$base($name) + $tallest + $gate_span + 0.6}]
}
set top_edge [expr {$y + 2.5}]
set bottom_edge -2.0

proc sd_y {name level} {
    global base track_pitch
    return [expr {$base($name) + 0.7 + $level * $track_pitch}]
}

proc gate_y {name level} {
    global base height gates_down track_pitch
    if {[lsearch $gates_down $name] >= 0} {
        return [expr {$base($name) - 1.1 - $level * $track_pitch}]
    }
    return [expr {$base($name) + $height($name) + 1.1 + $level * $track_pitch}]
}

# devices, contacts onto the tracks, and the extent of every track
set serial 0
foreach name $row_order {
    set supply [expr {[lsearch $pmos_rows $name] >= 0 ? "vdd" : "vss"}]
    set down [expr {[lsearch $gates_down $name] >= 0}]
    foreach finger $rows($name) cx $centres($name) {
        if {[lindex $finger 0] eq "gap"} continue
        lassign $finger kind w l gate left right
        set y0 $base($name)
        set body [expr {$l + 0.68 + ($kind eq "p" ? 0.62 : 0)}]
        box [expr {$cx - $body / 2.0}]um [expr {$y0 - 0.37}]um [expr {$cx - $body / 2.0}]um [expr {$y0 - 0.37}]um
        set device [expr {$kind eq "p" ? "sg13g2::sg13_lv_pmos" : "sg13g2::sg13_lv_nmos"}]
        magic::gencell $device m[incr serial] w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
        set stripe [expr {$l / 2.0 + 0.19}]

        # the unused gate contact grows to the least metal1 area
        set pad [expr {$l / 2.0 - 0.02}]
        if {$down} {
            rect m1 [expr {$cx - $pad}] [expr {$y0 + $w + 0.14}] [expr {$cx + $pad}] [expr {$y0 + $w + 0.45}]
        } else {
            rect m1 [expr {$cx - $pad}] [expr {$y0 - 0.45}] [expr {$cx + $pad}] [expr {$y0 - 0.14}]
        }

        if {$gate eq "D"} {
            # gate and both stripes joined at the gate end, and tied down
            set edge [expr {$l / 2.0 + 0.32}]
            if {$down} {
                rect m1 [expr {$cx - $edge}] [expr {$y0 - 0.3}] [expr {$cx + $edge}] [expr {$y0 + 0.4}]
            } else {
                rect m1 [expr {$cx - $edge}] [expr {$y0 + $w - 0.4}] [expr {$cx + $edge}] [expr {$y0 + $w + 0.3}]
            }
            set left $supply
            set right $supply
        } else {
            set yg [gate_y $name [dict get $gate_levels($name) $gate]]
            set xg [expr {$cx + [dict get $stub_offset $name]}]
            if {$down} {
                rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.25}] [expr {$xg + 0.15}] [expr {$y0 - 0.14}]
            } else {
                rect m1 [expr {$xg - 0.15}] [expr {$y0 + $w + 0.14}] [expr {$xg + 0.15}] [expr {$yg + 0.25}]
            }
            via via1 $xg $yg 0.2
            lappend gate_points($name,$gate) $xg
        }
        foreach net [list $left $right] x [list [expr {$cx - $stripe}] [expr {$cx + $stripe}]] {
            set ys [sd_y $name [dict get $levels($name) $net]]
            if {$ys + 0.25 > $y0 + $w} {error "$name: no room for track $net on a $w um finger"}
            via via1 $x $ys 0.2
            lappend sd_points($name,$net) $x
        }
    }
}

# a strap reaches every track of its net in the rows it joins
foreach strap $straps {
    set net [lindex $strap 0]
    set x [lindex $strap 1]
    foreach name [lrange $strap 2 end] {
        if {$name in {north south cap}} continue
        set found 0
        foreach kind {sd gate} {
            if {[info exists ${kind}_points($name,$net)]} {
                lappend ${kind}_points($name,$net) $x
                set found 1
            }
        }
        if {!$found} {error "strap $net at $x: no track of $net in $name"}
    }
}

# supply tracks run to the rails
set rail_vdd [expr {$half_width + 2.0}]
set rail_vss [expr {$half_width + 3.6}]
foreach name $row_order {
    set supply [expr {[lsearch $pmos_rows $name] >= 0 ? "vdd" : "vss"}]
    set reach [expr {$supply eq "vdd" ? $rail_vdd : $rail_vss}]
    lappend sd_points($name,$supply) [expr {-$reach}] $reach
}

# the follower's drain reaches the west vdd rail only
lappend sd_points(tail_b,vdd) [expr {-$rail_vdd}]

# tracks, checked for overlaps on each level
foreach name $row_order {
    foreach kind {sd gate} {
        set spans {}
        foreach key [array names ${kind}_points $name,*] {
            set net [lindex [split $key ,] 1]
            set points [set ${kind}_points($key)]
            set table [expr {$kind eq "sd" ? $levels($name) : $gate_levels($name)}]
            set level [dict get $table $net]
            set yt [expr {$kind eq "sd" ? [sd_y $name $level] : [gate_y $name $level]}]
            set x1 [expr {[tcl::mathfunc::min {*}$points] - 0.4}]
            set x2 [expr {[tcl::mathfunc::max {*}$points] + 0.4}]
            foreach other $spans {
                lassign $other other_net other_level a b
                if {$other_level == $level && $other_net ne $net && $x1 < $b + 0.5 && $a < $x2 + 0.5} {
                    error "$name: $kind tracks $net and $other_net overlap on level $level"
                }
            }
            lappend spans [list $net $level $x1 $x2]
            rect m2 $x1 [expr {$yt - $track_width / 2}] $x2 [expr {$yt + $track_width / 2}]
            set track($name,$kind,$net) $yt
        }
    }
}

# wells and ties
foreach name $row_order {
    if {[info exists strip($name)]} {
        set kind [expr {[lsearch $pmos_rows $name] >= 0 ? "p" : "n"}]
        set reach [expr {$kind eq "p" ? $rail_vdd : $rail_vss}]
        tap $kind [expr {-$reach - 0.4}] [expr {$reach + 0.4}] $strip($name)
        tie [expr {-$reach}] [expr {$strip($name) + 0.15}]
        tie $reach [expr {$strip($name) + 0.15}]
    }
}
set well_bottom [expr {$strip(casp) - 1.5}]
set well_top [expr {[gate_y top 0] + 1.8}]

# a second well tie above the top sources, whose fingers are longer than the latch-up reach
set upper_strip [expr {[gate_y top 0] + 0.8}]
tap p [expr {-$rail_vdd - 0.4}] [expr {$rail_vdd + 0.4}] $upper_strip
tie [expr {-$rail_vdd}] [expr {$upper_strip + 0.15}]
tie $rail_vdd [expr {$upper_strip + 0.15}]
rect nwell [expr {-$rail_vdd - 1.2}] $well_bottom [expr {$rail_vdd + 1.2}] $well_top

# substrate-tie ring around the input pair
set ring_left [expr {[lindex $centres(pair_top) 0] - 2.5}]
set ring_right [expr {[lindex $centres(pair_top) end] + 2.5}]
set ring_bottom [expr {$base(pair_bottom) - 1.2}]
set ring_top [expr {$base(pair_top) + $height(pair_top) + 1.2}]
foreach side [list \
        [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.3}]] \
        [list $ring_left [expr {$ring_top - 0.3}] $ring_right $ring_top] \
        [list $ring_left $ring_bottom [expr {$ring_left + 0.3}] $ring_top] \
        [list [expr {$ring_right - 0.3}] $ring_bottom $ring_right $ring_top]] {
    lassign $side x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}
foreach name {pair_top pair_bottom} {
    via via1 [expr {$ring_left + 0.15}] $track($name,sd,vss) 0.2
    via via1 [expr {$ring_right - 0.15}] $track($name,sd,vss) 0.2
}

# cascode gate capacitors over the vbn sinks' row, bottom plate on its vss track
set cap_x 28.15
set cap_y [expr {$track(sinkb,sd,vss) + 2.0}]
set cap_landing [expr {$cap_y + 6.8}]
foreach name {xccp xccn} xc [list [expr {-$cap_x}] $cap_x] {
    box [expr {$xc - 3.1}]um [expr {$cap_y - 3.1}]um [expr {$xc - 3.1}]um [expr {$cap_y - 3.1}]um
    magic::gencell sg13g2::cap_cmim $name w 5 l 5

    # top plate up through topmetal1 beside the cap and down to the strap
    rect m6 [expr {$xc - 1.0}] $cap_y [expr {$xc + 1.0}] [expr {$cap_y + 5.4}]
    rect m5 [expr {$xc - 0.6}] [expr {$cap_y + 4.0}] [expr {$xc + 0.6}] [expr {$cap_y + 6.6}]
    via via5 $xc [expr {$cap_y + 4.6}] 0.62
    via via4 $xc [expr {$cap_y + 6.0}] 0.2
    rect m4 [expr {$xc - 0.4}] [expr {$cap_y + 5.6}] [expr {$xc + 0.4}] [expr {$cap_y + 7.2}]
    via via3 $xc $cap_landing 0.2

    set xb [expr {$xc < 0 ? $xc - 2.0 : $xc + 2.0}]
    set yb $track(sinkb,sd,vss)
    via via4 $xb $yb 0.2
    rect m4 [expr {$xb - 0.4}] [expr {$yb - 0.4}] [expr {$xb + 0.4}] [expr {$yb + 0.4}]
    via via3 $xb $yb 0.2
    rect m3 [expr {$xb - 0.4}] [expr {$yb - 0.4}] [expr {$xb + 0.4}] [expr {$yb + 0.4}]
    via via2 $xb $yb 0.2
}

# straps
set drawn {}
foreach strap $straps {
    set net [lindex $strap 0]
    set x [lindex $strap 1]
    set ys {}
    foreach name [lrange $strap 2 end] {
        if {$name eq "north"} {
            lappend ys $top_edge
            continue
        }
        if {$name eq "south"} {
            lappend ys $bottom_edge
            continue
        }
        if {$name eq "cap"} {
            lappend ys $cap_landing
            continue
        }
        foreach kind {sd gate} {
            if {[info exists track($name,$kind,$net)]} {
                set yt $track($name,$kind,$net)
                via via2 $x $yt 0.2
                lappend ys $yt
            }
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach other $drawn {
        lassign $other other_net a b c
        if {$other_net ne $net && abs($a - $x) < $strap_width + 0.5 && $y1 < $c + 0.5 && $b < $y2 + 0.5} {
            error "straps $net at $x and $other_net at $a collide"
        }
    }
    lappend drawn [list $net $x $y1 $y2]
    rect m3 [expr {$x - $strap_width / 2}] $y1 [expr {$x + $strap_width / 2}] $y2
}

# rails
foreach x [list [expr {-$rail_vss}] [expr {-$rail_vdd}] $rail_vdd $rail_vss] {
    rect m3 [expr {$x - 0.5}] $bottom_edge [expr {$x + 0.5}] $top_edge
}
foreach name $row_order {
    foreach supply {vss vdd} reach [list $rail_vss $rail_vdd] {
        if {[info exists track($name,sd,$supply)]} {
            via via2 [expr {-$reach}] $track($name,sd,$supply) 0.2
            if {!($name eq "tail_b" && $supply eq "vdd")} {
                via via2 $reach $track($name,sd,$supply) 0.2
            }
        }
    }
}

# ports
foreach net {inp inn} x {6 -6} {
    pin $net m3 $x [expr {$top_edge - 0.3}]
}
foreach net {outp outn vbn vbp vbcp vbcn cmc} x {-6.5 6.5 -11.5 -35 -17 -23 0} {
    pin $net m3 $x [expr {$bottom_edge + 0.3}]
}
pin vss m3 [expr {-$rail_vss}] [expr {$bottom_edge + 0.5}]
pin vdd m3 [expr {-$rail_vdd}] [expr {$bottom_edge + 0.5}]

# inner nets
foreach {net name kind} {
    foldp top sd foldn top sd tail tail_a sd gatep casn sd gaten casn sd sinkp sinkb sd sinkn sinkb sd
    sinkref tail_b sd boostp top sd boostn top sd mirrorp casn gate mirrorn casn gate
} {
    set yt $track($name,$kind,$net)
    set points [set ${kind}_points($name,$net)]
    pin $net m2 [expr {[tcl::mathfunc::min {*}$points] - 0.3}] $yt
}

select top cell
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "ota.gds"}]
gds write $output
quit -noprompt
