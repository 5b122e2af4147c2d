# leaf sizes, as in the tg schematic
set leaf_w 24
set length {n 0.5 p 0.35}
set generator {n nfet_01v8_lvt p pfet_01v8_lvt}

# bands, level 0 at the inputs: parallel leaves per branch and fingers per leaf
set copies {1 1 2 2 4 4}
# no pmos finger under 6 um: off at fs and 70 C, an lvt pmos leaks 16 nA/um at 1.5 um against
# 5 nA/um at 6 um, and with 1.5 um root fingers the deselected half's leakage into tap cut the
# step at code 32 to 4.5 mV there
set fingers {n {2 4 4 8 8 16} p {2 4 4 4 4 4}}
set levels 6
set leaf_pitch 2.4

# well divider: twelve bars, vsn and vsp at the bottom junctions after bars 4 and 8
set divider_bars 12
set divider_length 106.4
set divider_taps {vss 0 vsn 3 vsp 7 vdd 11}

set column {vss vsn vsp vdd on}
set selects {s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 root_p root_p_b}
set ports {}
for {set k 1} {$k <= 64} {incr k} {lappend ports t$k}
lappend ports tap {*}$selects on vdd vss

proc ongrid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {net layer x1 y1 x2 y2} {
    global pins
    dict set pins $net [list $layer $x1 $y1 $x2 $y2]
}

# generated cells are read back from their .mag files for their contacts
proc shapes {def} {
    global cells
    set f [open $cells/$def.mag]
    set text [read $f]
    close $f
    set scale 0.01
    set layer ""
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend out $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $out
}

proc bounds {rects} {
    set b [lindex $rects 0]
    foreach r $rects {
        set b [list [expr {min([lindex $b 0], [lindex $r 0])}] [expr {min([lindex $b 1], [lindex $r 1])}] \
                   [expr {max([lindex $b 2], [lindex $r 2])}] [expr {max([lindex $b 3], [lindex $r 3])}]]
    }
    return $b
}

proc centre {r} {
    return [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]
}

# one scratch copy of each device gives its geometry
proc generate {gen params} {
    global defs cells
    set key [list $gen $params]
    if {[dict exists $defs $key]} {return [dict get $defs $key]}
    load scratch
    box 0 0 0 0
    set name g[dict size $defs]
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$params
    set def [instance list celldef $name]
    set here [pwd]
    cd $cells
    writeall force $def
    cd $here
    set s [shapes $def]
    set all {}
    dict for {layer rects} $s {lappend all {*}$rects}
    set info [dict create def $def bbox [bounds $all] shapes $s]
    dict set defs $key $info
    load strumdac_selector
    return $info
}

# the origin of the placed cell lands at x y
proc place {gen params x y} {
    set info [generate $gen $params]
    lassign [dict get $info bbox] bx1 by1
    box [ongrid [expr {$x + $bx1}]]um [ongrid [expr {$y + $by1}]]um [ongrid [expr {$x + $bx1}]]um [ongrid [expr {$y + $by1}]]um
    set name i[incr ::serial]
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$params
    select cell $name
    move to [ongrid [expr {$x + $bx1}]]um [ongrid [expr {$y + $by1}]]um
    select clear
    return $info
}

# device geometry relative to the bottom of its diffusion: strips, gate pads, width
proc device {region band} {
    global generator length fingers leaf_w
    set nf [lindex [dict get $fingers $region] $band]
    set params [list w [expr {double($leaf_w) / $nf}] l [dict get $length $region] nf $nf guard 0 topc 1 botc 0]
    set gen [dict get $generator $region]
    set info [generate $gen $params]
    set s [dict get $info shapes]
    lassign [bounds [dict get $s [expr {$region eq "n" ? "ndiff" : "pdiff"}]]] dx1 dy1 dx2 dy2
    set strips {}
    set pads {}
    foreach r [dict get $s viali] {
        lassign [centre $r] cx cy
        if {[lindex $r 1] < $dy2} {lappend strips $cx} else {lappend pads $r}
    }
    set pad_box [bounds $pads]
    foreach r [dict get $s metal1] {
        if {[lindex $r 1] >= $dy2} {set pad_box [bounds [list $pad_box $r]]}
    }
    return [dict create gen $gen params $params dy1 $dy1 dy2 $dy2 strips [lsort -real $strips] \
                pad_low [expr {[lindex $pad_box 1] - $dy2}] pad_right [lindex $pad_box 2]]
}

proc node_name {level index} {
    if {$level == 0} {return t[expr {$index + 1}]}
    if {$level == 6} {return tap}
    return n${level}_$index
}

# in-order slot of a tree node among 128, so every node's riser has an x of its own
proc slot_x {level index} {
    global x0 width
    set slot [expr {(1 << ($level + 1)) * $index + (1 << $level) - 1}]
    return [expr {$x0 + ($slot + 0.5) * $width / 128.0}]
}

proc reach {key x} {
    global tracks
    lassign [dict get $tracks $key] y lo hi
    dict set tracks $key [list $y [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# well tie along a band, fed at its left end on met2 from the column
proc tap {kind x1 x2 y net} {
    rect ${kind}subdiff $x1 $y $x2 [expr {$y + 0.5}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.415}]
    set xs [expr {$x1 + 0.4}]
    rect viali [expr {$xs - 0.085}] [expr {$y + 0.165}] [expr {$xs + 0.085}] [expr {$y + 0.335}]
    rect metal1 [expr {$xs - 0.16}] [expr {$y + 0.09}] [expr {$xs + 0.16}] [expr {$y + 0.41}]
    feed $net $xs [expr {$y + 0.25}]
}

proc feed {net x y} {
    global columns
    set xc [dict get $columns $net]
    via via1 $x $y 0.32
    rect metal2 [expr {min($x, $xc) - 0.16}] [expr {$y - 0.16}] [expr {max($x, $xc) + 0.16}] [expr {$y + 0.16}]
    via via2 $xc $y 0.4
}

set out build/layout
set cells [file normalize $out/selector_cells]
file mkdir $cells
set defs [dict create]
set tracks [dict create]
set lines [dict create]
set risers [dict create]
set spines [dict create]
set spine_ys [dict create]
set pins [dict create]
set serial 0
load strumdac_selector

# columns of the supplies and well biases, between divider and array
set divider [list w 0.35 l $divider_length nx $divider_bars guard 0]
lassign [dict get [generate res_high_po_0p35 $divider] bbox] rx1 ry1 rx2 ry2
set columns [dict create]
set x [expr {1.0 + $rx2 - $rx1 + 2.5}]
foreach net $column {
    dict set columns $net $x
    set x [expr {$x + 1.0}]
}
set ring_left [expr {$x + 1.5}]
set x0 [expr {$ring_left + 4.2}]
set width [expr {64 * $leaf_pitch}]
set x_end [expr {$x0 + $width}]
set tap_left [expr {$ring_left + 2.6}]

# the deep n-well holds the nmos bands, the pmos bands sit 4.8 um above it in their own well
set deep_bottom 4.0
set y [expr {$deep_bottom + 2.4}]
foreach region {n p} {
    if {$region eq "p"} {
        set deep_top [expr {$y + 2.2 + 1.5}]
        set well_bottom [expr {$deep_top + 4.8}]
        set y [expr {$well_bottom + 1.0}]
    }
    for {set band 0} {$band < $levels} {incr band} {
        set dev [device $region $band]
        set count [expr {(64 >> $band) * [lindex $copies $band]}]
        set pitch [expr {$width / $count}]
        set c [lindex $copies $band]
        set yc $y
        set y_d [expr {$yc + 1.4}]
        set w [expr {double($leaf_w) / [lindex [dict get $fingers $region] $band]}]
        set pad_low [expr {$y_d + $w + [dict get $dev pad_low]}]
        set bar_top [expr {$pad_low + 0.5}]
        set y_sel [list [expr {$bar_top + 0.7}] [expr {$bar_top + 1.5}]]
        set y_next [expr {$bar_top + 2.4}]
        tap [expr {$region eq "n" ? "p" : "n"}] $tap_left [expr {$x_end + 0.3}] [expr {$yc + 0.5}] [expr {$region eq "n" ? "vsn" : "vsp"}]

        for {set i 0} {$i < $count} {incr i} {
            set branch [expr {$i / (2 * $c)}]
            set role [expr {($i / $c) % 2}]
            set input [expr {2 * $branch + $role}]
            set gate [expr {($role == ($region eq "n" ? 0 : 1)) ? "s$band" : "s_b$band"}]
            set line [string match s_b* $gate]
            # the root's pmos take their own lines, so that en can open both halves
            if {$band == $levels - 1 && $region eq "p"} {set gate [expr {$role == 0 ? "root_p" : "root_p_b"}]}
            set xc [expr {$x0 + ($i + 0.5) * $pitch}]
            place [dict get $dev gen] [dict get $dev params] $xc [expr {$y_d - [dict get $dev dy1]}]
            set strips [dict get $dev strips]

            # sources down to the input track, drains up to the output track
            set k 0
            foreach sx $strips {
                set x [expr {$xc + $sx}]
                if {$k % 2 == 0} {
                    rect metal1 [expr {$x - 0.115}] [expr {$yc - 0.16}] [expr {$x + 0.115}] $y_d
                    via via1 $x $yc 0.32
                    set key $region,$band,$input
                } else {
                    set yv [expr {$y_d + $w - 0.2}]
                    via via1 $x $yv 0.32
                    rect metal2 [expr {$x - 0.16}] [expr {$yv - 0.16}] [expr {$x + 0.16}] [expr {$y_next + 0.16}]
                    set key $region,[expr {$band + 1}],$branch
                }
                if {![dict exists $tracks $key]} {
                    dict set tracks $key [list [expr {$k % 2 ? $y_next : $yc}] $x $x]
                }
                reach $key $x
                incr k
            }

            # gate bar over the pads, stub up to its select line
            set xs [expr {$xc + [lindex $strips 0]}]
            rect metal1 [expr {$xs - 0.16}] $pad_low [expr {$xc + [dict get $dev pad_right]}] $bar_top
            via via1 $xs [expr {$bar_top - 0.16}] 0.32
            set ys [lindex $y_sel $line]
            rect metal2 [expr {$xs - 0.16}] [expr {$bar_top - 0.32}] [expr {$xs + 0.16}] $ys
            via via2 $xs $ys 0.4
            set key $region,$band,$gate
            if {![dict exists $lines $key]} {dict set lines $key [list $ys $xs]}
        }
        set y $y_next
    }
    set top_track($region) $y
}
set deep_top [expr {$top_track(n) + 2.2 + 1.5}]
set well_top [expr {$top_track(p) + 2.2}]

# wells: isolated p-well in deep n-well with its vdd ring, pmos n-well at vsp
set deep_right [expr {$x_end + 2.5}]
rect dnwell [expr {$ring_left + 0.5}] $deep_bottom $deep_right $deep_top
rect nwell $ring_left [expr {$deep_bottom - 0.5}] [expr {$deep_right + 0.5}] [expr {$deep_top + 0.5}]
rect pwell [expr {$ring_left + 2.0}] [expr {$deep_bottom + 1.5}] [expr {$deep_right - 1.5}] [expr {$deep_top - 1.5}]
tap n [expr {$ring_left + 1.0}] [expr {$deep_right - 0.5}] [expr {$deep_bottom + 0.4}] vdd
tap p $ring_left [expr {$deep_right + 0.5}] [expr {$deep_top + 2.0}] vss
rect nwell [expr {$ring_left + 1.0}] $well_bottom [expr {$x_end + 2.0}] $well_top

# node tracks, each with a riser to met4 at its own slot
set y_low 0
set y_high [expr {$well_top + 0.5}]
dict for {key track} $tracks {
    lassign [split $key ,] region level index
    lassign $track y lo hi
    set xr [slot_x $level $index]
    set lo [expr {min($lo, $xr)}]
    set hi [expr {max($hi, $xr)}]
    rect metal2 [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$xr - 0.2}] $y [expr {$xr + 0.2}] [expr {$y + 0.8}]
    via via2 $xr [expr {$y + 0.8}] 0.4
    rect metal3 [expr {$xr - 0.2}] [expr {$y + 0.8}] [expr {$xr + 0.2}] [expr {$y + 1.6}]
    via via3 $xr [expr {$y + 1.6}] 0.4
    dict lappend risers [node_name $level $index] [list $xr [expr {$y + 1.6}]]
}
dict for {net ends} $risers {
    set xr [lindex $ends 0 0]
    set ys {}
    foreach end $ends {lappend ys [lindex $end 1]}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {[string match t* $net] && $net ne "tap"} {set y1 $y_low}
    if {$net eq "tap"} {set y2 $y_high}
    rect metal4 [expr {$xr - 0.2}] $y1 [expr {$xr + 0.2}] $y2
    if {$net eq "tap"} {
        pin tap metal4 [expr {$xr - 0.2}] [expr {$y2 - 0.8}] [expr {$xr + 0.2}] $y2
    } elseif {[string match t* $net]} {
        pin $net metal4 [expr {$xr - 0.2}] $y1 [expr {$xr + 0.2}] [expr {$y1 + 0.8}]
    }
}

# select bus: two met3 lines a band, met4 spines at the right edge
set x [expr {$deep_right + 2.0}]
foreach net $selects {
    dict set spines $net $x
    set x [expr {$x + 1.0}]
}
set right [expr {$x - 0.5}]
dict for {key line} $lines {
    lassign [split $key ,] region band net
    lassign $line y xs
    set xsp [dict get $spines $net]
    rect metal3 [expr {$xs - 0.2}] [expr {$y - 0.2}] [expr {$xsp + 0.2}] [expr {$y + 0.2}]
    via via3 $xsp $y 0.4
    dict lappend spine_ys $net $y
}
dict for {net xsp} $spines {
    set y2 [expr {[tcl::mathfunc::max {*}[dict get $spine_ys $net]] + 0.2}]
    rect metal4 [expr {$xsp - 0.2}] $y_low [expr {$xsp + 0.2}] $y2
    pin $net metal4 [expr {$xsp - 0.2}] $y_low [expr {$xsp + 0.2}] [expr {$y_low + 0.8}]
}

# well divider on bare substrate, its terminals fed along the bottom
set ox [expr {1.0 - $rx1}]
set oy [expr {5.0 - $ry1}]
set info [place res_high_po_0p35 $divider $ox $oy]
set bottom {}
set top {}
foreach r [dict get $info shapes viali] {
    lassign [centre $r] cx cy
    if {$cy < 0} {lappend bottom [list [expr {$ox + $cx}] [expr {$oy + $cy}]]} else {lappend top [list [expr {$ox + $cx}] [expr {$oy + $cy}]]}
}
set bottom [lsort -real -index 0 $bottom]
set top [lsort -real -index 0 $top]

# the top jumper after bar 5 gives way to the power-down switch
set open_jumper 4
for {set k 0} {$k < $divider_bars - 1} {incr k} {
    if {$k == $open_jumper} continue
    set ends [expr {$k % 2 ? $bottom : $top}]
    lassign [lindex $ends $k] xa ya
    lassign [lindex $ends [expr {$k + 1}]] xb
    rect metal1 [expr {$xa - 0.125}] [expr {$ya - 0.15}] [expr {$xb + 0.125}] [expr {$ya + 0.15}]
}
set y 1.5
foreach {net k} $divider_taps {
    lassign [lindex $bottom $k] xb yb
    rect metal1 [expr {$xb - 0.125}] [expr {$y - 0.16}] [expr {$xb + 0.125}] $yb
    feed $net $xb $y
    set y [expr {$y + 0.8}]
}
tap p 0.5 [expr {[dict get $columns vss] - 1.5}] 0.3 vss

# power-down switch above the open jumper, with a substrate tie of its own
lassign [lindex $top $open_jumper] xa ya
lassign [lindex $top [expr {$open_jumper + 1}]] xb
set params {w 4 l 0.15 nf 1 guard 1 topc 1 botc 0}
set info [generate nfet_01v8_lvt $params]
lassign [dict get $info bbox] bx1 by1 bx2 by2
set dx [expr {$xa + 1.0 - $bx1}]
set dy [expr {$ya + 4.0 - $by1}]
place nfet_01v8_lvt $params $dx $dy
# the guard ring's own contacts lie outside the gate's poly and the diffusion
lassign [bounds [dict get $info shapes ndiff]] nx1 ny1 nx2 ny2
lassign [bounds [dict get $info shapes poly]] px1 py1 px2 py2
set contacts {}
foreach r [dict get $info shapes viali] {
    lassign [centre $r] cx cy
    if {$cx > $nx1 && $cx < $nx2 && $cy > $ny1 && $cy < $py2} {lappend contacts [list $cx $cy]}
}
set contacts [lsort -real -index 1 $contacts]
lassign [lindex $contacts end] gx gy
lassign [lsort -real -index 0 [lrange $contacts 0 end-1]] source drain
# above the resistor heads, the source's jumper runs over the drain's, so the two never cross
foreach {pad contact yc} [list $xa $source [expr {$ya + 3.0}] $xb $drain [expr {$ya + 2.5}]] {
    set xc [expr {$dx + [lindex $contact 0]}]
    rect metal1 [expr {$xc - 0.125}] [expr {$yc - 0.15}] [expr {$xc + 0.125}] [expr {$dy + [lindex $contact 1]}]
    rect metal1 [expr {min($pad, $xc) - 0.125}] [expr {$yc - 0.15}] [expr {max($pad, $xc) + 0.125}] [expr {$yc + 0.15}]
    rect metal1 [expr {$pad - 0.125}] [expr {$ya - 0.15}] [expr {$pad + 0.125}] [expr {$yc + 0.15}]
}
set y_gate [expr {$dy + $by2 + 1.0}]
set xg [expr {$dx + $gx}]
rect metal1 [expr {$xg - 0.16}] [expr {$dy + $gy}] [expr {$xg + 0.16}] [expr {$y_gate + 0.16}]
feed on $xg $y_gate
tap p [expr {$dx + $bx2 + 0.6}] [expr {$dx + $bx2 + 2.6}] [expr {$dy + $by1 + 1.0}] vss
tap p [expr {$dx + $bx1 - 2.6}] [expr {$dx + $bx1 - 0.6}] [expr {$dy + $by1 + 2.0}] vss

dict for {net xc} $columns {
    rect metal3 [expr {$xc - 0.3}] 0.3 [expr {$xc + 0.3}] $y_high
    if {$net in {vdd vss on}} {
        pin $net metal3 [expr {$xc - 0.3}] [expr {$y_high - 0.8}] [expr {$xc + 0.3}] $y_high
    } elseif {$net in {vsn vsp}} {
        # named but not a port, so that a bench can probe the wells in the extracted netlist
        box [ongrid [expr {$xc - 0.3}]]um [ongrid [expr {$y_high - 0.8}]]um [ongrid [expr {$xc + 0.3}]]um [ongrid $y_high]um
        label $net c metal3
    }
}

# labels in the schematic's port order
foreach net $ports {
    lassign [dict get $pins $net] layer x1 y1 x2 y2
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $net c $layer
    port make
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "strumdac_selector: %.1f x %.1f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.000025}]]
gds write $out/strumdac_selector.gds

# the netlist that the benches simulate, with the fingers of parallel leaves merged: 1536
# separate fingers ran ngspice 15 times slower than 336 devices, and the couplings under
# 0.2 fF are 60 % of the capacitors, 2 % of the capacitance and a third of a linearity run
source layout/merged_extraction.tcl
merged_extraction strumdac_selector $out
quit -noprompt
