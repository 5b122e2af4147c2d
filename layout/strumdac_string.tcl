# string sizes, as in spice/strumdac_string.spice
set unit_length 4.01
set strips_per_unit 3
set units_per_column 8
set columns 8

# power-down switch, as in spice/strumdac_string.spice, in cells of switch_nf fingers
set switch_fingers 168
set switch_width 20
set switch_length 0.18
set switch_nf 42

# strip geometry of the generated cell, strips across the column
set strip_width 2.85
set strip_pitch 3.33
set strip_length 8.17
set head 2.16
set column_gap 0.3

# met2 columns at the heads and at the exits, met1 channel tracks
set track_pitch 0.42
set track_width 0.2
set channel_pitch 0.5

# finger geometry of the generated switch cell, from its lower left corner; gates under
# 0.26 um get their contacts in turn at the top and the bottom, so each edge has a gate bar
set switch_cell_width 20.81
set switch_cell_height 21.0
set finger_pitch 0.48
set first_contact 0.325
set contact_bottom 0.55
set contact_top 20.45
set gate_y [list 0.18 20.82]
set switch_pitch 21.4
set switch_bars 4

proc ongrid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2} {
    global track_width
    set h [expr {$track_width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc hwire {layer y x1 x2} {
    global track_width
    set h [expr {$track_width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

set out build/layout
file mkdir $out
file delete $out/strumdac_string.gds
load strumdac_string

set taps [expr {$units_per_column * $columns}]
set strips [expr {$units_per_column * $strips_per_unit + 2}]
set column_pitch [expr {$strip_length + $column_gap}]
set exits $units_per_column
set channel_tracks $units_per_column

# rows from the bottom: exits, channel, strips, substrate tap
set exit_bottom 0
set channel_bottom 0.6
set strip_bottom [expr {$channel_bottom + $channel_tracks * $channel_pitch + 0.8}]
set strip_top [expr {$strip_bottom + ($strips - 1) * $strip_pitch + $strip_width}]
set left 0.5

proc strip_y {j} {
    global strip_bottom strip_pitch strip_width
    set y [expr {$strip_bottom + $j * $strip_pitch}]
    return [list $y [expr {$y + $strip_width}]]
}

proc tap_name {k} {
    if {$k == 0} {return vrefl}
    return t$k
}

# each column is one generated cell of strips, turned so the strips lie across it
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$left + $c * $column_pitch}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 column$c w $strip_width l $unit_length nx $strips guard 0
    select cell column$c
    clockwise 90
    move to [ongrid $x]um [ongrid $strip_bottom]um
    lassign [box values] x1 y1 x2 y2
    select clear

    # the wiring below is drawn from the strip geometry above, so a kit whose
    # generator spaces the strips otherwise must stop the build
    set height [expr {($strips - 1) * $strip_pitch + $strip_width}]
    if {abs(($x2 - $x1) * 0.005 - $strip_length) > 0.003 || abs(($y2 - $y1) * 0.005 - $height) > 0.003} {
        puts "column cell is [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um, not $strip_length x $height um"
        quit -noprompt
    }
}

# tap nodes, one at each boundary between units, on the left for even boundaries
# odd columns run down, so that a gradient along the columns cancels between neighbours
set nodes {}
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$left + $c * $column_pitch}]
    for {set q 0} {$q <= $units_per_column} {incr q} {
        set k [expr {$c % 2 ? ($c + 1) * $units_per_column - $q : $c * $units_per_column + $q}]
        set j1 [expr {max(1, $strips_per_unit * ($q - 1) + 1)}]
        set j2 [expr {min($strips - 2, $strips_per_unit * ($q + 1))}]
        if {$q == 0} {set j1 0}
        if {$q == $units_per_column} {set j2 [expr {$strips - 1}]}
        set side [expr {$q % 2 ? "right" : "left"}]
        set hx [expr {$side eq "left" ? $x : $x + $strip_length - $head}]
        set y1 [expr {[lindex [strip_y $j1] 0] + 0.02}]
        set y2 [expr {[lindex [strip_y $j2] 1] - 0.02}]
        rect metal1 [expr {$hx + 0.02}] $y1 [expr {$hx + $head - 0.02}] $y2
        lappend nodes [list $c $q $k $side $y1 $y2]
    }
}

# dummies shorted along their length and tied to the column's end node
# where the string turns, the same band carries it into the next column
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$left + $c * $column_pitch}]
    foreach j [list 0 [expr {$strips - 1}]] {
        lassign [strip_y $j] y1 y2
        set x2 [expr {$x + $strip_length - 0.02}]
        set turns [expr {($c % 2 == 0) == ($j > 0)}]
        if {$turns && $c < $columns - 1} {set x2 [expr {$x2 + $column_pitch}]}
        rect metal1 [expr {$x + 0.02}] [expr {$y1 + 0.02}] $x2 [expr {$y2 - 0.02}]
    }
}

# each column brings its own taps down on met2 over the heads, and a met1
# channel below the strips puts them in code order under the bodies
set pins {}
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$left + $c * $column_pitch}]
    set first [expr {$c * $units_per_column + 1}]
    set wanted {}
    foreach node $nodes {
        lassign $node nc q k side y1 y2
        if {$nc == $c && ($k >= $first || $k == 0) && $k <= $first + $exits - 1} {lappend wanted $node}
    }
    set count [dict create left 0 right 0]
    foreach node [lsort -integer -index 1 $wanted] {
        lassign $node nc q k side y1 y2
        set i [dict get $count $side]
        dict incr count $side
        if {$side eq "left"} {
            set xin [expr {$x + 0.24 + $i * $track_pitch}]
        } else {
            set xin [expr {$x + $strip_length - 0.24 - $i * $track_pitch}]
        }
        set yv [expr {($y1 + $y2) / 2.0}]
        via via1 $xin $yv 0.32
        if {$k == 0} {
            vwire metal2 $xin $yv $exit_bottom
            lappend pins [list [tap_name $k] $xin]
            continue
        }
        set n [expr {$k - $first}]
        set ytrack [expr {$channel_bottom + 0.3 + $n * $channel_pitch}]
        set xout [expr {$x + $strip_length / 2.0 + ($n - ($exits - 1) / 2.0) * $track_pitch}]
        vwire metal2 $xin $yv $ytrack
        via via1 $xin $ytrack 0.32
        hwire metal1 $ytrack $xin $xout
        via via1 $xout $ytrack 0.32
        vwire metal2 $xout $ytrack $exit_bottom
        lappend pins [list [tap_name $k] $xout]
        if {$k == $taps} {set top_exit [list $xout $ytrack]}
    }
}

# switch cells stacked beside the last column: t64 on a met2 trunk at their left,
# vrefh on a met2 trunk over the last contact and on_b on a met3 trunk over the gates
set right [expr {$left + $columns * $column_pitch - $column_gap}]
set x_t64 [expr {$right + 0.35}]
set x_left_tap [expr {$x_t64 + 0.3}]
set switch_left [expr {$x_left_tap + 0.62}]
set x_tap [expr {$switch_left + $switch_cell_width + 0.12}]
set x_vrefh [expr {$switch_left + $first_contact + $switch_nf * $finger_pitch}]
set x_on [expr {$switch_left + $first_contact + ($switch_nf / 2 - 0.5) * $finger_pitch}]
set top_bar [dict create]
for {set d 0} {$d < $switch_fingers / $switch_nf} {incr d} {
    set y [expr {$strip_bottom + $d * $switch_pitch}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 switch$d w $switch_width l $switch_length nf $switch_nf guard 0
    select cell switch$d
    move to [ongrid $switch_left]um [ongrid $y]um
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs(($x2 - $x1) * 0.005 - $switch_cell_width) > 0.003 || abs(($y2 - $y1) * 0.005 - $switch_cell_height) > 0.003} {
        puts "switch cell is [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um, not $switch_cell_width x $switch_cell_height um"
        quit -noprompt
    }

    set x_gate [expr {$switch_left + $first_contact + 0.5 * $finger_pitch}]
    foreach gate $gate_y {
        set y_gate [expr {$y + $gate}]
        rect metal1 [expr {$x_gate - 0.155}] [expr {$y_gate - 0.115}] [expr {$x_gate + ($switch_nf - 1) * $finger_pitch + 0.155}] [expr {$y_gate + 0.115}]
        via via1 $x_on $y_gate 0.32
        via via2 $x_on $y_gate 0.4
    }
    set top_gate $y_gate

    # met2 bars across the contacts, vrefh on even ones and t64 on odd ones
    for {set b 0} {$b < $switch_bars} {incr b} {
        set yb [expr {$y + $contact_bottom + ($contact_top - $contact_bottom) * ($b + 0.5) / $switch_bars}]
        set net [expr {$b % 2 ? "t64" : "vrefh"}]
        for {set i [expr {$b % 2}]} {$i <= $switch_nf} {incr i 2} {
            set xc [expr {$switch_left + $first_contact + $i * $finger_pitch}]
            via via1 $xc $yb 0.32
        }
        if {$net eq "t64"} {
            hwire metal2 $yb $x_t64 $xc
        } else {
            hwire metal2 $yb [expr {$x_left_tap + 0.25}] [expr {$x_tap + 0.25}]
            via via1 [expr {$x_left_tap + 0.25}] $yb 0.32
            via via1 [expr {$x_tap + 0.25}] $yb 0.32
        }
        dict set top_bar $net $yb
    }
}
set switch_top [expr {$strip_bottom + ($switch_fingers / $switch_nf - 1) * $switch_pitch + $switch_cell_height}]

lassign $top_exit xout ytrack
hwire metal1 $ytrack $xout $x_t64
via via1 $x_t64 $ytrack 0.32
vwire metal2 $x_t64 $ytrack [dict get $top_bar t64]
vwire metal2 $x_vrefh $exit_bottom [dict get $top_bar vrefh]
rect metal3 [expr {$x_on - 0.2}] $exit_bottom [expr {$x_on + 0.2}] [expr {$top_gate + 0.2}]
lappend pins [list vrefh $x_vrefh metal2] [list on_b $x_on metal3]

# well taps on vrefh down both sides of the switch, since its cells are too wide for one
# tap to keep every p-diff within 15 um (LU.3); the vrefh bars reach them
set tap_bottom [expr {$strip_bottom + 0.2}]
set tap_top [expr {$switch_top - 0.2}]
foreach xt [list $x_left_tap $x_tap] {
    rect nsubdiff $xt $tap_bottom [expr {$xt + 0.5}] $tap_top
    rect nsubdiffcont [expr {$xt + 0.165}] [expr {$tap_bottom + 0.2}] [expr {$xt + 0.335}] [expr {$tap_top - 0.2}]
    rect locali [expr {$xt + 0.085}] [expr {$tap_bottom + 0.1}] [expr {$xt + 0.415}] [expr {$tap_top - 0.1}]
    rect viali [expr {$xt + 0.165}] [expr {$tap_bottom + 0.2}] [expr {$xt + 0.335}] [expr {$tap_top - 0.2}]
    rect metal1 [expr {$xt + 0.1}] [expr {$tap_bottom + 0.1}] [expr {$xt + 0.4}] [expr {$tap_top - 0.1}]
}
rect nwell [expr {$x_left_tap - 0.18}] $strip_bottom [expr {$x_tap + 0.68}] $switch_top

# pins along the bottom edge, where the selector sits
foreach pin $pins {
    lassign $pin name xp layer
    if {$layer eq ""} {set layer metal2}
    box [ongrid [expr {$xp - 0.1}]]um [ongrid $exit_bottom]um [ongrid [expr {$xp + 0.1}]]um [ongrid [expr {$exit_bottom + 0.5}]]um
    label $name c $layer
    port make
}

# substrate tap along the top
set ytap [expr {$strip_top + 0.6}]
rect psubdiff $left $ytap $right [expr {$ytap + 0.5}]
rect psubdiffcont [expr {$left + 0.2}] [expr {$ytap + 0.165}] [expr {$right - 0.2}] [expr {$ytap + 0.335}]
rect locali [expr {$left + 0.1}] [expr {$ytap + 0.085}] [expr {$right - 0.1}] [expr {$ytap + 0.415}]
rect viali [expr {$left + 0.2}] [expr {$ytap + 0.165}] [expr {$right - 0.2}] [expr {$ytap + 0.335}]
rect metal1 [expr {$left + 0.1}] [expr {$ytap + 0.1}] [expr {$right - 0.1}] [expr {$ytap + 0.4}]
box [ongrid $left]um [ongrid [expr {$ytap + 0.1}]]um [ongrid [expr {$left + 1}]]um [ongrid [expr {$ytap + 0.4}]]um
label vss c metal1
port make

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "strumdac_string: %.1f x %.1f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.000025}]]
gds write $out/strumdac_string.gds

source layout/merged_extraction.tcl
merged_extraction strumdac_string $out
quit -noprompt
