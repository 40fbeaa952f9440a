# DEVICE TABLES
# A row is a kind (n or p), its rail, and its devices from left to right, each
# as {w l left gate right} in um. The generator puts the drain on the left and
# the source on the right, and LVS may swap them. Rows are stacked bottom up.

proc chain {w l gate first inner last count} {
    set devices {}
    for {set i 1} {$i <= $count} {incr i} {
        set left [expr {$i == 1 ? $first : "$inner[expr {$i - 1}]"}]
        set right [expr {$i == $count ? $last : "$inner$i"}]
        lappend devices [list $w $l $left $gate $right]
    }
    return $devices
}

proc flipped {devices} {
    set result {}
    foreach device [lreverse $devices] {
        lassign $device w l left gate right
        lappend result [list $w $l $right $gate $left]
    }
    return $result
}

proc dummy {w l rail} { return [list $w $l $rail $rail $rail] }

set ports {VDDR VDDI VSS VB VBN VBP VBPG VBC VBPI VBPIG C4B C3B C2B C1B C0B DONE DONEB IOUT_CAL IOUT PDB}

# V_B row: gate diode, refloop triode strings and MR, one orientation
set rows {}
lappend rows [list n VSS [concat \
    [list [dummy 0.15 10 VSS]] \
    [chain 0.15 10 VB VB rf_b rf_xr 4] \
    [chain 0.15 10 VB rf_xr rf_r VSS 4] \
    [flipped [chain 0.15 10 VB rf_xr rf_s VSS 4]] \
    [flipped [chain 0.15 10 VB VB rf_c rf_xr 4]] \
    [chain 0.15 10 VB rf_xr rf_t VSS 4] \
    [flipped [chain 0.15 10 VB rf_xr rf_u VSS 4]] \
    [chain 0.15 10 VB is_x is_r VSS 6] \
    [list [dummy 0.15 10 VSS]]]]

# cascode bias diode, ladder, NMOS cascodes
# The ladder's short device is four chains of four 1u/0.3u units, each chain
# flipped against its neighbour, so that neighbours meet at a VSR or VSS end.
lappend rows [list n VSS [concat \
    [chain 0.15 10 VB VBC rf_e VSS 10] \
    {{2 10 ld_vg ld_vg VSR}} \
    [chain 1 0.3 ld_vg VSR ld_na VSS 4] \
    [flipped [chain 1 0.3 ld_vg VSR ld_nb VSS 4]] \
    [chain 1 0.3 ld_vg VSR ld_nc VSS 4] \
    [flipped [chain 1 0.3 ld_vg VSR ld_nd VSS 4]] \
    {{12 4 VBP VB rf_n2} {12 4 VBPI VB is_m2}}]]

# refloop pair, N1's four units in the middle of the eight N2 units, VBN
# capacitors outside
# N1's middle node joins its two upper and two lower units. Only one of its
# joints is a shared diffusion, so that the node keeps a channel track.
set n2 {2 8 rf_n2 VBN rf_xr}
set cn {4 8 VSS VBN VSS}
set n1 {{2 8 rf_n1 VBN VBN} {2 8 VBN VBN rf_n1} {2 8 rf_n1 VBN VSS} {2 8 VSS VBN rf_n1}}
lappend rows [list n VSS [concat [list $cn [dummy 2 8 VSS] $n2 $n2 $n2 $n2] $n1 \
    [list $n2 $n2 $n2 $n2 [dummy 2 8 VSS] $cn]]]

# isrc pair, M1 in the middle of the four M2 units
set m2 {1 8 is_m2 is_g1 is_x}
lappend rows [list n VSS [list [dummy 1 8 VSS] $m2 $m2 {1 8 is_g1 is_g1 VSR} $m2 $m2 [dummy 1 8 VSS]]]

# refloop and ladder mirrors, the VBP clamp
lappend rows [list p VDDR [list [dummy 2 10 VDDR] \
    {2 10 rf_pca VBPG VDDR} {2 10 rf_pa VBPG VDDR} {2 10 rf_pcb VBPG VDDR} \
    {2 10 rf_pb VBP VDDR} {2 10 rf_pcc VBPG VDDR} \
    {2 10 ld_p1 VBPG VDDR} {2 10 ld_p2 VBPG VDDR} [dummy 2 10 VDDR] \
    {0.15 5 VBP PDB VDDR}]]

# their cascodes, the VBC diode stack and the VBC clamp
lappend rows [list p VDDR [concat \
    {{2 10 VB VBC rf_pca} {2 10 VBN VBC rf_pa} {2 10 VB VBC rf_pcb}} \
    {{2 10 VBP VBC rf_pb} {2 10 VB VBC rf_pcc}} \
    {{2 10 ld_vg VBC ld_p1} {2 10 ld_vg VBC ld_p2}} \
    [chain 0.5 10 VBC VBC rf_d VDDR 4] \
    {{0.15 5 VBC PDB VDDR}}]]

# output steering, output cascodes, isrc loop cascodes, the VBPI clamp
# The switches on DONE and DONEB sit at the left end of the row, so that their
# gate tracks stop short of the VBC risers. At the right end DONE coupled
# 0.5 fF into VBC, and I_OUT dipped 0.25% after DONE instead of 0.1%.
set cascodes {{4 1 is_cbase VBC is_cout}}
foreach leg {4 3 2 1 0} { lappend cascodes [list 2 1 is_c$leg VBC is_cout] }
lappend cascodes {2 1 is_ch VBC is_chalf}
lappend rows [list p VDDI [concat \
    {{1 0.13 IOUT_CAL DONE is_cout} {1 0.13 is_cout DONEB IOUT} {1 0.13 VSS DONE is_chalf} {1 0.13 is_chalf DONEB IOUT}} \
    [lreverse $cascodes] \
    {{10 2 is_g1 VBC is_g1c} {10 2 VBPI VBC is_vbpic}} \
    {{0.15 5 VBPI PDB VDDI}}]]

# leg switches, two in series
set switches [chain 0.3 2 VSS is_cbase is_wbase is_ubase 2]
foreach leg {4 3 2 1 0} {
    set switches [concat $switches [chain 0.15 4 C${leg}B is_c$leg is_w$leg is_u$leg 2]]
}
set switches [concat $switches [chain 0.3 2 VSS is_ch is_wh is_uh 2]]
lappend rows [list p VDDI $switches]

# Unit array of the output mirror, 1u wide: group, count, length, left, gate, right
set unit_groups {
    p1   13  5 VDDI  VBPIG is_g1c
    p2    9  5 VDDI  VBPI  is_vbpic
    base 28  5 VDDI  VBPIG is_ubase
    b0    1 10 VDDI  VBPIG is_u0
    b1    2 10 VDDI  VBPIG is_u1
    b2    4 10 VDDI  VBPIG is_u2
    b3    8 10 VDDI  VBPIG is_u3
    b4   16 10 VDDI  VBPIG is_u4
    ha    1 10 VDDI  VBPIG is_h1
    hb    1 10 is_h1 VBPIG is_uh
}

# Every row has the same columns, mirrored about the middle one, so that the
# map of each unit length is centred on the array's centre.
set unit_columns {5 10 5 10 5 5 10 5 5 10 5 10 5}
set unit_rows 7
set unit_pitch {9.0 9.0}

# GEOMETRY
set gap 0.6
set pitch 0.6
set wire 0.2
set cut 0.3

# COMMON CENTROID MAP
# Units sit in pairs mirrored through the centre. An odd unit goes to the centre
# or shares a mixed pair with another group's odd unit. Pairs are handed out
# from the centre outwards in a smooth weighted round robin, so every group is
# spread over all radii and dummies fill the outermost pairs.
proc centroid_map {groups rows cols dx dy} {
    set size [expr {$rows * $cols}]
    set odd {}
    set total 0
    foreach {name count left gate right} $groups {
        incr total $count
        set pairs($name) [expr {$count / 2}]
        if {$count % 2} { lappend odd [list $count $name] }
    }
    if {$total > $size} { error "unit array: $total units on a $rows x $cols grid" }
    set odd [lmap entry [lsort -integer -index 0 $odd] {lindex $entry 1}]

    set order {}
    for {set index 0} {$index < $size} {incr index} {
        set mirror [expr {$size - 1 - $index}]
        if {$index > $mirror} continue
        set x [expr {($index % $cols - ($cols - 1) / 2.0) * $dx}]
        set y [expr {($index / $cols - ($rows - 1) / 2.0) * $dy}]
        lappend order [list [expr {$x * $x + $y * $y}] [expr {atan2($y, $x)}] $index $mirror]
    }
    set order [lsort -real -index 1 $order]
    set order [lsort -real -index 0 $order]

    set map [lrepeat $size dummy]
    if {[lindex $order 0 2] == [lindex $order 0 3]} {
        set centre [lindex $order 0 2]
        set order [lrange $order 1 end]
        if {[llength $odd]} {
            lset map $centre [lindex $odd 0]
            set odd [lrange $odd 1 end]
        }
    }
    if {[llength $odd] % 2} { lappend odd dummy }
    foreach {first second} $odd {
        lassign [lindex $order 0] radius angle index mirror
        lset map $index $first
        lset map $mirror $second
        set order [lrange $order 1 end]
    }

    set weight 0
    foreach name [array names pairs] { incr weight $pairs($name); set credit($name) 0 }
    foreach entry [lrange $order 0 [expr {$weight - 1}]] {
        set best ""
        foreach name [lsort [array names pairs]] {
            incr credit($name) $pairs($name)
            if {$best eq "" || $credit($name) > $credit($best)} { set best $name }
        }
        incr credit($best) -$weight
        lset map [lindex $entry 2] $best
        lset map [lindex $entry 3] $best
    }
    return $map
}

# Unit rows, one map for each unit length, with a ring of dummies
foreach length {5 10} {
    set groups {}
    foreach {name count unit_length left gate right} $unit_groups {
        if {$unit_length == $length} { lappend groups $name $count $left $gate $right }
    }
    set columns($length) [llength [lsearch -all $unit_columns $length]]
    set map($length) [centroid_map $groups $unit_rows $columns($length) {*}$unit_pitch]
}
foreach {name count length left gate right} $unit_groups { set unit($name) [list 1 $length $left $gate $right] }
for {set row -1} {$row <= $unit_rows} {incr row} {
    set devices [list [dummy 1 5 VDDI]]
    set column [dict create 5 0 10 0]
    foreach length $unit_columns {
        set name dummy
        if {$row >= 0 && $row < $unit_rows} {
            set name [lindex $map($length) [expr {$row * $columns($length) + [dict get $column $length]}]]
        }
        lappend devices [expr {$name eq "dummy" ? [dummy 1 $length VDDI] : $unit($name)}]
        dict incr column $length
    }
    lappend devices [dummy 1 5 VDDI]
    lappend rows [list p VDDI $devices]
}

# DRAWING HELPERS
proc r5 {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}

proc via {layer x y} {
    global cut
    set half [expr {$cut / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generated cell for each size; its outline and terminals are read back.
# The gate contact sits 0.08 um further out than the generator's default,
# because on a 0.15 um device its Metal1 came 0.16 um from the diffusion
# contact's corner (M1.b).
proc device_cell {kind w l} {
    global cells
    set key "$kind $w $l"
    if {![info exists cells($key)]} {
        box -500um -500um -500um -500um
        magic::gencell sg13g2::sg13_lv_${kind}mos probe w $w l $l nf 1 m 1 guard 0 botc 0 \
            gate_to_polycont 0.3
        set def [instance list celldef probe]
        select cell probe
        delete
        load $def
        select top cell
        set info [list $def [box values]]
        foreach terminal {D G S} {
            findlabel $terminal
            lassign [box values] x y
            lappend info $x $y
        }
        load pienar_core
        set cells($key) $info
    }
    return $cells($key)
}

drc off
snap internal
cellname create pienar_core
load pienar_core

# PLACEMENT
# Terminals are collected per channel. Channel "s" of a row lies below it and
# takes sources and drains, channel "g" lies above its tap and takes gates.
set x0 0.0
foreach row $rows { foreach device [lindex $row 2] { device_cell [lindex $row 0] {*}[lrange $device 0 1] } }

set count_net [dict create]
set row_index 0
foreach row $rows {
    lassign $row kind rail devices
    set previous ""
    set index 0
    foreach device $devices {
        lassign $device w l left gate right
        foreach net [list $left $gate $right] { dict incr count_net $net }
        if {$previous ne "" && [lrange $previous 0 1] eq [list $w $l] && [lindex $previous 4] eq $left} {
            lappend jumpers($row_index) $index
            dict incr count_net $left -2
        }
        set previous $device
        incr index
    }
    incr row_index
}

# In the steering row's channel IOUT_CAL runs between the supply tracks and
# VBPI last, beside its own static cascode node. Beside VBPI, IOUT_CAL's
# 2.4 fF came back on INT multiplied by the mirror ratio, about 15 fF at the
# held code, and a leg node beside VBPI kicks the mirror at each code step.
proc shielded {nets} {
    if {"IOUT_CAL" ni $nets} { return $nets }
    set first {}
    foreach net {IOUT VSS IOUT_CAL VDDI} { if {$net in $nets} { lappend first $net } }
    set rest {}
    foreach net $nets { if {$net ni $first && $net ne "VBPI"} { lappend rest $net } }
    if {"VBPI" in $nets} { lappend rest VBPI }
    return [concat $first $rest]
}

# Channel nets
set row_index 0
foreach row $rows {
    lassign $row kind rail devices
    set snets {}
    set gnets [list $rail]
    foreach device $devices {
        lassign $device w l left gate right
        foreach net [list $left $right] {
            if {[dict get $count_net $net] > 0} { lappend snets $net }
        }
        lappend gnets $gate
    }
    set channel_nets($row_index,s) [shielded [lsort -unique $snets]]
    set channel_nets($row_index,g) [lsort -unique $gnets]
    incr row_index
}

# Trunks on the left for nets in more than one channel, and for every port
set channels_of [dict create]
foreach key [array names channel_nets] {
    foreach net $channel_nets($key) { dict lappend channels_of $net $key }
}
set trunks $ports
foreach net [lsort [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] > 1 && $net ni $trunks} { lappend trunks $net }
}
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {1.0 + $index * $pitch}]
    incr index
}
set x0 [expr {1.0 + [llength $trunks] * $pitch + 2.0}]

set y 0.0
set previous_rail ""
set row_index 0
foreach row $rows {
    lassign $row kind rail devices
    if {$previous_rail ne "" && $previous_rail ne $rail} { set y [expr {$y + 2.0}] }
    set previous_rail $rail

    # source and drain channel
    set index 0
    foreach net $channel_nets($row_index,s) {
        set track_y($row_index,s,$net) [expr {$y + 0.5 + $index * $pitch}]
        incr index
    }
    set y_device [expr {$y + 0.5 + $index * $pitch + 0.6}]

    # devices
    set x $x0
    set top $y_device
    set index 0
    foreach device $devices {
        lassign $device w l left gate right
        lassign [device_cell $kind $w $l] def bounds dx dy gx gy sx sy
        lassign $bounds bx1 by1 bx2 by2
        box [r5 $x]um [r5 $y_device]um [r5 $x]um [r5 $y_device]um
        getcell $def
        set ox [expr {$x - $bx1}]
        set oy [expr {$y_device - $by1}]
        lappend terminals($row_index,s) [list $left [expr {$ox + $dx}] [expr {$oy + $dy}]]
        lappend terminals($row_index,s) [list $right [expr {$ox + $sx}] [expr {$oy + $sy}]]
        lappend terminals($row_index,g) [list $gate [expr {$ox + $gx}] [expr {$oy + $gy}]]
        set edge($row_index,$index) [list [expr {$ox + $dx}] [expr {$ox + $sx}] [expr {$oy + $sy}]]
        set top [expr {max($top, $y_device + $by2 - $by1)}]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
        incr index
    }
    set x_end [expr {$x - $gap}]
    set row_end($row_index) $x_end

    # Shared diffusion nets of neighbours in a chain are joined on Metal1.
    if {[info exists jumpers($row_index)]} {
        foreach index $jumpers($row_index) {
            lassign $edge($row_index,[expr {$index - 1}]) d1 s1 jy
            lassign $edge($row_index,$index) d2 s2
            rect m1 $s1 [expr {$jy - 0.1}] $d2 [expr {$jy + 0.1}]
        }
    }

    # tap strip, and the well of a PMOS row
    set tap_y [expr {$top + 0.7}]
    set tap_x [expr {$x0 - 1.0}]
    if {$kind eq "n"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff [expr {$x0 - 0.6}] [expr {$tap_y - 0.25}] $x_end [expr {$tap_y + 0.25}]
    rect $contact [expr {$x0 - 0.5}] [expr {$tap_y - 0.15}] [expr {$x_end - 0.1}] [expr {$tap_y + 0.15}]
    rect m1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.15}] $x_end [expr {$tap_y + 0.15}]
    via via1 $tap_x $tap_y
    lappend terminals($row_index,g) [list $rail $tap_x $tap_y]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 1.6}] [expr {$y_device - 0.1}] [expr {$x_end + 0.5}] [expr {$tap_y + 0.75}]
    }

    # gate channel
    set y [expr {$tap_y + 1.0}]
    set index 0
    foreach net $channel_nets($row_index,g) {
        set track_y($row_index,g,$net) [expr {$y + $index * $pitch}]
        incr index
    }
    set y [expr {$y + $index * $pitch + 0.6}]
    incr row_index
}

# WIRING
# Sources and drains drop on Metal2 to their Metal3 track below the row, gates
# and taps rise to theirs above it. Metal4 trunks on the left join the tracks.
foreach key [array names terminals] {
    lassign [split $key ,] row_index side
    foreach terminal $terminals($key) {
        lassign $terminal net x ty
        set half [expr {$wire / 2}]
        if {$side eq "s"} {
            rect m1 [expr {$x - $half}] [expr {$ty - 0.8}] [expr {$x + $half}] $ty
            rect m2 [expr {$x - $half}] [expr {$ty - 0.8}] [expr {$x + $half}] $ty
            if {![info exists track_y($row_index,$side,$net)]} continue
            set yt $track_y($row_index,$side,$net)
            rect m2 [expr {$x - $half}] [expr {$yt - 0.15}] [expr {$x + $half}] $ty
        } else {
            set yt $track_y($row_index,$side,$net)
            rect m2 [expr {$x - $half}] $ty [expr {$x + $half}] [expr {$yt + 0.15}]
        }
        via via2 $x $yt
        lappend track_span($row_index,$side,$net) $x
    }
}

foreach key [array names track_y] {
    lassign [split $key ,] row_index side net
    set yt $track_y($key)
    set xs $track_span($key)
    set half [expr {$wire / 2}]
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via via3 $trunk_x($net) $yt
        lappend trunk_span($net) $yt
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$yt - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yt + $half}]
}

foreach net $trunks {
    set x $trunk_x($net)
    set half [expr {$wire / 2}]
    set ys $trunk_span($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 1.0)}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# PORTS
foreach net $ports {
    set x $trunk_x($net)
    set yb [expr {[tcl::mathfunc::min {*}$trunk_span($net)] - 0.15}]
    box [r5 [expr {$x - 0.1}]]um [r5 $yb]um [r5 [expr {$x + 0.1}]]um [r5 [expr {$yb + 0.3}]]um
    label $net c m4
    port make
}

# VIEWS
select top cell
puts "pienar_core: [box values] um"
gds write pienar_core.gds
puts "CIF feedback: [feedback count]"
quit -noprompt
