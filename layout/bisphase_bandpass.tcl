drc off
source [file join [file dirname [info script]] draw.tcl]

# block layouts, kept as written because the kit's cells come in through gds
set blocks [expr {[info exists env(BLOCK_GDS)] ? $env(BLOCK_GDS) : "."}]
set control [expr {[info exists env(CONTROL_GDS)] ? $env(CONTROL_GDS) : "bpf_ctrl.gds"}]
gds readonly true
foreach cell {sc_array ota cmfb bias_core bias_start clkgen} {
    gds read [file join $blocks $cell.gds]
}
gds read $control
load bisphase_bandpass

# placement: instance, cell, orientation, origin
# the array keeps its own coordinates, and both OTAs stand clear of clkgen's well with their
# CMFBs' cmc lines level with their own
set ota_y 134.5
set cmfb_y [expr {$ota_y - 28.5}]
set placement [list \
    xarray sc_array 0 0 0 \
    xota_a ota 90v -230 $ota_y \
    xota_b ota 270 747.9 $ota_y \
    xcmfb_a cmfb h -256.3 $cmfb_y \
    xcmfb_b cmfb 0 774.2 $cmfb_y \
    xbias_core bias_core 0 200 -165 \
    xbias_start bias_start 0 327.5 -165 \
    xctrl bpf_ctrl h -45 -150]
foreach {name cell orient x y} $placement {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# clkgen's phase lines end on its east edge, which abuts the array's phase bus at its left end
box 0 0 0 0
getcell clkgen child lr parent -40um 14um
identify xclock
set clock_left [lindex [box values] 0]

# macro outline
set left -352.3
set right 870.2
set bottom -180

proc hline {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# via stack between two metal levels, with a landing pad on each level
array set pad_size {1 0.6 2 0.6 3 0.6 4 0.8 5 0.9 6 2.2 7 2.2}
array set cut_size {1 0.2 2 0.2 3 0.2 4 0.61 5 0.62 6 1.9}
proc stack {x y from to} {
    global pad_size cut_size
    for {set k $from} {$k <= $to} {incr k} {
        via m$k $x $y $pad_size($k)
    }
    for {set k $from} {$k < $to} {incr k} {
        via via$k $x $y $cut_size($k)
    }
}

# summing nodes: each header line runs out of the array on TopMetal1 and turns to its own
# OTA input; the inner line turns first, so that the two never cross
proc summing {header_x turn_x pin_x y_header y_pin} {
    hline m6 $header_x $turn_x [expr {$y_header + 1}] 2
    vline m6 $turn_x $y_header [expr {$y_pin + 1}] 2
    hline m6 $turn_x $pin_x $y_pin 2
    stack $pin_x $y_pin 3 6
}
set inn_y [expr {$ota_y - 6}]
set inp_y [expr {$ota_y + 6}]
summing -2 -20 -44.5 66 $inn_y
summing -2 -12 -44.5 70 $inp_y
summing 522 542 563.5 66 $inn_y
summing 522 534 563.5 70 $inp_y
foreach y [list $inn_y $inp_y] {
    hline m3 -44.5 -48.0 $y 0.5
    hline m3 563.5 565.9 $y 0.5
}

# channels between each OTA and its CMFB: one metal4 slot a net, counted from the OTA
set slots {vbp vbcn vbcp vbn outp outn vbcm vcm p2b p1b p2 p1}
set ota_pins {}
foreach {net y} {vbp -35 vbcn -23 vbcp -17 vbn -11.5 outp -6.5 outn 6.5} {
    lappend ota_pins $net [expr {$ota_y + $y}]
}
set cmfb_pins {}
foreach {net y} {p1 0.5 p2 2.5 p1b 13.5 p2b 15.5 vcm 18.5 vbcm 20.5 outp 26.5 outn 30.5} {
    lappend cmfb_pins $net [expr {$cmfb_y + $y}]
}
set tracks {vbn -4 vbp -6 vbcn -8 vbcp -10 vbcm -12}
set phase_lines {p1 14.5 p1b 16.5 p2 22.5 p2b 24.5}

# side: direction away from the array, OTA edge, CMFB edge, first slot, output lines
set sides {
    a -1 -231.5 -254.6 -234 {outp 8.5 outn 10.5}
    b 1 749.4 772.5 752 {outp 4.5 outn 6.5}
}
foreach {side dir ota_x cmfb_x first outputs} $sides {
    foreach net $slots {
        set slot($side,$net) [expr {$first + $dir * 1.5 * [lsearch -exact $slots $net]}]
    }

    # pins to their slots
    set top {}
    foreach {net y} $ota_pins {
        hline m3 $ota_x [expr {$slot($side,$net) + $dir * 0.3}] $y 0.5
        via via3 $slot($side,$net) $y 0.2
        dict lappend top $net $y
    }
    foreach {net y} $cmfb_pins {
        hline m3 $cmfb_x [expr {$slot($side,$net) - $dir * 0.3}] $y 0.5
        via via3 $slot($side,$net) $y 0.2
        dict lappend top $net $y
    }
    hline m3 $ota_x $cmfb_x $ota_y 0.5

    # slots down to their lines
    set ends [dict merge $tracks $phase_lines $outputs {vcm 63}]
    foreach net $slots {
        set x $slot($side,$net)
        set y_top [tcl::mathfunc::max {*}[dict get $top $net]]
        set y_end [dict get $ends $net]
        vline m4 $x [expr {$y_end - 0.25}] [expr {$y_top + 0.25}] 0.5
        if {$net eq "vcm"} {
            stack $x $y_end 4 6
        } else {
            via via3 $x $y_end 0.2
        }
    }
}

# bias lines along the bottom, from slot to slot
foreach {net y} $tracks {
    hline m3 [expr {$slot(a,$net) - 0.25}] [expr {$slot(b,$net) + 0.25}] $y 0.5
}

# bias cells: the start-up joins the core on its own lines; each core line turns up to its track,
# the lower lines further out so that no riser crosses a line
set core_x 200
set core_y -165
foreach net {vbn vbp vbcn vbcp vbcm} k {0 1 2 3 4} {
    set y [expr {$core_y + 0.5 + $k}]
    set x [expr {$core_x - 22.5 + 1.5 * $k}]
    hline m4 [expr {$x - 0.25}] [expr {$core_x - 14.5}] $y 0.5
    vline m4 $x [expr {$y - 0.25}] [expr {[dict get $tracks $net] + 0.25}] 0.5
    via via3 $x [dict get $tracks $net] 0.2
}
foreach k {0 1 3} {
    hline m4 [expr {$core_x + 113.84}] 320 [expr {$core_y + 0.5 + $k}] 0.5
}

# driven lines of the array out to the pins and to the OTA outputs
foreach {net y} {in_p 0.5 in_n 2.5 oa_p 8.5 oa_n 10.5} {
    hline m3 $left -40 $y 1
}
foreach {net y} {ob_p 4.5 ob_n 6.5} {
    hline m3 560 $right $y 1
}

# the array's vss line between its driven lines and its phase bus runs on beside the extended
# lines, because oa_n and ob_n would otherwise see the phase lines from nearer than their twins
hline m3 $left -40 12.5 1
hline m3 560 $right 12.5 1

# phase lines for the CMFBs: 20 um into clkgen's bus on the left, which holds whatever clkgen's
# width, and on from the array's right end
foreach {net y} $phase_lines {
    hline m3 [expr {$slot(a,$net) - 0.25}] -60 $y 1
    hline m3 560 [expr {$slot(b,$net) + 0.25}] $y 1
}

# vcm on TopMetal1 from the array's line to both channels and the pin
hline m6 $left -39 63 2
hline m6 539 [expr {$slot(b,vcm) + 1.1}] 63 2

# clock and reset between the control logic and clkgen, west of both and away from the array
set clk_x [expr {$clock_left - 3}]
set sync_x [expr {$clock_left - 5}]
set pd_x [expr {$clock_left - 7}]
set clock_pin [expr {$clock_left + 0.5}]
vline m4 $clk_x $bottom 42.6 0.5
hline m3 [expr {$clk_x - 0.25}] $clock_pin 42.35 0.3
via via3 $clk_x 42.35 0.2
hline m3 [expr {$clk_x - 0.25}] -164.4 -99.18 0.3
via via3 $clk_x -99.18 0.2
vline m4 $sync_x -82.63 43.8 0.5
hline m3 [expr {$sync_x - 0.25}] $clock_pin 43.55 0.3
via via3 $sync_x 43.55 0.2
hline m3 [expr {$sync_x - 0.25}] -164.4 -82.38 0.3
via via3 $sync_x -82.38 0.2
hline m3 -45.6 -41.75 -83.22 0.3
vline m4 -42 $bottom -82.97 0.5
via via3 -42 -83.22 0.2

# power-down from its pin up to the control logic, and along a track of its own to clkgen and
# down onto the top ends of both bias cells' pd risers
set pd_y -14
vline m4 -38 $bottom [expr {$pd_y + 0.25}] 0.5
via via3 -38 $pd_y 0.2
hline m3 -45.6 -37.75 -84.06 0.3
via via3 -38 -84.06 0.2
hline m3 [expr {$pd_x - 0.25}] 357.25 $pd_y 0.5
foreach {x y} {232.5 -33.6 357 -138.9} {
    vline m4 $x [expr {$y - 0.25}] [expr {$pd_y + 0.25}] 0.5
    via via3 $x $y 0.2
    via via3 $x $pd_y 0.2
}
vline m4 $pd_x [expr {$pd_y - 0.25}] 43.2 0.5
via via3 $pd_x $pd_y 0.2
hline m3 [expr {$pd_x - 0.25}] $clock_pin 42.95 0.3
via via3 $pd_x 42.95 0.2

# clkgen's rails join the array's
rect m1 -41.2 35.4 -39.9 35.7
rect m1 -42.2 52.4 -41.9 54.8
rect m1 -42.2 54.5 -38.9 54.8

# supply buses below everything on TopMetal1, with a TopMetal2 riser from each block's stack
set bus(vss) -169.5
set bus(vdd) -177.5
hline m6 $left $right $bus(vss) 5
hline m6 $left $right $bus(vdd) 5

proc riser {net x y} {
    global bus
    vline m7 $x [expr {$bus($net) - 1.1}] [expr {$y + 1.1}] 2.2
    via via6 $x $bus($net) 1.9
}

# array ends, OTA rails, CMFB tie rails, bias risers
set ota_vss [expr {$ota_y - 77.2}]
set ota_vdd [expr {$ota_y - 75.6}]
set cmfb_vss [expr {$cmfb_y + 4.8}]
set cmfb_vdd [expr {$cmfb_y + 10.6}]
foreach {net x y from} [list \
    vss -38 35.55 1 vdd -33.5 54.65 1 vss 556 35.55 1 vdd 551.5 54.65 1 \
    vss -220 $ota_vss 3 vdd -212 $ota_vdd 3 vss 737.9 $ota_vss 3 vdd 729.9 $ota_vdd 3 \
    vss -274.3 $cmfb_vss 1 vdd -280.3 $cmfb_vdd 1 vss 792.2 $cmfb_vss 1 vdd 798.2 $cmfb_vdd 1 \
    vss 187.5 -135 3 vss 322 -151 3] {
    stack $x $y $from 7
    riser $net $x $y
}

# the CMFB tie rails run out to their stacks
foreach {side x0 dir} {a -256.3 -1 b 774.2 1} {
    set x18 [expr {$x0 + $dir * 18}]
    set x24 [expr {$x0 + $dir * 24}]
    set x26 [expr {$x0 + $dir * 26.2}]
    set x27 [expr {$x0 + $dir * 27.2}]
    rect m1 [expr {min($x18, $x26)}] [expr {$cmfb_y + 3.8}] [expr {max($x18, $x26)}] [expr {$cmfb_y + 4.1}]
    vline m1 $x18 [expr {$cmfb_y + 3.8}] [expr {$cmfb_y + 5.1}] 0.6
    rect m1 [expr {min($x24, $x27)}] [expr {$cmfb_y + 11.4}] [expr {max($x24, $x27)}] [expr {$cmfb_y + 11.7}]
    vline m1 $x24 [expr {$cmfb_y + 10.3}] [expr {$cmfb_y + 11.7}] 0.6
}

# bias supplies: the vdd stacks step aside on TopMetal1, clear of the vss risers
stack 186.5 -65 3 6
hline m6 186.5 182 -65 2.2
stack 182 -65 6 7
riser vdd 182 -65
stack 321 -139.82 3 6
hline m6 321 330 -139.82 2.2
stack 330 -139.82 6 7
riser vdd 330 -139.82

# control logic: its TopMetal1 rings drop below the block
rect m6 -53.66 -149.0 -48.66 -143.5
rect m6 -60.66 -149.0 -55.66 -136.5
foreach {net x} {vdd -51.16 vss -58.16} {
    via via6 $x -147.9 1.9
    riser $net $x -147.9
}

# pins on the outline, each over the end of its wire
proc edge_pin {name layer x1 y1 x2 y2 class use} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}
foreach {net y class} {in_p 0.5 input in_n 2.5 input bp_p 8.5 output bp_n 10.5 output} {
    edge_pin $net m3 $left [expr {$y - 0.5}] [expr {$left + 1}] [expr {$y + 0.5}] $class analog
}
foreach {net y} {lp_p 4.5 lp_n 6.5} {
    edge_pin $net m3 [expr {$right - 1}] [expr {$y - 0.5}] $right [expr {$y + 0.5}] output analog
}
edge_pin vcm m6 $left 62 [expr {$left + 2}] 64 input analog
foreach {net use} {vss ground vdd power} {
    edge_pin $net m6 $left [expr {$bus($net) - 2.5}] [expr {$left + 5}] [expr {$bus($net) + 2.5}] inout $use
}
foreach {net x} [list clk $clk_x rst_n -42 pd -38] {
    edge_pin $net m4 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 1}] input signal
}

select top cell
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "bisphase_bandpass.gds"}]
gds write $output
if {[info exists env(LAYOUT_LEF)]} {
    lef write $env(LAYOUT_LEF) -hide
}
quit -noprompt
