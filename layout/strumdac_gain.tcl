# unit lengths are read from the schematic, so a retuned trim unit is drawn as simulated
set netlist spice/strumdac_gain.spice
# mode switch and its charge dummies, then out's power-down pull-down: generator, w, l, drain, gate, source
set switch_n {
    nfet_01v8_lvt 8 0.5 rp mode sum
    nfet_01v8_lvt 8 0.5 sum mode_b sum
    nfet_01v8 0.42 1 out on_b vss
}
set switch_p {
    pfet_01v8_lvt 8 0.35 rp mode_b sum
    pfet_01v8_lvt 8 0.35 sum mode sum
}
set widest 4.0
set ports {tap sum out mode mode_b on_b vdd vss}
set pitch 0.7
set spare 12.0

proc ongrid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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
    load strumdac_gain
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

# the lower left corner of the placed cell's bounding box lands at x y
proc place_corner {gen params x y} {
    set info [generate $gen $params]
    lassign [dict get $info bbox] bx1 by1
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    place $gen $params $ox $oy
    return [list $ox $oy $info]
}

proc centre {r} {
    return [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]
}

# one met2 track a net, met1 stubs from the devices above
proc channel {name nets ybottom} {
    global tracks pitch
    set nets [lsort -unique $nets]
    set y [expr {$ybottom + 0.6}]
    foreach net $nets {
        dict set tracks $name $net [list $y 1e9 -1e9]
        set y [expr {$y + $pitch}]
    }
    return [expr {$y + 0.3}]
}

proc stub {chan net x ytop} {
    global tracks
    lassign [dict get $tracks $chan $net] y lo hi
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $ytop
    via via1 $x $y 0.32
    dict set tracks $chan $net [list $y [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# a met3 riser from above lands on its track
proc riser {chan net x ytop} {
    global tracks
    lassign [dict get $tracks $chan $net] y lo hi
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $ytop
    via via2 $x $y 0.4
    dict set tracks $chan $net [list $y [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# one mos from the bottom of its box, stubs down into chan; returns its right edge
proc mos {gen w l nets x y chan} {
    lassign $nets drain gate source
    set info [generate $gen [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    place $gen [list w $w l $l nf 1 guard 0 topc 1 botc 0] $ox $oy
    set contacts {}
    foreach r [dict get $info shapes viali] {lappend contacts [centre $r]}
    set contacts [lsort -real -index 1 $contacts]
    lassign [lindex $contacts end] gx gy
    lassign [lsort -real -index 0 [lrange $contacts 0 end-1]] s d
    stub $chan $source [expr {$ox + [lindex $s 0]}] [expr {$oy + [lindex $s 1]}]
    stub $chan $drain [expr {$ox + [lindex $d 0]}] [expr {$oy + [lindex $d 1]}]
    set xg [expr {$ox + [lindex $d 0] + 0.6}]
    rect metal1 [expr {$ox + $gx}] [expr {$oy + $gy - 0.115}] [expr {$xg + 0.115}] [expr {$oy + $gy + 0.115}]
    stub $chan $gate $xg [expr {$oy + $gy}]
    return [expr {max($ox + $bx2, $xg + 0.115)}]
}

# a wide device split into parallel copies
proc copies {gen w l nets x y chan} {
    global widest
    set count [expr {int(ceil($w / $widest - 1e-9))}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {[mos $gen [expr {$w / $count}] $l $nets $x $y $chan] + 0.45}]
    }
    return $x
}

proc height {gen w l} {
    global widest
    set count [expr {int(ceil($w / $widest - 1e-9))}]
    lassign [dict get [generate $gen [list w [expr {$w / $count}] l $l nf 1 guard 0 topc 1 botc 0]] bbox] bx1 by1 bx2 by2
    return [expr {$by2 - $by1}]
}

# well or substrate tie along a row, reached by one stub at its left end
proc tap {kind x1 x2 y chan net} {
    rect ${kind}subdiff $x1 $y $x2 [expr {$y + 0.5}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.415}]
    set xs [expr {$x1 + 0.4}]
    rect viali [expr {$xs - 0.085}] [expr {$y + 0.165}] [expr {$xs + 0.085}] [expr {$y + 0.335}]
    rect metal1 [expr {$xs - 0.16}] [expr {$y + 0.1}] [expr {$xs + 0.16}] [expr {$y + 0.4}]
    stub $chan $net $xs [expr {$y + 0.25}]
}

# resistor pads of a placed cell, bottom and top, each sorted by x
proc pads {info ox oy} {
    set bottom {}
    set top {}
    foreach r [dict get $info shapes viali] {
        lassign $r x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2.0}]
        if {$y1 < 0} {
            lappend bottom [list $x [expr {$oy + $y1 - 0.06}]]
        } else {
            lappend top [list $x [expr {$oy + $y2 + 0.06}]]
        }
    }
    return [list [lsort -real -index 0 $bottom] [lsort -real -index 0 $top]]
}

# met1 loop just beyond the pad edges; dir 1 above the top pads, -1 below the bottom ones
proc loop {xa xb edge dir} {
    set inner [expr {$edge - 0.3 * $dir}]
    set outer [expr {$edge + 0.85 * $dir}]
    set bar [expr {$edge + 0.6 * $dir}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.125}] [expr {min($inner, $outer)}] [expr {$x + 0.125}] [expr {max($inner, $outer)}]
    }
    rect metal1 [expr {$xa - 0.125}] [expr {min($bar, $outer)}] [expr {$xb + 0.125}] [expr {max($bar, $outer)}]
}

# met2 strap at pad level, a via on each pad
proc strap {xa xb y} {
    via via1 $xa $y 0.32
    via via1 $xb $y 0.32
    rect metal2 [expr {$xa - 0.16}] [expr {$y - 0.15}] [expr {$xb + 0.16}] [expr {$y + 0.15}]
}

set out build/layout
set cells [file normalize $out/cells]
file mkdir $cells
set defs [dict create]
set tracks [dict create]
set serial 0
load strumdac_gain

# units from the schematic: name, ends and length, and the size of cf
set units [dict create]
set f [open $netlist]
foreach line [split [read $f] "\n"] {
    if {[regexp {^x(\w+) (\w+) (\w+) \w+ sky130_fd_pr__res_high_po_0p35 l=([0-9.]+)} $line -> name a b l]} {
        dict set units $name [list $a $b $l]
    }
    if {[regexp {^xcf sum out sky130_fd_pr__cap_mim_m3_1 w=([0-9.]+) l=([0-9.]+)} $line -> w l]} {
        set cap [list w $w l $l]
    }
}
close $f

# rin from tap to sum, rf from out to its trim units; both ends of each chain at the bottom
set rin_units {rin1a rin1b rin2a rin2b rin3a rin3b rin4a rin4b}
set rf_units {rf4b rf4a rf3b rf3a rf2b rf2a rf1b rf1a}
set trims {rmode rpar}
set segment [lindex [dict get $units rin1a] 2]
foreach name [concat $rin_units $rf_units] {
    if {[lindex [dict get $units $name] 2] != $segment} {error "unit $name is not $segment um long"}
}

set channel_top [channel c [concat $ports rt rp] 0]
set field [expr {$channel_top + 1.5}]

# rin and rf bars alternate, a dummy at each end, so that a gradient moves both alike
set bars [expr {[llength $rin_units] + [llength $rf_units] + 2}]
set params [list w 0.35 l $segment nx $bars guard 0]
lassign [place_corner res_high_po_0p35 $params 2 $field] ox oy info
lassign [pads $info $ox $oy] bottom top
lassign [dict get $info bbox] bx1 by1 bx2 by2
set array_left [expr {$ox + $bx1}]
set array_right [expr {$ox + $bx2}]
set low [lindex $bottom 0 1]
set high [lindex $top 0 1]
set mid_low [expr {$low + 1.05}]
set mid_high [expr {$high - 1.05}]

foreach {first chain} [list 1 $rin_units 2 $rf_units] {
    set count [llength $chain]
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [lindex $bottom [expr {$first + 2 * $k}] 0]
        set xb [lindex $bottom [expr {$first + 2 * $k + 2}] 0]
        if {$first == 1} {
            if {$k % 2} {loop $xa $xb $low -1} else {loop $xa $xb $high 1}
        } else {
            if {$k % 2} {strap $xa $xb $mid_low} else {strap $xa $xb $mid_high}
        }
    }
}
foreach {index net} [list 1 tap 2 out [expr {$bars - 3}] sum [expr {$bars - 2}] rt] {
    lassign [lindex $bottom $index] x
    stub c $net $x $mid_low
}
foreach index [list 0 [expr {$bars - 1}]] {
    lassign [lindex $bottom $index] x
    rect metal1 [expr {$x - 0.125}] $mid_low [expr {$x + 0.125}] $mid_high
    stub c vss $x $mid_low
}

# trim units at the sum end, their rt ends joined above
set x [expr {$array_right + 1.0}]
set joints {}
set roof 0
foreach name $trims {
    lassign [dict get $units $name] a b l
    set lower [expr {$a eq "rt" ? $b : $a}]
    lassign [place_corner res_high_po_0p35 [list w 0.35 l $l nx 1 guard 0] $x $field] tx ty tinfo
    lassign [pads $tinfo $tx $ty] tbottom ttop
    lassign [lindex $tbottom 0] xb yb
    lassign [lindex $ttop 0] xt yt
    stub c $lower $xb [expr {$yb + 1.05}]
    lappend joints $xt $yt
    set roof [expr {max($roof, $yt)}]
    lassign [dict get $tinfo bbox] bx1 by1 bx2 by2
    set x [expr {$tx + $bx2 + 1.0}]
}
set x_rt [expr {$x + 0.2}]
set roof [expr {$roof + 0.6}]
foreach {xt yt} $joints {
    rect metal1 [expr {$xt - 0.125}] [expr {$yt - 0.3}] [expr {$xt + 0.125}] [expr {$roof + 0.25}]
}
rect metal1 [lindex $joints 0] $roof [expr {$x_rt + 0.115}] [expr {$roof + 0.25}]
stub c rt $x_rt [expr {$roof + 0.25}]

# switches: nmos on the substrate, pmos in an n-well on vdd
set base [expr {$channel_top + 1.2}]
set x [expr {$x_rt + 1.5}]
set tallest 0
foreach {gen w l drain gate source} [concat $switch_n $switch_p] {
    set tallest [expr {max($tallest, [height $gen $w $l])}]
}
foreach {kind net devices} [list p vss $switch_n n vdd $switch_p] {
    set left $x
    set x [expr {$x + 1.2}]
    foreach {gen w l drain gate source} $devices {
        set x [copies $gen $w $l [list $drain $gate $source] $x [expr {$base + 1.0}] c]
    }
    tap $kind $left $x $base c $net
    if {$kind eq "n"} {
        rect nwell [expr {$left - 0.4}] [expr {$base - 0.4}] [expr {$x + 0.4}] [expr {$base + 1.0 + $tallest + 0.4}]
    }
    set x [expr {$x + 2.0}]
}
set right [expr {$x + $spare}]

# cf over the middle of the bars: the met4 plate is sum, so the met3 plate's own capacitance lands on out
set cinfo [generate cap_mim_m3_1 $cap]
lassign [dict get $cinfo bbox] cx1 cy1 cx2 cy2
set cox [expr {($array_left + $array_right) / 2.0 - ($cx1 + $cx2) / 2.0}]
set coy [expr {$field + 8.0 - $cy1}]
place cap_mim_m3_1 $cap $cox $coy
lassign [bounds [dict get $cinfo shapes metal3]] px1 py1 px2 py2
set plate_left [expr {$cox + $px1}]
set plate_bottom [expr {$coy + $py1}]
riser c out [expr {$plate_left + 1.0}] [expr {$plate_bottom + 0.5}]
set x_sum [expr {$cox + 4.5}]
set y_via [expr {$plate_bottom - 1.8}]
rect metal4 [expr {$x_sum - 0.3}] [expr {$y_via - 0.3}] [expr {$x_sum + 0.3}] [expr {$coy - 5.0}]
via via3 $x_sum $y_via 0.4
riser c sum $x_sum $y_via

# tracks end at their last stub; the supplies run on through the spare room at the sum end
dict for {chan nets} $tracks {
    dict for {net track} $nets {
        lassign $track y lo hi
        if {$net in {vdd vss}} {
            set lo 0
            set hi $right
        }
        rect metal2 [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
        if {$net in $ports} {
            box [ongrid [expr {$lo - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$lo + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
            label $net w metal2
            port make
        }
    }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "strumdac_gain: %.1f x %.1f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.000025}]]
gds write $out/strumdac_gain.gds
quit -noprompt
