drc off
load sc_array
source [file join [file dirname [info script]] draw.tcl]

# placement maps, top row first
# A a = ca, F f = c1, I i = cin, B b = cb, S s = c2, T t = c3, D = dummy
# upper case is the p half, lower case the n half
set map(a) {
    DDDDDDDDDDDDD
    DFaafFAFAaFaD
    DAfAafAFafFfD
    DaFAAfAfAAfaD
    DAfaafaFAaFfD
    DFaAfiIfaAFAD
    DafaAFIiFaAfD
    DFfAafAFAAFaD
    DAFaaFaFaafAD
    DFfFAfaFAaFaD
    DAfAafafFAAfD
    DDDDDDDDDDDDD
}
set map(b) {
    DDDDDDDDDDD
    DsTSBBbTtTD
    DBbtbBBstbD
    DtbSbDbSBDD
    DsbSBbBstbD
    DBTSbBbsBSD
    DDbsBDBsBTD
    DBTSbbBTBbD
    DtTtBbbstSD
    DDDDDDDDDDD
}

# top and bottom plate net of each unit kind
set plates {
    A {sa_p oa_p} a {sa_n oa_n}
    F {c1_p_right c1_p_left} f {c1_n_right c1_n_left}
    I {cin_p_right cin_p_left} i {cin_n_right cin_n_left}
    B {sb_p ob_p} b {sb_n ob_n}
    S {c2_p_right c2_p_left} s {c2_n_right c2_n_left}
    T {c3_p_right c3_p_left} t {c3_n_right c3_n_left}
    D {vcm vss}
}

# switch row of each half, left to right; the n half repeats the p half further right
# a riser is {x net kind}: T lands on the top-plate header, B on the bottom-plate
# header, D on a driven line below the row, L on both the bottom-plate header and a driven line
# @ stands for the half and ~ for the other half
set risers(a) {
    {0 oa_@ L} {10 sa_@ T} {20 cin_@_right T} {30 vcm T} {40 cin_@_left B} {50 in_@ D}
    {60 ob_~ D} {80 c1_@_left B} {90 vcm T} {100 c1_@_right T} {110 sa_@ T}
}
set gates(a) {
    {0 10 2 rst} {10 20 4 p2e} {20 30 4 p1e} {30 40 4 p2} {40 50 4 p1}
    {60 80 48 p1} {80 90 48 p2} {90 100 48 p1e} {100 110 48 p2e}
}
set risers(b) {
    {0 ob_@ L} {10 sb_@ T} {20 c3_@_right T} {30 vcm T} {40 c3_@_left B} {48 ob_~ D}
    {53 oa_@ D} {60 c2_@_left B} {70 vcm T} {80 c2_@_right T} {90 sb_@ T}
}
set gates(b) {
    {0 10 2 rst} {10 20 16 p2e} {20 30 16 p1e} {30 40 16 p2} {40 48 16 p1}
    {53 60 16 p1} {60 70 16 p2} {70 80 16 p1e} {80 90 16 p2e}
}

# header lines, nearest the switch row first
set top_lines(a) {vcm sa_p sa_n c1_p_right c1_n_right cin_p_right cin_n_right}
set top_lines(b) {vcm sb_p sb_n c2_p_right c2_n_right c3_p_right c3_n_right}
set bottom_lines(a) {oa_p oa_n c1_p_left c1_n_left cin_p_left cin_n_left vss}
set bottom_lines(b) {ob_p ob_n c2_p_left c2_n_left c3_p_left c3_n_left vss}

# finger width and fingers of each switch size
# the kit's generator takes the width of one finger, where the netlist gives the total
array set finger {48 {6 8} 16 {4 4} 4 {4 1} 2 {2 1}}

set bank_x(a) 0
set bank_x(b) 300

# the n-half row is the p-half row moved right, never mirrored, so that both halves meet the
# phase bus alike; a whole number of pitches keeps the bottom-plate risers in the column gaps
set row_shift(a) 140
set row_shift(b) 120
set pitch 20
set tracks {4 8 12 16}
set row_left -40
set row_right 560

# heights of the row, bottom up
set driven_y 0
set driven_nets {in_p in_n ob_p ob_n oa_p oa_n}
set phase_y 14
set phase_nets {p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb}
set ptap_y 35.4
set nmos_y 37
set pmos_y 46
set ntap_y 54.5
set top_header_y 62
set bottom_header_y 92
set shield_top 111
set bank_y 114

proc half_net {token half} {
    set other [expr {$half eq "p" ? "n" : "p"}]
    return [string map [list @ $half ~ $other] $token]
}

proc line_y {lines net base step} {
    set k [lsearch -exact $lines $net]
    if {$k < 0} {error "no header line for $net"}
    return [expr {$base + $step * $k}]
}

# driven lines and phase bus
foreach net $driven_nets k {0 1 2 3 4 5} {
    set y [expr {$driven_y + 2 * $k}]
    rect m3 $row_left $y $row_right [expr {$y + 1}]
    pin $net m3 [expr {$row_left + 0.5}] [expr {$y + 0.5}]
}
foreach net $phase_nets k {0 1 2 3 4 5 6 7 8 9} {
    set y [expr {$phase_y + 2 * $k}]
    rect m3 $row_left $y $row_right [expr {$y + 1}]
    pin $net m3 [expr {$row_left + 0.5}] [expr {$y + 0.5}]
}

# a vss line between the driven lines and the phase bus, because the last driven line (oa_n)
# would otherwise run beside p1 over the whole row and its twin would not
set shield_y [expr {$phase_y - 2}]
rect m3 $row_left $shield_y $row_right [expr {$shield_y + 1}]

# substrate and well ties
box ${row_left}um ${ptap_y}um ${row_right}um [expr {$ptap_y + 0.3}]um
sg13g2::subconn_draw
pin vss m1 [expr {$row_left + 2}] [expr {$ptap_y + 0.15}]
rect nwell $row_left [expr {$pmos_y - 0.5}] $row_right [expr {$ntap_y + 2.5}]
rect nsc [expr {$row_left + 1}] $ntap_y [expr {$row_right - 1}] [expr {$ntap_y + 0.3}]
rect nsd [expr {$row_left + 0.93}] [expr {$ntap_y - 0.07}] [expr {$row_right - 0.93}] [expr {$ntap_y + 0.37}]
rect m1 [expr {$row_left + 0.95}] $ntap_y [expr {$row_right - 0.95}] [expr {$ntap_y + 0.3}]
pin vdd m1 [expr {$row_left + 2}] [expr {$ntap_y + 0.15}]

# transmission gates
proc gate {name xl xr size phase} {
    global finger nmos_y pmos_y phase_y phase_nets
    lassign $finger($size) w nf
    set width [expr {0.3 + 0.51 * $nf}]
    set left [expr {$xl + 0.8}]
    set right [expr {$left + $width}]
    set stub [expr {$right + 0.6}]
    if {$stub + 0.65 > $xr} {error "gate $name does not fit between $xl and $xr"}

    box ${left}um ${nmos_y}um ${left}um ${nmos_y}um
    magic::gencell sg13g2::sg13_lv_nmos ${name}_n w $w l 0.13 nf $nf conn_gates 1
    box [expr {$left - 0.31}]um ${pmos_y}um [expr {$left - 0.31}]um ${pmos_y}um
    magic::gencell sg13g2::sg13_lv_pmos ${name}_p w $w l 0.13 nf $nf conn_gates 1

    # odd strips to the left riser on the lower bar, even strips to the right riser on the upper bar
    foreach y0 [list $nmos_y $pmos_y] {
        # fill the comb of the gate contact bars to avoid notches and small pads
        rect m2 [expr {$left + 0.15}] [expr {$y0 + 0.005}] [expr {$right - 0.15}] [expr {$y0 + 0.295}]
        rect m2 [expr {$left + 0.15}] [expr {$y0 + $w + 0.445}] [expr {$right - 0.15}] [expr {$y0 + $w + 0.735}]

        set low [expr {$y0 + 0.6}]
        set high [expr {$y0 + $w - 0.5}]
        rect m3 [expr {$xl - 0.5}] $low $right [expr {$low + 0.5}]
        rect m3 $left $high [expr {$xr + 0.5}] [expr {$high + 0.5}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$left + 0.15 + 0.51 * $k}]
            set y [expr {$k % 2 ? $low : $high}]
            via via2 $x [expr {$y + 0.25}] 0.2
        }
        via via3 $xl [expr {$low + 0.25}] 0.2
        via via3 $xr [expr {$high + 0.25}] 0.2
    }

    set centre [expr {$left + $width / 2.0}]
    set nline [expr {$phase_y + 2 * [lsearch -exact $phase_nets $phase] + 0.5}]
    set pline [expr {$phase_y + 2 * [lsearch -exact $phase_nets ${phase}b] + 0.5}]
    rect m2 [expr {$centre - 0.15}] [expr {$nline - 0.3}] [expr {$centre + 0.15}] [expr {$nmos_y + 0.2}]
    via via2 $centre $nline 0.2
    rect m2 [expr {$right - 0.4}] [expr {$pmos_y + 0.005}] [expr {$stub + 0.15}] [expr {$pmos_y + 0.295}]
    rect m2 [expr {$stub - 0.15}] [expr {$pline - 0.3}] [expr {$stub + 0.15}] [expr {$pmos_y + 0.295}]
    via via2 $stub $pline 0.2
}

# one riser from the switches to its header line or driven line
proc riser {x net kind bank} {
    global nmos_y pmos_y driven_y driven_nets top_lines bottom_lines top_header_y bottom_header_y
    set bottom [expr {$nmos_y + 0.6}]
    set top [expr {$pmos_y + 6.5}]

    if {$kind eq "D" || $kind eq "L"} {
        set y [expr {$driven_y + 2 * [lsearch -exact $driven_nets $net] + 0.5}]
        via via3 $x $y 0.2
        set bottom [expr {$y - 0.5}]
    }
    if {$kind eq "T"} {
        set y [expr {[line_y $top_lines($bank) $net $top_header_y 4] + 1}]
        rect m5 [expr {$x - 0.5}] [expr {$y - 1.3}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        via via4 $x [expr {$y - 1.0}] 0.2
        via via5 $x $y 0.62
        set top [expr {$y - 0.8}]
    }
    if {$kind eq "B" || $kind eq "L"} {
        set y [expr {[line_y $bottom_lines($bank) $net $bottom_header_y 2.5] + 0.5}]
        via via3 $x $y 0.2
        set top [expr {$y + 0.5}]

        # the driven riser crosses the top-plate header under a grounded metal5 strip
        rect m5 [expr {$x - 1.5}] [expr {$top_header_y - 4}] [expr {$x + 1.5}] [expr {$bottom_header_y - 1}]
    }
    rect m4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
}

foreach bank {a b} {
    set x0 $bank_x($bank)
    set columns [string length [lindex $map($bank) 0]]
    set rows [llength $map($bank)]
    set width [expr {$columns * $pitch}]

    # switch rows
    foreach half {p n} {
        set start [expr {$half eq "p" ? $x0 : $x0 + $row_shift($bank)}]
        foreach item $gates($bank) {
            lassign $item xl xr size phase
            gate sw_${bank}_${half}_[expr {int($xl)}] [expr {$start + $xl}] [expr {$start + $xr}] $size $phase
        }
        foreach item $risers($bank) {
            lassign $item x token kind
            riser [expr {$start + $x}] [half_net $token $half] $kind $bank
        }
    }

    # header lines
    foreach net $top_lines($bank) {
        set y [line_y $top_lines($bank) $net $top_header_y 4]
        if {$net eq "vcm"} continue
        rect m6 [expr {$x0 - 2}] $y [expr {$x0 + $width + 2}] [expr {$y + 2}]
        pin $net m6 [expr {$x0 - 1}] [expr {$y + 1}]
    }
    foreach net $bottom_lines($bank) {
        set y [line_y $bottom_lines($bank) $net $bottom_header_y 2.5]
        if {$net eq "vss"} continue
        rect m3 [expr {$x0 - 2}] $y [expr {$x0 + $width + 2}] [expr {$y + 1}]
        if {$net ne "ob_p" && $net ne "ob_n" && $net ne "oa_p" && $net ne "oa_n"} {
            pin $net m3 [expr {$x0 - 1}] [expr {$y + 0.5}]
        }
    }
    rect m5 [expr {$x0 - 2}] [expr {$bottom_header_y - 1}] [expr {$x0 + $width + 2}] $shield_top

    # unit capacitors
    set top_of_bank [expr {$bank_y + $rows * $pitch}]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x0 + $c * $pitch}]

        # one track of each layer for every plate net of the column, spare tracks on vcm and vss
        # p-half nets take the tracks from the left and n-half nets from the right, with the spare
        # tracks between them, so that twin straps never lie side by side and each column's straps
        # are the point image of its twin column's
        set kinds {}
        foreach row $map($bank) {
            set kind [string index $row $c]
            if {$kind ne "D" && [lsearch -exact $kinds $kind] < 0} {lappend kinds $kind}
        }
        set left {}
        set right {}
        foreach {kind nets} $plates {
            if {[lsearch -exact $kinds $kind] < 0} continue
            if {[string is upper $kind]} {lappend left $kind} else {set right [linsert $right 0 $kind]}
        }
        set spare [expr {[llength $tracks] - [llength $left] - [llength $right]}]
        if {$spare < 1} {error "column $c of bank $bank holds too many nets"}
        set top_nets {}
        set bottom_nets {}
        foreach kind [concat $left [lrepeat $spare D] $right] {
            lassign [dict get $plates $kind] t b
            lappend top_nets $t
            lappend bottom_nets $b
        }

        foreach offset $tracks t $top_nets b $bottom_nets {
            set x [expr {$xc + $offset}]
            set yt [line_y $top_lines($bank) $t $top_header_y 4]
            rect m7 [expr {$x - 1}] $yt [expr {$x + 1}] [expr {$top_of_bank - 2}]
            via via6 $x [expr {$yt + 1}] 1.9
            set yb [line_y $bottom_lines($bank) $b $bottom_header_y 2.5]
            rect m4 [expr {$x - 0.5}] $yb [expr {$x + 0.5}] [expr {$top_of_bank - 2}]
            via via3 $x [expr {$yb + 0.5}] 0.2
            if {$b eq "vss"} {via via4 $x [expr {$shield_top - 1}] 0.61}
        }

        for {set r 0} {$r < $rows} {incr r} {
            set kind [string index [lindex $map($bank) $r] $c]
            lassign [dict get $plates $kind] t b
            set yc [expr {$top_of_bank - ($r + 0.5) * $pitch}]
            box [expr {$xc + 1.4}]um [expr {$yc - 8.6}]um [expr {$xc + 1.4}]um [expr {$yc - 8.6}]um
            magic::gencell sg13g2::cap_cmim cu_${bank}_${c}_$r w 16 l 16
            via via6 [expr {$xc + [lindex $tracks [lsearch -exact $top_nets $t]]}] $yc 1.9
            via via4 [expr {$xc + [lindex $tracks [lsearch -exact $bottom_nets $b]]}] $yc 0.61
        }
    }

    # grounded metal5 between unit rows, tied through the dummy columns
    for {set r 1} {$r < $rows} {incr r} {
        set y [expr {$top_of_bank - $r * $pitch}]
        rect m5 [expr {$x0 + 1.4}] [expr {$y - 0.8}] [expr {$x0 + $width - 1.4}] [expr {$y + 0.8}]
    }
    foreach c [list 0 [expr {$columns - 1}]] {
        set xc [expr {$x0 + $c * $pitch}]
        rect m5 [expr {$xc + 1.4}] [expr {$bank_y + 1.4}] [expr {$xc + 18.6}] [expr {$top_of_bank - 1.4}]
    }
}

# shared vcm and vss lines, and the tie of the substrate rail to vss
set vcm_y $top_header_y
rect m6 $row_left $vcm_y [expr {$row_right - 20}] [expr {$vcm_y + 2}]
pin vcm m6 [expr {$row_left + 1}] [expr {$vcm_y + 1}]
set vss_y [expr {$bottom_header_y + 2.5 * 6}]
rect m3 $row_left $vss_y [expr {$row_right - 20}] [expr {$vss_y + 1}]
set tie -30
rect m4 [expr {$tie - 0.5}] $shield_y [expr {$tie + 0.5}] [expr {$vss_y + 1}]
rect m1 [expr {$tie - 0.3}] $ptap_y [expr {$tie + 0.3}] [expr {$ptap_y + 1.4}]
rect m2 [expr {$tie - 0.3}] [expr {$ptap_y + 0.6}] [expr {$tie + 0.3}] [expr {$ptap_y + 1.4}]
rect m3 [expr {$tie - 0.3}] [expr {$ptap_y + 0.6}] [expr {$tie + 0.3}] [expr {$ptap_y + 1.4}]
via via1 $tie [expr {$ptap_y + 1.0}] 0.2
via via2 $tie [expr {$ptap_y + 1.0}] 0.2
via via3 $tie [expr {$ptap_y + 1.0}] 0.2
via via3 $tie [expr {$vss_y + 0.5}] 0.2
via via3 $tie [expr {$shield_y + 0.5}] 0.2

select top cell
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "sc_array.gds"}]
gds write $output
quit -noprompt
