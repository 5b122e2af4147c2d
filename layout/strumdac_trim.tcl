# devices, ports and unit lengths are read from the schematic, so the drawing follows the
# netlist; layout/strumdac_trim_fast.tcl sets cell to draw the fast mode's block
if {![info exists cell]} {set cell strumdac_trim}
set netlist spice/$cell.spice
set pitch 0.6

proc ongrid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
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
    load $::cell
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

# one met2 track a net in a named channel
proc channel {name nets ybottom} {
    global tracks pitch
    set y [expr {$ybottom + 0.6}]
    foreach net $nets {
        dict set tracks $name $net [list $y 1e9 -1e9]
        set y [expr {$y + $pitch}]
    }
    return [expr {$y + 0.3}]
}

proc reach {chan net x} {
    global tracks
    lassign [dict get $tracks $chan $net] y lo hi
    dict set tracks $chan $net [list $y [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    return $y
}

# met1 from a contact down to its track
proc stub {chan net x ytop} {
    set y [reach $chan $net $x]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $ytop
    via via1 $x $y 0.32
}

# met3 from a met1 point above, over the rows below it, down to its track
proc riser {chan net x ytop} {
    set y [reach $chan $net $x]
    via via1 $x $ytop 0.32
    set ym [expr {$ytop - 0.6}]
    rect metal2 [expr {$x - 0.16}] [expr {$ym - 0.16}] [expr {$x + 0.16}] [expr {$ytop + 0.16}]
    via via2 $x $ym 0.4
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $ym
    via via2 $x $y 0.4
}

# met3 between the tracks of one net in two channels
proc bridge {net x} {
    set low [reach p $net $x]
    set high [reach n $net $x]
    via via2 $x $low 0.4
    via via2 $x $high 0.4
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# one mos on its row, gate contact on top, stubs down into chan; returns its right edge
proc mos {gen w l nets x y chan} {
    lassign $nets drain gate source
    set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    set info [generate $gen $params]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    place $gen $params $ox $oy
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

proc height {gen w l} {
    lassign [dict get [generate $gen [list w $w l $l nf 1 guard 0 topc 1 botc 0]] bbox] bx1 by1 bx2 by2
    return [expr {$by2 - $by1}]
}

# well or substrate tie along a row, its li strip under the stubs
proc tap {kind x1 x2 y chan net} {
    rect ${kind}subdiff $x1 $y $x2 [expr {$y + 0.5}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.415}]
    set xs [expr {$x1 + 0.4}]
    rect viali [expr {$xs - 0.085}] [expr {$y + 0.165}] [expr {$xs + 0.085}] [expr {$y + 0.335}]
    rect metal1 [expr {$xs - 0.16}] [expr {$y + 0.1}] [expr {$xs + 0.16}] [expr {$y + 0.4}]
    stub $chan $net $xs [expr {$y + 0.25}]
}

# a tie standing beside the devices, since a 36 um device is taller than the latch-up reach
# of the row's own tap
proc tie {kind x y1 y2 chan net} {
    rect ${kind}subdiff $x $y1 [expr {$x + 0.5}] $y2
    rect ${kind}subdiffcont [expr {$x + 0.165}] [expr {$y1 + 0.2}] [expr {$x + 0.335}] [expr {$y2 - 0.2}]
    rect locali [expr {$x + 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.415}] [expr {$y2 - 0.1}]
    rect viali [expr {$x + 0.165}] [expr {$y1 + 0.165}] [expr {$x + 0.335}] [expr {$y1 + 0.335}]
    rect metal1 [expr {$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y1 + 0.4}]
    stub $chan $net [expr {$x + 0.25}] [expr {$y1 + 0.25}]
}

# one row of devices with ties at least every reach um; returns its right edge
proc row {devices kind base tallest chan net reach} {
    set x 1.8
    set last -1e9
    foreach device $devices {
        lassign $device name gen w l d g s b
        if {$x - $last > $reach} {
            tie $kind $x $base [expr {$base + 1.0 + $tallest}] $chan $net
            set last $x
            set x [expr {$x + 1.1}]
        }
        set x [expr {[mos $gen $w $l [list $d $g $s] $x [expr {$base + 1.0}] $chan] + 0.45}]
    }
    tie $kind $x $base [expr {$base + 1.0 + $tallest}] $chan $net
    return [expr {$x + 0.5}]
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

# met1 loop just beyond the pad edges; dir 1 above the top pads, -1 below the bottom ones;
# returns the y of the loop's bar
proc loop {xa xb edge dir} {
    set inner [expr {$edge - 0.3 * $dir}]
    set outer [expr {$edge + 0.85 * $dir}]
    set bar [expr {$edge + 0.6 * $dir}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.125}] $inner [expr {$x + 0.125}] $outer
    }
    rect metal1 [expr {$xa - 0.125}] $bar [expr {$xb + 0.125}] $outer
    return [expr {$edge + 0.76 * $dir}]
}

# a single pad reached from beyond its edge
proc lead {x edge dir} {
    set outer [expr {$edge + 0.85 * $dir}]
    rect metal1 [expr {$x - 0.125}] [expr {$edge - 0.3 * $dir}] [expr {$x + 0.125}] $outer
    rect metal1 [expr {$x - 0.3}] [expr {$edge + 0.6 * $dir}] [expr {$x + 0.3}] $outer
    return [expr {$edge + 0.76 * $dir}]
}

# dummy bar: both pads on one met1 strip
proc dummy {x low high} {
    rect metal1 [expr {$x - 0.125}] [expr {$low - 0.3}] [expr {$x + 0.125}] [expr {$high + 0.3}]
}

set out build/layout
set cells [file normalize $out/cells_trim]
file mkdir $cells
set defs [dict create]
set tracks [dict create]
set serial 0
load $cell

# devices and resistors from the schematic
set devices {}
set units [dict create]
set f [open $netlist]
foreach line [split [read $f] "\n"] {
    if {[regexp {^\.subckt \w+ (.*)$} $line -> ports]} {set ports [split [string trim $ports]]}
    if {[regexp {^x(\w+) (\w+) (\w+) (\w+) (\w+) sky130_fd_pr__(\w+fet\w*) w=([0-9.]+) l=([0-9.]+)} $line -> name d g s b gen w l]} {
        lappend devices [list $name $gen $w $l $d $g $s $b]
    }
    if {[regexp {^x(\w+) (\w+) (\w+) \w+ sky130_fd_pr__res_high_po_0p35 l=([0-9.]+)} $line -> name a b l]} {
        dict set units $name [list $a $b $l]
    }
}
close $f

# segments rb1, rb2, ..., rt1, rt2, ... and any output resistor ro1, ro2, ... go in the
# array; every shorter unit goes in the row
set segment_length [lindex [dict get $units rb1] 2]
set bottom_count 0
set top_count 0
set output_count 0
set row_units {}
dict for {name unit} $units {
    if {[regexp {^rb\d+$} $name]} {incr bottom_count} elseif {[regexp {^rt\d+$} $name]} {incr top_count} \
    elseif {[regexp {^ro\d+$} $name]} {incr output_count} else {
        lappend row_units $unit
        continue
    }
    if {[lindex $unit 2] != $segment_length} {error "segment $name is not $segment_length um long"}
}
set unit_length [lindex $row_units 0 2]
set count [llength $row_units]
set touches [dict create]
foreach unit $row_units {
    lassign $unit a b l
    if {$l != $unit_length} {error "unit $a-$b is not $unit_length um long"}
    dict incr touches $a
    dict incr touches $b
}

# the row's chain of nets from its rbot end to its rtop end
set left [lindex [dict get $units rb1] 0]
if {![dict exists $touches $left] || [dict get $touches $left] != 1} {error "rbot does not end on the unit row at $left"}
set joints [list $left]
set rest $row_units
while {[llength $rest]} {
    set here [lindex $joints end]
    set next -1
    for {set k 0} {$k < [llength $rest]} {incr k} {
        lassign [lindex $rest $k] a b
        if {$a eq $here} {set next $k; set far $b; break}
        if {$b eq $here} {set next $k; set far $a; break}
    }
    if {$next < 0} {error "the unit row breaks at $here"}
    lappend joints $far
    set rest [lreplace $rest $next $next]
}
set right [lindex $joints end]
if {$right ne [lindex [dict get $units rt$top_count] 1]} {error "rtop does not end on the unit row at $right"}

# each row stubs down into a channel of its own; nets of both are joined in met3
set nets_p {}
set nets_n {}
foreach device $devices {
    lassign $device name gen w l d g s b
    foreach net [list $d $g $s] {
        if {[string match pfet* $gen]} {lappend nets_p $net} else {lappend nets_n $net}
    }
}
set nets_p [lsort -unique [concat $nets_p vdd]]
set ends [list vss rt0 rb$bottom_count $left $right]
if {$output_count} {
    if {$output_count % 2} {error "the output resistor needs an even count of segments"}
    lappend ends [lindex [dict get $units ro1] 0] [lindex [dict get $units ro$output_count] 1]
}
set nets_n [lsort -unique [concat $nets_n $ends]]
set channel_p_top [channel p $nets_p 0]

# pmos in one n-well on vdd, so the top switch is never forward-biased
set base [expr {$channel_p_top + 0.6}]
set tallest 0
set row {}
foreach device $devices {
    lassign $device name gen w l d g s b
    if {![string match pfet* $gen]} continue
    if {$b ne "vdd"} {error "$name: pmos body on $b, not vdd"}
    set tallest [expr {max($tallest, [height $gen $w $l])}]
    lappend row $device
}
set p_right [row $row n $base $tallest p vdd 10.0]
tap n 0.6 $p_right $base p vdd
rect nwell 0.2 [expr {$base - 0.4}] [expr {$p_right + 0.4}] [expr {$base + 1.0 + $tallest + 0.4}]

# nmos on a substrate tie
set channel_n_bottom [expr {$base + 1.0 + $tallest + 1.2}]
set channel_n_top [channel n $nets_n $channel_n_bottom]
set base [expr {$channel_n_top + 0.6}]
set tallest 0
set row {}
foreach device $devices {
    lassign $device name gen w l d g s b
    if {![string match nfet* $gen]} continue
    set tallest [expr {max($tallest, [height $gen $w $l])}]
    lappend row $device
}
set n_right [row $row p $base $tallest n vss 10.0]
tap p 0.6 $n_right $base n vss
set needed $nets_n

# unit string in a row with a dummy at each end; even taps below, odd taps above
set row_bottom [expr {$base + 1.0 + $tallest + 2.5}]
# the row starts a few bars in, so that its risers pass clear of those from the array above
if {![info exists row_start]} {set row_start 5.65}
lassign [place_corner res_high_po_0p35 [list w 0.35 l $unit_length nx [expr {$count + 2}] guard 0] $row_start $row_bottom] ux uy uinfo
lassign [pads $uinfo $ux $uy] ubottom utop
set ulow [lindex $ubottom 0 1]
set uhigh [lindex $utop 0 1]
set risers {}
dummy [lindex $ubottom 0 0] $ulow $uhigh
dummy [lindex $ubottom end 0] $ulow $uhigh
lappend risers [list vss [lindex $ubottom 0 0] [expr {$ulow - 0.3}]]
lappend risers [list vss [lindex $ubottom end 0] [expr {$ulow - 0.3}]]
for {set k 0} {$k <= $count} {incr k} {
    if {$k == 0 || $k == $count} {
        set xa [lindex $ubottom [expr {$k == 0 ? 1 : $count}] 0]
        set y [lead $xa $ulow -1]
        set xm $xa
    } elseif {$k % 2} {
        set xa [lindex $utop $k 0]
        set xb [lindex $utop [expr {$k + 1}] 0]
        set y [loop $xa $xb $uhigh 1]
        set xm [expr {($xa + $xb) / 2.0}]
    } else {
        set xa [lindex $ubottom $k 0]
        set xb [lindex $ubottom [expr {$k + 1}] 0]
        set y [loop $xa $xb $ulow -1]
        set xm [expr {($xa + $xb) / 2.0}]
    }
    set net [lindex $joints $k]
    if {$net in $needed} {lappend risers [list $net $xm $y]}
}

# rbot, rtop and the output resistor in one array above, a dummy at each end; their far ends
# all at the bottom
lassign [dict get $uinfo bbox] bx1 by1 bx2 by2
set array_bottom [expr {$uy + $by2 + 3.0}]
set bars [expr {$bottom_count + $top_count + $output_count + 2}]
lassign [place_corner res_high_po_0p35 [list w 0.35 l $segment_length nx $bars guard 0] 1.5 $array_bottom] ax ay ainfo
lassign [pads $ainfo $ax $ay] abottom atop
set alow [lindex $abottom 0 1]
set ahigh [lindex $atop 0 1]
foreach index [list 0 [expr {$bars - 1}]] {
    dummy [lindex $abottom $index 0] $alow $ahigh
    lappend risers [list vss [lindex $abottom $index 0] [expr {$alow - 0.3}]]
}
set chains [list 1 $bottom_count [expr {$bottom_count + 1}] [expr {$bottom_count + $top_count}]]
set leads [list 1 rb$bottom_count $bottom_count $left [expr {$bottom_count + 1}] $right [expr {$bottom_count + $top_count}] rt0]
if {$output_count} {
    set first [expr {$bottom_count + $top_count + 1}]
    set last [expr {$bottom_count + $top_count + $output_count}]
    lappend chains $first $last
    lappend leads $first [lindex [dict get $units ro1] 0] $last [lindex [dict get $units ro$output_count] 1]
}
foreach {first last} $chains {
    for {set k $first} {$k < $last} {incr k} {
        set xa [lindex $abottom $k 0]
        set xb [lindex $abottom [expr {$k + 1}] 0]
        if {($k - $first) % 2} {loop $xa $xb $alow -1} else {loop $xa $xb $ahigh 1}
    }
}
foreach {index net} $leads {
    set xa [lindex $abottom $index 0]
    lappend risers [list $net $xa [lead $xa $alow -1]]
}

# risers cross the nmos row in met3; two that would touch are an error, not a short
set risers [lsort -real -index 1 $risers]
for {set k 1} {$k < [llength $risers]} {incr k} {
    lassign [lindex $risers [expr {$k - 1}]] net1 x1
    lassign [lindex $risers $k] net2 x2
    if {$x2 - $x1 < 0.8 && $net1 ne $net2} {error "risers of $net1 and $net2 are [expr {$x2 - $x1}] um apart"}
}
set taken {}
foreach riser $risers {
    lassign $riser net x y
    riser n $net $x $y
    lappend taken $x
}

# joins take the first free places from the left, clear of the risers and of each other
set x 1.0
foreach net $nets_p {
    if {$net ni $nets_n} continue
    while {1} {
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < 0.8} {set clear 0; break}
        }
        if {$clear} break
        set x [expr {$x + 0.05}]
    }
    bridge $net $x
    lappend taken $x
}

# tracks end at their last stub; ports run to the left edge, labelled once
set labelled {}
foreach chan {n p} {
    dict for {net track} [dict get $tracks $chan] {
        lassign $track y lo hi
        set port [expr {$net in $ports && $net ni $labelled}]
        if {$port} {set lo 0}
        if {$hi < $lo} {error "net $net has no connection in channel $chan"}
        rect metal2 [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
        if {$port} {
            box [ongrid [expr {$lo - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$lo + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
            label $net w metal2
            port make
            lappend labelled $net
        }
    }
}
foreach net $ports {
    if {$net ni $labelled} {error "port $net has no track"}
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "$cell: %.1f x %.1f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.000025}]]
gds write $out/$cell.gds

source layout/merged_extraction.tcl
merged_extraction $cell $out
quit -noprompt
