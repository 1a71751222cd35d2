# Lowtide error amplifier layout

load lt_amp -silent
snap internal

# Paint and via helpers
# Coordinates are in um and are rounded to the 5 nm grid.
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.22}] [expr {$y - 0.19}] [expr {$x + 0.22}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.19}] [expr {$x + 0.22}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect m4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Floorplan
# Device columns stand above a bus of horizontal metal3 lines, one a net, and the Miller capacitor
# and the resistor array hang below it. Every device terminal reaches a vertical metal2 track in the
# channel beside its column through a metal1 stub, and each track drops to its net's bus line.
set busnets {va vb inp tail cal cal_b aout nbias vg itn itp cc1 cc3 rd32 vdd vss}
set pitch 1.0
set index 0
foreach net $busnets {
    set liney($net) [expr {-0.6 - $index * $pitch}]
    incr index
}
set devicebase 2.0
set trackpitch 0.8

# Columns
# Each column lists its left and right channel tracks from the devices outwards, and its devices
# from top to bottom as: name, type, w, l, left net, right net, gate net, gate side, tie side.
# A track given as a list carries several local nets whose stubs never overlap.
set columns {
    {
        {vdd vss cc3 va vb} {inp aout cal cal_b}
        {
            {SWBP p 0.42 0.5 vb inp cal right left}
            {SWAP p 0.42 0.5 va inp cal_b right left}
            {SWCP p 0.42 0.5 cc3 aout cal right left}
            {gap 1.5}
            {SWBN n 0.42 0.5 vb inp cal_b right left}
            {SWAN n 0.42 0.5 va inp cal right left}
            {SWCN n 0.42 0.5 cc3 aout cal_b right left}
        }
    }
    {
        {vss tail va inp} {itn itp}
        {
            {MA1 n 8 2 tail itn va left left}
            {MB1 n 8 2 tail itp inp left left}
            {MB2 n 8 2 tail itp inp left left}
            {MA2 n 8 2 tail itn va left left}
        }
    }
    {
        {vss nbias} {tail nbias aout}
        {
            {MT1 n 2 8 vss tail nbias left left}
            {MS1 n 2 8 vss aout nbias left left}
            {MS2 n 2 8 vss aout nbias left left}
            {MN n 2 8 vss nbias nbias left left}
            {MS3 n 2 8 vss aout nbias left left}
            {MS4 n 2 8 vss aout nbias left left}
            {MT2 n 2 8 vss tail nbias left left}
        }
    }
    {
        {vdd aout itn itp vg nbias} {itn itp rd32 cs}
        {
            {ML p 10 8 vdd itn itn left left}
            {MR p 10 8 vdd itp itn left left}
            {MC1 p 14 8 aout cs itp left left}
            {MC2 p 14 8 aout cs itp left left}
            {MP p 8 2 nbias rd32 vg left left}
        }
    }
    {
        {vdd vg itp cs} {{l1 l2 l3 l4} aout}
        {
            {MLIM1A p 2 8 vdd l1 vg left left}
            {MLIM1B p 2 8 cs l1 vg left left}
            {MLIM2A p 2 8 vdd l2 vg left left}
            {MLIM2B p 2 8 cs l2 vg left left}
            {MLIM3A p 2 8 vdd l3 vg left left}
            {MLIM3B p 2 8 cs l3 vg left left}
            {MLIM4A p 2 8 vdd l4 vg left left}
            {MLIM4B p 2 8 cs l4 vg left left}
            {MC3 p 14 8 cs aout itp left left}
            {MC4 p 14 8 cs aout itp left left}
        }
    }
}

# Stub from a device terminal to its channel track
proc stub {channel net x y half} {
    global track stubs
    set tx $track($channel,$net)
    if {$tx < $x} {
        rect m1 $tx [expr {$y - $half}] $x [expr {$y + $half}]
    } else {
        rect m1 $x [expr {$y - $half}] $tx [expr {$y + $half}]
    }
    via1 $tx $y
    lappend stubs($channel,$net) $y
}

# Place one transistor and wire it to its tracks
# The kit's generator puts the centre line of the guard ring on the box, so the box corner sits
# half a ring outline below and left of the centre.
proc transistor {name type w l cx cy left right gate gateside tieside leftchannel rightchannel} {
    if {$type eq "n"} {
        set device sky130_fd_pr__nfet_01v8
        set ringy [expr {$w / 2.0 + 0.785}]
        set gatey [expr {$w / 2.0 + 0.275}]
    } else {
        set device sky130_fd_pr__pfet_01v8
        set ringy [expr {$w / 2.0 + 0.83}]
        set gatey [expr {$w / 2.0 + 0.32}]
    }
    set ringx [expr {$l / 2.0 + 0.715}]
    box [grid [expr {$cx - $ringx}]]um [grid [expr {$cy - $ringy}]]um \
        [grid [expr {$cx - $ringx}]]um [grid [expr {$cy - $ringy}]]um
    magic::gencell sky130::$device $name w $w l $l nf 1

    # Source and drain
    set sx [expr {$cx - $l / 2.0 - 0.145}]
    set dx [expr {$cx + $l / 2.0 + 0.145}]
    stub $leftchannel $left $sx $cy 0.13
    stub $rightchannel $right $dx $cy 0.13

    # Gate, from the end of the top contact bar
    set gy [expr {$cy + $gatey}]
    if {$gateside eq "left"} {
        stub $leftchannel $gate [expr {$cx - $l / 2.0 + 0.02}] $gy 0.115
    } else {
        stub $rightchannel $gate [expr {$cx + $l / 2.0 - 0.02}] $gy 0.115
    }

    # Guard ring tie
    # The ring is local interconnect only, so a contact and a metal1 stub join it to its supply.
    set supply [expr {$type eq "n" ? "vss" : "vdd"}]
    set ty [expr {$cy - 0.75}]
    if {$tieside eq "left"} {
        set rx [expr {$cx - $ringx}]
        set channel $leftchannel
    } else {
        set rx [expr {$cx + $ringx}]
        set channel $rightchannel
    }
    rect viali [expr {$rx - 0.085}] [expr {$ty - 0.085}] [expr {$rx + 0.085}] [expr {$ty + 0.085}]
    rect m1 [expr {$rx - 0.145}] [expr {$ty - 0.15}] [expr {$rx + 0.145}] [expr {$ty + 0.15}]
    stub $channel $supply $rx $ty 0.13
}

# Place the columns
set cursor 0.0
set column 0
foreach entry $columns {
    lassign $entry lefttracks righttracks devices
    incr column
    set leftchannel L$column
    set rightchannel R$column

    # Column width and height
    set halfwidth 0.0
    set height 0.0
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set height [expr {$height + [lindex $device 1]}]
            continue
        }
        lassign $device name type w l
        set halfwidth [expr {max($halfwidth, $l / 2.0 + 0.8)}]
        set height [expr {$height + $w + ($type eq "n" ? 1.74 : 1.83) + 0.4}]
    }
    set cx [expr {$cursor + 0.3 + ([llength $lefttracks] - 1) * $trackpitch + 1.0 + $halfwidth}]

    # Track positions
    set j 0
    foreach nets $lefttracks {
        foreach net $nets {
            set track($leftchannel,$net) [expr {$cx - $halfwidth - 1.0 - $j * $trackpitch}]
            lappend channelnets($leftchannel) $net
        }
        incr j
    }
    set j 0
    foreach nets $righttracks {
        foreach net $nets {
            set track($rightchannel,$net) [expr {$cx + $halfwidth + 1.0 + $j * $trackpitch}]
            lappend channelnets($rightchannel) $net
        }
        incr j
    }
    lappend channels $leftchannel $rightchannel

    # Devices from the top down
    puts "lt_amp: column $column"
    set top [expr {$devicebase + $height}]
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set top [expr {$top - [lindex $device 1]}]
            continue
        }
        lassign $device name type w l left right gate gateside tieside
        set ringy [expr {$w / 2.0 + ($type eq "n" ? 0.87 : 0.915)}]
        set cy [expr {$top - 0.2 - $ringy}]
        transistor $name $type $w $l $cx $cy $left $right $gate $gateside $tieside $leftchannel $rightchannel

        # One n-well over each run of PMOS
        # The generated wells of stacked devices stop 40 nm apart, which the spacing rule refuses.
        if {$type eq "p"} {
            set wellx [expr {$l / 2.0 + 0.98}]
            if {![info exists welltop]} {
                set welltop [expr {$cy + $w / 2.0 + 1.095}]
                set wellhalf $wellx
            }
            set wellhalf [expr {max($wellhalf, $wellx)}]
            set wellbottom [expr {$cy - $w / 2.0 - 1.095}]
        } elseif {[info exists welltop]} {
            rect nwell [expr {$cx - $wellhalf}] $wellbottom [expr {$cx + $wellhalf}] $welltop
            unset welltop
        }
        set top [expr {$top - 2 * $ringy - 0.4}]
    }
    if {[info exists welltop]} {
        rect nwell [expr {$cx - $wellhalf}] $wellbottom [expr {$cx + $wellhalf}] $welltop
        unset welltop
    }

    set cursor [expr {$cx + $halfwidth + 1.0 + ([llength $righttracks] - 1) * $trackpitch + 0.3 + 0.6}]
}

# Tracks
# A track runs from its highest stub down to its bus line, or spans its stubs for a local net.
puts "lt_amp: tracks"
foreach channel $channels {
    foreach net $channelnets($channel) {
        if {![info exists stubs($channel,$net)]} {
            continue
        }
        set x $track($channel,$net)
        set high [tcl::mathfunc::max {*}$stubs($channel,$net)]
        set low [tcl::mathfunc::min {*}$stubs($channel,$net)]
        if {[info exists liney($net)]} {
            set low $liney($net)
            via2 $x $low
            lappend busx($net) $x
        }
        rect m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
}

# Join the two halves of cs
# The second stage spans columns 4 and 5, and their cs tracks face each other across the gap.
set y [tcl::mathfunc::min {*}$stubs(R4,cs)]
rect m2 $track(R4,cs) [expr {$y - 0.15}] $track(L5,cs) [expr {$y + 0.15}]

# Miller capacitor
# Four 25 um units in two columns. The generator joins each column's plates, so each column
# rises to the bus on its own in metal4. The cell's origin lands 0.6 um below and left of the box.
puts "lt_amp: Miller capacitor"
set capx 27.8
set capy -43.6
box [grid [expr {$capx + 0.6}]]um [grid [expr {$capy + 0.6}]]um [grid [expr {$capx + 0.6}]]um [grid [expr {$capy + 0.6}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 25 l 25 nx 2 ny 2
set captop [expr {$capy + 26.6}]
foreach {offset net} {-14.76 itp 13.30 itp -0.86 cc1 27.20 cc1} {
    set x [expr {$capx + $offset}]
    rect m4 [expr {$x - 0.26}] $captop [expr {$x + 0.26}] $liney($net)
    via3 $x $liney($net)
    lappend busx($net) $x
}

# Resistor array
# Forty strips of 100 um. Strips 0 to 7 are Rz from cc1 to cc3, strips 8 to 39 the bias leg from
# vdd to rd32. Jumpers alternate between the ends, so every chain ends at the top, next to the bus.
puts "lt_amp: resistor array"
set strips 40
set strippitch 1.17
set resx 81.0
set resy -69.75
set ringhalf [expr {($strips - 1) / 2.0 * $strippitch + 0.91}]
box [grid [expr {$resx - $ringhalf}]]um [grid [expr {$resy - 52.645}]]um \
    [grid [expr {$resx - $ringhalf}]]um [grid [expr {$resy - 52.645}]]um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 RS l 100 nx $strips
proc stripx {i} {
    global resx strips strippitch
    return [expr {$resx + ($i - ($strips - 1) / 2.0) * $strippitch}]
}
set padlow [expr {$resy + 49.945}]
set padhigh [expr {$resy + 52.05}]

# Jumpers
foreach {first last} {0 7 8 39} {
    for {set i $first} {$i < $last} {incr i} {
        if {($i - $first) % 2 == 0} {
            set y1 [expr {$resy - 52.05}]
            set y2 [expr {$resy - 49.945}]
        } else {
            set y1 $padlow
            set y2 $padhigh
        }
        rect m1 [expr {[stripx $i] - 0.295}] $y1 [expr {[stripx [expr {$i + 1}]] + 0.295}] $y2
    }
}

# Chain ends rise to the bus in metal4
# Stacked vias keep the rises off metal2, where the column tracks come down.
proc rise {x y net} {
    global liney busx
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $liney($net)
    via3 $x $liney($net)
    lappend busx($net) $x
}
set padmiddle [expr {($padlow + $padhigh) / 2.0}]
foreach {i net} {0 cc1 7 cc3 8 vdd 39 rd32} {
    rise [stripx $i] $padmiddle $net
}

# Ring tie on the right side of the array
set tiex [expr {[stripx [expr {$strips - 1}]] + 0.91}]
set tiey [expr {$resy + 49.0}]
rect viali [expr {$tiex - 0.085}] [expr {$tiey - 0.085}] [expr {$tiex + 0.085}] [expr {$tiey + 0.085}]
rect m1 [expr {$tiex - 0.145}] [expr {$tiey - 0.2}] [expr {$tiex + 0.145}] [expr {$tiey + 0.2}]
rise $tiex $tiey vss

# Bus lines and port labels
foreach net $busnets {
    set y $liney($net)
    set low [tcl::mathfunc::min {*}$busx($net)]
    set high [tcl::mathfunc::max {*}$busx($net)]
    rect m3 [expr {$low - 0.3}] [expr {$y - 0.22}] [expr {$high + 0.3}] [expr {$y + 0.22}]
}
set index 1
foreach net {vdd vss va vb vg nbias itp itn cal cal_b aout} {
    set x [expr {[tcl::mathfunc::min {*}$busx($net)] - 0.3}]
    set y $liney($net)
    box [grid $x]um [grid [expr {$y - 0.22}]]um [grid [expr {$x + 0.44}]]um [grid [expr {$y + 0.22}]]um
    label $net c metal3
    port make $index
    incr index
}

# Name the second-stage source node
# The benches probe cs, which has no port, so a label on its track keeps the name in the extraction.
set x $track(L5,cs)
set y [tcl::mathfunc::max {*}$stubs(L5,cs)]
box [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
label cs c metal2

# Report and write
select top cell
lassign [box size] width height
puts "lt_amp: [format {%.2f x %.2f} [expr {$width * 0.005}] [expr {$height * 0.005}]] um"
drc check
drc catchup
puts "lt_amp: Magic DRC errors [drc list count total]"
gds write lt_amp.gds
puts "lt_amp: wrote lt_amp.gds"
quit -noprompt
