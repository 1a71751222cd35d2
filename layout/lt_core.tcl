# Lowtide PTAT core layout

# Draw one rectangle, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a horizontal or vertical wire of the given width
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Place a via with its metal pads, centred on a point
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Label a net on a small metal pad
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
    label $name c $layer
}

# Place a generated device with its centre on a point
proc place_device {device name cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set llx [expr {$cx - ($x2 - $x1) * 0.005 / 2.0}]
    set lly [expr {$cy - ($y2 - $y1) * 0.005 / 2.0}]
    move to [format %.3fum $llx] [format %.3fum $lly]
    select clear
}

load lt_core -silent
drc off
snap internal

# Resistor array
# Strip 0 and strip 45 are dummies. R1 takes positions 5, 16, 27 and 38 of the 44 live strips,
# which puts its centroid on that of R2.
set pitch 1.17
set length 100.0
set rx 27.235
set ry 58.645
set top_head [expr {$ry + $length / 2.0 + 1.0}]
set bottom_head [expr {$ry - $length / 2.0 - 1.0}]
place_device sky130_fd_pr__res_xhigh_po_0p69 XRA $rx $ry l $length nx 46 guard 1
proc strip_x {index} {
    global rx pitch
    return [expr {$rx + ($index - 22.5) * $pitch}]
}

set r1_strips {6 17 28 39}
set r2_strips {}
for {set index 1} {$index <= 44} {incr index} {
    if {[lsearch $r1_strips $index] < 0} {lappend r2_strips $index}
}

# Trim strip of R2, top aligned with the array
set trim_x 57.05
place_device sky130_fd_pr__res_xhigh_po_0p69 XRT $trim_x [expr {$ry + 25.0}] l 50 nx 1 guard 1

# Channel tracks above and below the array
set track_top {}
for {set k 0} {$k < 5} {incr k} {lappend track_top [expr {$ry + 53.555 + 0.8 * $k}]}
set track_bottom {}
for {set k 0} {$k < 2} {incr k} {lappend track_bottom [expr {$ry - 53.555 - 0.8 * $k}]}

# Run a stub from a strip end to a track
proc stub {x head track} {
    vwire metal1 $x $head $track
    via12 $x $track
}

# Tie the dummy strips to the guard ring on li
foreach index {0 45} {
    set x [strip_x $index]
    set edge [expr {$index == 0 ? $x - 0.9 : $x + 0.9}]
    foreach y [list [expr {$ry + $length / 2.0 + 1.0}] [expr {$ry - $length / 2.0 - 1.0}]] {
        rect locali [expr {min($x, $edge)}] [expr {$y - 0.6}] [expr {max($x, $edge)}] [expr {$y + 0.6}]
    }
}

# Chain R2 in series, alternating bottom and top links
set t0 [lindex $track_top 0]
set b0 [lindex $track_bottom 0]
for {set k 0} {$k < 39} {incr k} {
    set xa [strip_x [lindex $r2_strips $k]]
    set xb [strip_x [lindex $r2_strips [expr {$k + 1}]]]
    if {$k % 2 == 0} {
        stub $xa $bottom_head $b0
        stub $xb $bottom_head $b0
        hwire metal2 $b0 $xa $xb
    } else {
        stub $xa $top_head $t0
        stub $xb $top_head $t0
        hwire metal2 $t0 $xa $xb
    }
}

# Join the last R2 strip to the trim strip
set last_x [strip_x [lindex $r2_strips end]]
stub $last_x $top_head $t0
stub $trim_x $top_head $t0
hwire metal2 $t0 $last_x $trim_x

# Chain R1: A and B at the bottom, B and C at the top, C and D at the bottom
set t1 [lindex $track_top 1]
set b1 [lindex $track_bottom 1]
lassign [lmap index $r1_strips {strip_x $index}] r1a r1b r1c r1d
foreach {xa xb} [list $r1a $r1b $r1c $r1d] {
    stub $xa $bottom_head $b1
    stub $xb $bottom_head $b1
    hwire metal2 $b1 $xa $xb
}
stub $r1b $top_head $t1
stub $r1c $top_head $t1
hwire metal2 $t1 $r1b $r1c

# Take vref, vb and qe east to the mirror and the pnp array
set va_x 64.0
set vref_x 65.0
set vb_x 66.0
set qe_x 67.0
set vref_track [lindex $track_top 2]
set vb_track [lindex $track_top 3]
set qe_track [lindex $track_top 4]
set first_x [strip_x [lindex $r2_strips 0]]
stub $first_x $top_head $vref_track
hwire metal2 $vref_track $first_x $vref_x
stub $r1a $top_head $vb_track
hwire metal2 $vb_track $r1a $vb_x
stub $r1d $top_head $qe_track
hwire metal2 $qe_track $r1d $qe_x

# Bring vbe out below the trim strip
set vbe_y [expr {$ry - 5.0}]
vwire metal1 $trim_x [expr {$ry - 1.0}] $vbe_y
via12 $trim_x $vbe_y
pin vbe metal2 $trim_x $vbe_y

# Mirror rows
# Rows from the bottom: dummy, P1B, P2B, P3B, P3A, P2A, P1A, dummy. Each row is ten 2/8
# devices in series, with the output on the left and vdd on the right. Keep L at 8 um or below,
# because the kit's pfet_01v8 bin above L = 8 drives the inner nodes of a long stack below ground
# during a fast power-up.
set mirror_x 70.0
set mirror_y 88.73
set row_pitch 3.31
set device_count 10
set device_length 8.0
set half_length [expr {$device_length / 2.0}]
set device_pitch [expr {$device_length + 1.0}]
set rows {dummy va vb vref vref vb va dummy}
set stacks {{} p1b p2b p3b p3a p2a p1a {}}
proc device_x {d} {
    global mirror_x device_pitch half_length
    return [expr {$mirror_x + $half_length + 0.47 + $d * $device_pitch}]
}
proc row_y {r} {
    global mirror_y row_pitch
    return [expr {$mirror_y + $r * $row_pitch}]
}
set last [expr {$device_count - 1}]
for {set r 0} {$r < 8} {incr r} {
    for {set d 0} {$d < $device_count} {incr d} {
        place_device sky130_fd_pr__pfet_01v8 XM${r}_$d [device_x $d] [row_y $r] w 2 l $device_length nf 1 guard 0
    }
}
set left_x [expr {[device_x 0] - $half_length - 0.145}]
set right_x [expr {[device_x $last] + $half_length + 0.145}]
set bar_x [expr {[device_x $last] + $half_length + 0.8}]

# Join the series devices and the gate strips of each row
# The inner nodes of the live stacks are labelled because the benches probe them.
for {set r 0} {$r < 8} {incr r} {
    set y [row_y $r]
    for {set d 0} {$d < $last} {incr d} {
        set xa [expr {[device_x $d] + $half_length + 0.03}]
        set xb [expr {[device_x [expr {$d + 1}]] - $half_length - 0.03}]
        rect metal1 $xa [expr {$y - 1.0}] $xb [expr {$y + 1.0}]
        rect metal1 [expr {$xa - 0.05}] [expr {$y + 1.205}] [expr {$xb + 0.05}] [expr {$y + 1.435}]
        rect metal1 [expr {$xa - 0.05}] [expr {$y - 1.435}] [expr {$xb + 0.05}] [expr {$y - 1.205}]
        if {[lindex $rows $r] eq "dummy"} {
            rect metal1 [expr {$xa + 0.27}] [expr {$y + 0.9}] [expr {$xb - 0.27}] [expr {$y + 1.3}]
        } else {
            set node [lindex $stacks $r][expr {$last - $d}]
            box [format %.3fum [expr {$xa + 0.2}]] [format %.3fum [expr {$y - 0.2}]] \
                [format %.3fum [expr {$xb - 0.2}]] [format %.3fum [expr {$y + 0.2}]]
            label $node c metal1
        }
    }

    # Tie source to vdd
    rect metal1 [expr {$right_x - 0.1}] [expr {$y - 0.2}] [expr {$bar_x + 0.1}] [expr {$y + 0.2}]

    # Tie a dummy's free end to its gate, or take a live row's output to its line
    set net [lindex $rows $r]
    if {$net eq "dummy"} {
        rect metal1 [expr {$left_x - 0.115}] [expr {$y + 0.8}] [expr {$left_x + 0.3}] [expr {$y + 1.435}]
        rect metal1 [expr {$right_x - 0.3}] [expr {$y + 0.8}] [expr {$right_x + 0.115}] [expr {$y + 1.435}]
    } else {
        set line_x [set ${net}_x]
        hwire metal1 $y $line_x $left_x
        via12 $line_x $y
    }
}

# Join the gates of the live rows
set gate_x1 [expr {[device_x 0] - $half_length + 0.02}]
set gate_x2 [expr {[device_x $last] + $half_length - 0.02}]
for {set r 1} {$r < 6} {incr r} {
    rect metal1 $gate_x1 [expr {[row_y $r] + 1.205}] $gate_x2 [expr {[row_y [expr {$r + 1}]] - 1.205}]
}

# Take vg out over the top of the mirror
set vg_x [device_x 1]
set vg_y [expr {([row_y 3] + [row_y 4]) / 2.0}]
set ring_top [expr {[row_y 7] + 3.1}]
via12 $vg_x $vg_y
vwire metal2 $vg_x $vg_y [expr {$ring_top + 0.8}]
pin vg metal2 $vg_x [expr {$ring_top + 0.8}]

# Well and n-tap ring of the mirror
set ring_x1 [expr {$mirror_x - 1.6}]
set ring_x2 [expr {$bar_x + 1.87}]
set ring_y1 [expr {[row_y 0] - 3.1}]
set ring_y2 $ring_top
rect nwell [expr {$ring_x1 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}]
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect nsubdiffcont [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# Supply bar over the right side of the ring
rect metal1 $bar_x [expr {[row_y 0] - 1.0}] $ring_x2 [expr {[row_y 7] + 1.0}]
rect mcon [expr {$ring_x2 - 0.385}] [expr {[row_y 0] - 0.8}] [expr {$ring_x2 - 0.215}] [expr {[row_y 7] + 0.8}]
box [format %.3fum $bar_x] [format %.3fum [row_y 4]] [format %.3fum [expr {$bar_x + 0.4}]] [format %.3fum [expr {[row_y 4] + 0.4}]]
label vdd c metal1

# Output lines beside the mirror
vwire metal2 $va_x [row_y 1] [row_y 6]
vwire metal2 $vref_x [row_y 3] $vref_track
vwire metal2 $vb_x [row_y 2] $vb_track
pin va metal2 $va_x [row_y 6]
pin vref metal2 $vref_x [row_y 4]
pin vb metal2 $vb_x [row_y 5]

# Pnp array
# Eight by five units at 3.72 um pitch. The outer ring is dummies. Q1 takes the two units in the
# middle of the centre row, and Q8 the other sixteen inner units.
set pnp_x 61.29
set pnp_y 63.0
set pnp_pitch 3.72
proc unit_x {i} {
    global pnp_x pnp_pitch
    return [expr {$pnp_x + $i * $pnp_pitch + 1.99}]
}
proc unit_y {j} {
    global pnp_y pnp_pitch
    return [expr {$pnp_y + $j * $pnp_pitch + 1.99}]
}
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        box [format %.3fum [expr {$pnp_x + $i * $pnp_pitch}]] [format %.3fum [expr {$pnp_y + $j * $pnp_pitch}]] \
            [format %.3fum [expr {$pnp_x + $i * $pnp_pitch}]] [format %.3fum [expr {$pnp_y + $j * $pnp_pitch}]]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 XQ${i}_$j
        select clear

        # Tie the base ring to the collector ring
        set x [expr {[unit_x $i] - 1.99}]
        set y [expr {[unit_y $j] - 1.99}]
        rect locali [expr {$x + 2.9}] [expr {$y + 1.79}] [expr {$x + 3.5}] [expr {$y + 2.19}]

        # Tie a dummy's emitter to its base
        if {$i == 0 || $i == 7 || $j == 0 || $j == 4} {
            rect locali [expr {$x + 2.3}] [expr {$y + 1.79}] [expr {$x + 2.9}] [expr {$y + 2.19}]
        }
    }
}

# Join the emitters of Q8 in rows 1 and 3, and in the outer pairs of row 2
foreach j {1 3} {
    hwire metal1 [unit_y $j] [unit_x 1] [unit_x 6] 0.4
}
hwire metal1 [unit_y 2] [unit_x 1] [unit_x 2] 0.4
hwire metal1 [unit_y 2] [unit_x 5] [unit_x 6] 0.4
foreach i {1 6} {
    foreach j {1 2 3} {via12 [unit_x $i] [unit_y $j]}
}
vwire metal2 [unit_x 6] [unit_y 1] [unit_y 3]

# Join the two units of Q1
hwire metal1 [unit_y 2] [unit_x 3] [unit_x 4] 0.4

# Run qe down the line at column 1
vwire metal2 $qe_x $qe_track [unit_y 1]
pin qe metal2 $qe_x [unit_y 4]

# Bring va from the mirror to Q1 over metal3
set q1_x [expr {([unit_x 3] + [unit_x 4]) / 2.0}]
set va_jog [expr {$pnp_y + 5 * $pnp_pitch + 1.6}]
vwire metal2 $va_x $va_jog [row_y 1]
via23 $va_x $va_jog
hwire metal3 $va_jog $va_x $q1_x 0.4
via23 $q1_x $va_jog
via12 $q1_x [unit_y 2]
vwire metal2 $q1_x [unit_y 2] $va_jog

# Label vss on the collector ring
set vss_x [expr {$pnp_x + 0.38}]
set vss_y [unit_y 2]
rect mcon [expr {$vss_x - 0.085}] [expr {$vss_y - 0.085}] [expr {$vss_x + 0.085}] [expr {$vss_y + 0.085}]
pin vss metal1 $vss_x $vss_y

# Write the cell
select top cell
puts "lt_core: [box values] (internal units of 5 nm)"
gds write lt_core.gds
quit -noprompt
