# device sizes, as in spice/ and xschem/
set unit_n {w 1.5 l 3}
set unit_p {w 2.5 l 2.5}
set widest 5.0

# row m: generator, w, l, drain, gate, source
set row_m_n {
    nfet_01v8     2   0.15 vssf1 mode_d vss
    nfet_01v8     2   0.15 vssf2 mode_d vss
    nfet_01v8     4   0.15 vssfo mode vss
    nfet_01v8     4   0.15 vssfd mode_d vss
    nfet_01v8     0.42 6   mds mode vss
    nfet_01v8     1   0.5  mode_d mds vss
    nfet_01v8     1   0.15 mode_d_b mode_d vss
    nfet_01v8     1   0.15 bottom2 mode vss
    nfet_01v8     1   0.15 bottom3 mode vss
    nfet_01v8     2   4    vbt vbt vss
    nfet_01v8     4   2    an_dmir an_dmir vss
    nfet_01v8     4   2    vbn an_dmir vss
    nfet_01v8     2   4    ar_tail vbt vss
    nfet_01v8_lvt 4   1    ar_dmir sense_rail ar_tail
    nfet_01v8_lvt 4   1    drive vcm ar_tail
    nfet_01v8     2   4    ap_tail vbt vss
    nfet_01v8_lvt 4   1    ap_dmir sense ap_tail
    nfet_01v8_lvt 4   1    vbp tap_well ap_tail
    nfet_01v8     5   4.5  mode_b drive mode_b
    nfet_01v8     5   4.5  mode_d_b drive mode_d_b
    nfet_01v8     1   0.15 vb_low on vss
    nfet_01v8     1   0.5  vbn on_b vss
    nfet_01v8     1   0.5  vddi on_b vss
}
set row_m_vdd {
    pfet_01v8     4   0.15 vddf1 mode_d_b vddi
    pfet_01v8     4   0.15 vddf2 mode_d_b vddi
    pfet_01v8     8   0.15 vddfo mode_b vddi
    pfet_01v8     8   0.15 vddfd mode_d_b vddi
    pfet_01v8     0.42 2   mds mode vdd
    pfet_01v8     2   0.5  mode_d mds vdd
    pfet_01v8     2   0.15 mode_d_b mode_d vdd
    pfet_01v8_lvt 4   4    vb vb vdd
    pfet_01v8_lvt 40  0.5  vddi drive vdd
    pfet_01v8_lvt 4   4    an_tail vb vdd
    pfet_01v8_lvt 2   2    ar_dmir ar_dmir vdd
    pfet_01v8_lvt 2   2    drive ar_dmir vdd
    pfet_01v8_lvt 8   2    ap_dmir ap_dmir vdd
    pfet_01v8_lvt 8   2    vbp ap_dmir vdd
    pfet_01v8     1   0.15 vbt_high on_b vdd
    pfet_01v8     1   0.15 drive on vdd
}
set row_m_tail {
    pfet_01v8_lvt 4   1    an_dmir qrep an_s1
    pfet_01v8_lvt 4   1    vbn vcm an_s2
}
set row_m_vddi {
    pfet_01v8_lvt 1   0.35 sense mode_b drain2
    pfet_01v8_lvt 1   0.35 sense mode_b drain3
    pfet_01v8_lvt 1   0.35 top2 mode_b vddi
    pfet_01v8_lvt 1   0.35 top3 mode_b vddi
}
set replica_p {
    pfet_01v8_lvt 2.5 2.5  sense vcm vddi
    pfet_01v8_lvt 2.5 2.5  drain2 vcm vddi
    pfet_01v8_lvt 2.5 2.5  drain3 vcm vddi
}

# resistor chains: poly, unit length, then nets with the units between them
set resistors {
    high  107  {vddi 11 sense_rail 12 vss}
    high  258  {vddi 3 sense 2 vss}
    high  258  {top2 3 sense 2 bottom2}
    high  258  {top3 3 sense 2 bottom3}
    high  2000 {vbp 1 tap_well 3 vss}
    high  1500 {vb 1 vb_low}
    high  1500 {vbt_high 1 vbt}
    high  800  {o1 1 o2}
    high  400  {vtrim 1 inp}
    high  320  {an_s1 1 an_tail 1 an_s2}
    high  30   {comp 1 o1}
}
set bar_max 100

# capacitors: top plate, bottom plate, w, l, copies
set capacitors {
    {vddi  vss 30 166 1}
    {comp  out 30 50 1 inp vss 30 8.35 1 inpf vss 30 8.35 1}
    {inp   inpf 30 33.4 1}
    {vbn   vss 30 125 3}
    {vbp   vss 30 66  1 drive vdd 30 33 1 mds vss 30 16.7 1}
}

# inverter units: input, output, upper and lower rail
set units {
    i1a {inp o1 vddi vss}   i1b {inp o1 vddi vss}
    i1c {inpf o1 vddf1 vssf1} i1d {inpf o1 vddf1 vssf1}
    i2a {sum o2 vddi vss}   i2b {sum o2 vddi vss}
    i2c {sum o2 vddf2 vssf2} i2d {sum o2 vddf2 vssf2}
    i3 {inp c vddi vss} i4 {sum c vddi vss} i5 {c c vddi vss}
    i6a {c o1 vddi vss} i6b {c o1 vddf1 vssf1}
    i7a {c o2 vddi vss} i7b {c o2 vddf2 vssf2}
    d1 {o1 o1 vddi vss} d2 {o2 o2 vddi vss}
    x1 {o2 o1 vddi vss} x2 {o1 o2 vddi vss}
    q {vcm qrep vddi vss}
}
foreach k {1 2 3 4 5 6 7 8} {dict set units out$k {o1 out vddi vss}}
foreach k {9 10 11 12} {dict set units out$k {o1 out vddfo vssfo}}
foreach k {13 14 15 16} {dict set units out$k {o1 out vddfd vssfd}}

# inputs and their common-mode partners about one centre, replica between dummies
set array {
    dummy out1 out2 out3 out7 out8 out9 out10 out11 dummy q dummy
    d1 x1 i6a i7a i1a i2a i2c i1c i3 i4 i1d i2d i2b i1b i7b i6b x2 d2
    i5 out4 out5 out6 out12 out13 out14 out15 out16 dummy
}

set ports {vcm sum out vdd vss mode mode_b on on_b vtrim inpf vddi}
set pitch 0.7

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
    load strumdac_amp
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

proc centre {r} {
    return [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]
}

# channels: one met2 track a net, met1 stubs from the row above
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

# one mos from the top of its gate, stubs down into chan; returns its right edge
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

# a row of devices, wide ones split into parallel copies
proc row {devices x y chan} {
    global widest
    foreach {gen w l drain gate source} $devices {
        set copies [expr {int(ceil($w / $widest - 1e-9))}]
        for {set k 0} {$k < $copies} {incr k} {
            set x [expr {[mos $gen [expr {$w / $copies}] $l [list $drain $gate $source] $x $y $chan] + 0.45}]
        }
    }
    return $x
}

proc row_nets {devices} {
    set nets {}
    foreach {gen w l drain gate source} $devices {lappend nets $drain $gate $source}
    return $nets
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

proc height {devices} {
    global widest
    set h 0
    foreach {gen w l drain gate source} $devices {
        set copies [expr {int(ceil($w / $widest - 1e-9))}]
        set info [generate $gen [list w [expr {$w / $copies}] l $l nf 1 guard 0 topc 1 botc 0]]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set h [expr {max($h, $by2 - $by1)}]
    }
    return $h
}

set out build/layout
set cells [file normalize $out/cells]
file mkdir $cells
set defs [dict create]
set tracks [dict create]
set serial 0
load strumdac_amp

# resistor chains: even bar counts keep every net at the bottom ends
set chains {}
set nets_r {}
foreach {poly length nets} $resistors {
    set odd 0
    foreach {net count} [lrange $nets 0 end-1] {if {$count % 2} {set odd 1}}
    set bars [expr {int(ceil($length / double($bar_max) - 1e-9))}]
    if {$odd && $bars % 2} {incr bars}
    lappend chains [list [expr {$length / double($bars)}] $bars $nets res_${poly}_po_0p35]
    foreach {net count} $nets {lappend nets_r $net}
}
set y [channel r $nets_r 0]
set field $y
set x 2
foreach chain $chains {
    lassign $chain bar bars nets device
    set total 0
    foreach {net count} [lrange $nets 0 end-1] {incr total [expr {$count * $bars}]}
    set params [list w 0.35 l [ongrid $bar] nx $total guard 0]
    set info [generate $device $params]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$field - $by1}]
    place $device $params $ox $oy
    set bottom {}
    set top {}
    foreach r [dict get $info shapes viali] {
        lassign [centre $r] cx cy
        if {$cy < 0} {lappend bottom [list [expr {$ox + $cx}] [expr {$oy + $cy}]]} else {lappend top [list [expr {$ox + $cx}] [expr {$oy + $cy}]]}
    }
    set bottom [lsort -real -index 0 $bottom]
    set top [lsort -real -index 0 $top]
    for {set k 0} {$k < $total - 1} {incr k} {
        set ends [expr {$k % 2 ? $bottom : $top}]
        lassign [lindex $ends $k] xa ya
        lassign [lindex $ends [expr {$k + 1}]] xb
        rect metal1 [expr {$xa - 0.125}] [expr {$ya - 0.15}] [expr {$xb + 0.125}] [expr {$ya + 0.15}]
    }
    set k 0
    foreach {net count} $nets {
        set end [expr {min($k, $total - 1)}]
        lassign [lindex $bottom $end] xb yb
        stub r $net $xb $yb
        if {$count ne ""} {incr k [expr {$count * $bars}]}
    }
    set x [expr {$ox + $bx2 + 1.0}]
    set ytop [expr {$field + $by2 - $by1}]
    if {![info exists field_top] || $ytop > $field_top} {set field_top $ytop}
}
set right $x

# row m: vss nmos, then the vdd, tail and vddi wells
set groups [list p vss $row_m_n n vdd $row_m_vdd n an_tail $row_m_tail n vddi $row_m_vddi]
set nets_m {}
set tallest 0
foreach {kind net devices} $groups {
    lappend nets_m $net {*}[row_nets $devices]
    set tallest [expr {max($tallest, [height $devices])}]
}
set y [channel m $nets_m [expr {$field_top + 1}]]
set base [expr {$y + 1.2}]
set x 2
foreach {kind net devices} $groups {
    set left $x
    set x [row $devices [expr {$x + 1.2}] [expr {$base + 1.0}] m]
    tap $kind $left $x $base m $net
    if {$kind eq "n"} {
        rect nwell [expr {$left - 0.4}] [expr {$base - 0.4}] [expr {$x + 0.4}] [expr {$base + 1.0 + $tallest + 0.4}]
    }
    set x [expr {$x + 3}]
}
set right [expr {max($right, $x)}]
set y [expr {$base + 1.0 + $tallest + 1.0}]

# row n: unit nmos in the isolated p-well
set devices_n {}
set devices_p {}
foreach name $array {
    if {$name eq "dummy"} {
        lassign {vss vss vss vddi vddi vddi} dn gn sn dp gp sp
    } else {
        lassign [dict get $units $name] in output upper lower
        lassign [list $output $in $lower $output $in $upper] dn gn sn dp gp sp
    }
    lappend devices_n nfet_01v8 [dict get $unit_n w] [dict get $unit_n l] $dn $gn $sn
    lappend devices_p pfet_01v8_lvt [dict get $unit_p w] [dict get $unit_p l] $dp $gp $sp
}
lappend devices_p {*}$replica_p
set y [channel n [list vbn vdd {*}[row_nets $devices_n]] $y]
set deep_bottom [expr {$y + 0.5}]
set base [expr {$deep_bottom + 2.4}]
set x [row $devices_n 4.5 [expr {$base + 1.0}] n]
tap p 3.0 $x $base n vbn
set deep_top [expr {$base + 1.0 + [height $devices_n] + 2.0}]
set deep_right [expr {$x + 2.5}]
rect dnwell 0.5 $deep_bottom $deep_right $deep_top
rect nwell 0 [expr {$deep_bottom - 0.5}] [expr {$deep_right + 0.5}] [expr {$deep_top + 0.5}]
rect pwell 2.0 [expr {$deep_bottom + 1.5}] [expr {$deep_right - 1.5}] [expr {$deep_top - 1.5}]
tap n 1.0 [expr {$deep_right - 0.5}] [expr {$deep_bottom + 0.4}] n vdd
set right [expr {max($right, $deep_right)}]

# row p: unit and replica pmos on vbp, 4.5 um clear of the deep n-well
set y [channel p [list vbp {*}[row_nets $devices_p]] [expr {$deep_top + 0.5}]]
set base [expr {max($y + 0.5, $deep_top + 5.0)}]
set x [row $devices_p 3.2 [expr {$base + 1.0}] p]
tap n 2.0 $x $base p vbp
set top [expr {$base + 1.0 + [height $devices_p] + 0.4}]
rect nwell 1.6 [expr {$base - 0.4}] [expr {$x + 0.4}] $top
set right [expr {max($right, $x)}]

# capacitor bands over the rows, each plate brought out on met4
set bars {}
set y 1.0
foreach band $capacitors {
    set caps {}
    foreach {upper lower w l copies} $band {
        set area [expr {$w * $l * $copies}]
        set count [expr {int(ceil($area / 900.0 - 1e-9))}]
        set nx [expr {min($count, 6)}]
        set ny [expr {int(ceil($count / double($nx)))}]
        lappend caps [list $upper $lower [list w 30 l [ongrid [expr {$area / 30.0 / $nx / $ny}]] nx $nx ny $ny]]
    }
    set levels [llength $caps]
    set bottom [expr {$y + $levels * 1.0}]
    set band_top 0
    foreach cap $caps {
        lassign [dict get [generate cap_mim_m3_1 [lindex $cap 2]] bbox] bx1 by1 bx2 by2
        set band_top [expr {max($band_top, $bottom + $by2 - $by1)}]
    }
    set x 2
    set k 0
    foreach cap $caps {
        lassign $cap upper lower params
        set info [generate cap_mim_m3_1 $params]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$bottom - $by1}]
        place cap_mim_m3_1 $params $ox $oy

        # the leftmost cap takes the outermost bars, so no bar crosses a strip
        set lift [expr {$band_top + ($levels - $k) * 1.0}]
        set drop [expr {$bottom - ($levels - $k) * 1.0}]
        set strips [dict get $info shapes metal4]
        set cuts [dict get $info shapes via3]
        lassign [bounds $strips] mx1 my1 mx2 my2
        foreach r $strips {
            lassign $r x1 y1 x2 y2
            set plate upper
            foreach c $cuts {if {$x2 > [lindex $c 0] && $x1 < [lindex $c 2]} {set plate lower}}
            if {$plate eq "lower" && $y1 == $my1} {
                rect metal4 [expr {$ox + $x1}] $drop [expr {$ox + $x2}] [expr {$oy + $y1}]
            }
            if {$plate eq "upper" && $x2 - $x1 > 5} {
                set centre [expr {$ox + ($x1 + $x2) / 2.0}]
                rect metal4 [expr {$centre - 0.5}] [expr {$oy + $y2 - 0.5}] [expr {$centre + 0.5}] $lift
            }
        }
        lappend bars [list $upper [expr {$ox + $mx1}] [expr {$lift - 0.3}]]
        lappend bars [list $lower [expr {$ox + $mx1}] [expr {$drop + 0.3}]]
        set x [expr {$ox + $bx2 + 2}]
        set right [expr {max($right, $x)}]
        incr k
    }
    set band_top [expr {$band_top + $levels * 1.0}]
    set y [expr {$band_top + 1.0}]
}
set cap_top $y

# risers: met3 at the right, one per net that leaves its channel, at 0.8 um so that the
# power-down nets fit within the area row
set reach [dict create]
dict for {chan nets} $tracks {
    dict for {net track} $nets {dict lappend reach $net [lindex $track 0]}
}
foreach bar $bars {dict lappend reach [lindex $bar 0] [lindex $bar 2]}
set x [expr {$right + 2}]
set risers [dict create]
dict for {net ys} $reach {
    if {[llength $ys] > 1 || $net in $ports} {
        dict set risers $net $x
        set x [expr {$x + 0.8}]
    }
}
dict for {chan nets} $tracks {
    dict for {net track} $nets {
        lassign $track y lo hi
        if {[dict exists $risers $net]} {
            set hi [dict get $risers $net]
            via via2 $hi $y 0.4
        }
        rect metal2 [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
    }
}
foreach bar $bars {
    lassign $bar net x1 y
    set xr [dict get $risers $net]
    rect metal4 $x1 [expr {$y - 0.3}] [expr {$xr + 0.3}] [expr {$y + 0.3}]
    via via3 $xr $y 0.4
}
dict for {net xr} $risers {
    set ys [dict get $reach $net]
    set y1 [expr {min([tcl::mathfunc::min {*}$ys], 1e9) - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $ports} {set y2 [expr {$top + 1.0}]}
    rect metal3 [expr {$xr - 0.2}] $y1 [expr {$xr + 0.2}] $y2
    if {$net in $ports} {
        box [ongrid [expr {$xr - 0.2}]]um [ongrid [expr {$y2 - 0.8}]]um [ongrid [expr {$xr + 0.2}]]um [ongrid $y2]um
        label $net c metal3
        port make
    } elseif {$net in {vbn vbp}} {
        # named but not a port, so that a bench can probe the wells in the extracted netlist
        box [ongrid [expr {$xr - 0.2}]]um [ongrid [expr {$y2 - 0.8}]]um [ongrid [expr {$xr + 0.2}]]um [ongrid $y2]um
        label $net c metal3
    }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "strumdac_amp: %.1f x %.1f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.000025}]]
gds write $out/strumdac_amp.gds

source layout/merged_extraction.tcl
merged_extraction strumdac_amp $out
quit -noprompt
