# Lowtide start-up layout

load lt_start -silent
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

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Floorplan
# The four transistors stand in one row on y = 0 with C1 above them. Two metal2 lines run through
# the row, vss below the centre line and kick above it, and each source and drain drops onto its
# line through a via on its contact stripe. Above the row, a third metal2 line joins the kick
# gates and climbs to C1's top plate, and vg and nbias leave to the right on metal2.
set vssy -0.28
set kicky 0.28
set vgy 2.0
set gatelinex 3.6
set gateliney 5.8
set nbiasy 6.8
set edge 14.0
set capx 0.0
set capy 8.5
set stacky 7.0

# Place one nfet with its guard ring and tie the ring to its source
# The kit's generator puts the centre line of the guard ring on the box, so the box corner sits
# half a ring outline below and left of the centre.
proc nfet {name w l cx} {
    set ringx [expr {$l / 2.0 + 0.715}]
    set ringy [expr {$w / 2.0 + 0.785}]
    box [grid [expr {$cx - $ringx}]]um [grid [expr {-$ringy}]]um \
        [grid [expr {$cx - $ringx}]]um [grid [expr {-$ringy}]]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1

    # Source on vss, joined to the ring
    global vssy
    set sx [expr {$cx - $l / 2.0 - 0.145}]
    set rx [expr {$cx - $ringx}]
    via1 $sx $vssy
    rect viali [expr {$rx - 0.085}] [expr {$vssy - 0.085}] [expr {$rx + 0.085}] [expr {$vssy + 0.085}]
    rect m1 [expr {$rx - 0.145}] [expr {$vssy - 0.19}] $sx [expr {$vssy + 0.19}]
    return [list [expr {$cx + $l / 2.0 + 0.145}] [expr {$w / 2.0 + 0.275}]]
}

# Place the row
# MN stands beside MK, and both use the same 1 um gate and orientation, so the mirror ratio follows
# the drawn widths.
lassign [nfet MD 1 1 2.0] mddrain mdgate
lassign [nfet MN 1 1 5.2] mndrain mngate
lassign [nfet MK 8 1 8.4] mkdrain mkgate
lassign [nfet MF 8 1 11.6] mfdrain mfgate

# Drains on kick and vg
via1 $mddrain $kicky
via1 $mndrain $kicky
via1 $mfdrain $kicky
via1 $mkdrain $vgy

# Tie the MD gate to its ring
rect m1 1.855 $mdgate 2.145 1.435
rect viali 1.915 1.2 2.085 1.37

# Run gate lines up to the kick line above the row
foreach cx {5.2 8.4} top [list $mngate $mkgate] {
    rect m1 [expr {$cx - 0.15}] $top [expr {$cx + 0.15}] $gateliney
    via1 $cx $gateliney
}
rect m1 11.45 $mfgate 11.75 $nbiasy
via1 11.6 $nbiasy

# Draw the metal2 lines
rect m2 1.1 [expr {$vssy - 0.15}] $edge [expr {$vssy + 0.15}]
rect m2 [expr {$mddrain - 0.22}] [expr {$kicky - 0.15}] [expr {$mfdrain + 0.22}] [expr {$kicky + 0.15}]
rect m2 $mkdrain [expr {$vgy - 0.15}] $edge [expr {$vgy + 0.15}]
rect m2 [expr {$gatelinex - 0.15}] [expr {$gateliney - 0.15}] 8.62 [expr {$gateliney + 0.15}]
rect m2 11.6 [expr {$nbiasy - 0.15}] $edge [expr {$nbiasy + 0.15}]
rect m2 [expr {$gatelinex - 0.15}] [expr {$kicky - 0.15}] [expr {$gatelinex + 0.15}] $stacky

# Place C1 above the row
# The top plate is metal4 over the whole capacitor and the bottom plate is metal3, so the kick line
# climbs through metal3 below the plate's edge and drops back from a metal4 tab on the top plate.
# The metal3 step sits 1.34 um below the MIM edge, the spacing that the kit asks of unrelated metal3.
box [grid $capx]um [grid $capy]um [grid $capx]um [grid $capy]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 24 l 24
via2 $gatelinex $stacky
via3 [expr {$gatelinex + 1.0}] $stacky
rect m3 $gatelinex [expr {$stacky - 0.22}] [expr {$gatelinex + 1.0}] [expr {$stacky + 0.22}]
rect m4 [expr {$gatelinex + 0.74}] [expr {$stacky - 0.26}] [expr {$gatelinex + 1.26}] 9.2

# Label the ports and the kick node
# The benches set the kick node with .ic, so it keeps its name through a label on the gate line.
label_port vdd m3 25.0 10.0 25.5 10.5 1
label_port vss m2 [expr {$edge - 0.4}] [expr {$vssy - 0.15}] $edge [expr {$vssy + 0.15}] 2
label_port vg m2 [expr {$edge - 0.4}] [expr {$vgy - 0.15}] $edge [expr {$vgy + 0.15}] 3
label_port nbias m2 [expr {$edge - 0.4}] [expr {$nbiasy - 0.15}] $edge [expr {$nbiasy + 0.15}] 4
rect m2 6.0 [expr {$gateliney - 0.15}] 6.4 [expr {$gateliney + 0.15}]
label kick c m2

# Check and write
select top cell
drc check
drc catchup
set errors [drc list count total]
lassign [box values] x1 y1 x2 y2
puts "lt_start: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um, $errors DRC errors"
gds write lt_start.gds
puts "lt_start: wrote lt_start.gds"
quit -noprompt
