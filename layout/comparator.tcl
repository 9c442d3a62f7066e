# Comparator layout for the 64 um column slice: kit device generators in rows, mirrored about the slice's axis.
# Run with the kit's magicrc: magic -dnull -noconsole -rcfile ... layout/comparator.tcl

set out build/layout/magic
file mkdir $out
cd $out
load comparator
tool box
snap internal

# geometry (um)
set slice 64.0       ;# the array's column slice
set axis 32.0        ;# mirror axis of the analog rows
set gap 2.0          ;# between device boxes, wide enough for unrelated NWell
set packed 0.6       ;# between two resistors, whose guard rings are both VSS
set pitch 0.8        ;# Metal4 track and Metal5 riser pitch
set clear 2.0        ;# from a row to its nearest track
set line 0.24        ;# Metal3 and Metal5 wire width
set pad 0.32         ;# metal around a via
set cut 0.2          ;# via2, via3 and via4 contact

# a mirrored device is drawn through its mirror line's double x, one upside down through its double y
set mirror ""
set turn ""
proc rect {layer x1 y1 x2 y2} {
    if {$::mirror ne ""} {
        lassign [list [expr {$::mirror - $x2}] [expr {$::mirror - $x1}]] x1 x2
    }
    if {$::turn ne ""} {
        lassign [list [expr {$::turn - $y2}] [expr {$::turn - $y1}]] y1 y2
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via {contact lower upper x y} {
    square $lower $x $y $::pad
    square $upper $x $y $::pad
    square $contact $x $y $::cut
}

# via2 on a device's Metal2; a diffusion strip's pad grows outwards, away from the gate, for area
proc terminal_via {x y side} {
    set left [expr {$side eq "left" ? 0.12 : ($side eq "right" ? 0.34 : 0.11)}]
    set right [expr {$side eq "right" ? 0.12 : ($side eq "left" ? 0.34 : 0.11)}]
    rect metal2 [expr {$x - $left}] [expr {$y - 0.16}] [expr {$x + $right}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    square m3contact $x $y $::cut
}

# devices: name generator parameters terminals
# MOS terminals are D G S B; D, S and G leave upwards, B downwards.
# Resistor terminals are the top end, the bottom end and the guard ring.
set devices {
    XM1  sg13_hv_pmos {w 4 l 1}     {IBC IBC VDDA VDDA}
    XM43 sg13_hv_pmos {w 4 l 1}     {IBN IBC VDDA VDDA}
    XM44 sg13_hv_nmos {w 4 l 4}     {IBN IBN VSS VSS}
    XM45 sg13_hv_nmos {w 4 l 4}     {IBL IBN VSS VSS}
    XM46 sg13_hv_pmos {w 4 l 1}     {IBL IBL VDDA VDDA}
    XM2  sg13_hv_pmos {w 16 l 1}    {TAIL1P IBC VDDA VDDA}
    XM37 sg13_hv_pmos {w 16 l 1}    {TAIL1 IBC VDDA VDDA}
    XR1D rppd         {w 1 l 23.75}  {VSS R1M3 VSS}
    XR2D rppd         {w 1 l 23.75}  {VSS R2M3 VSS}
    XR2C rppd         {w 1 l 23.75}  {R2M2 R2M3 VSS}
    XR1C rppd         {w 1 l 23.75}  {R1M2 R1M3 VSS}
    XR1B rppd         {w 1 l 23.75}  {R1M2 R1M1 VSS}
    XR2B rppd         {w 1 l 23.75}  {R2M2 R2M1 VSS}
    XR2A rppd         {w 1 l 23.75}  {OUT1P R2M1 VSS}
    XR1A rppd         {w 1 l 23.75}  {OUT1N R1M1 VSS}
    XD1  sg13_hv_pmos {w 24 l 0.6}  {TAIL1 TAIL1 TAIL1 TAIL1}
    XM6  sg13_hv_pmos {w 24 l 0.6}  {OUT1N INP TAIL1P TAIL1}
    XM7  sg13_hv_pmos {w 24 l 0.6}  {OUT1P INN TAIL1 TAIL1}
    XM8  sg13_hv_pmos {w 24 l 0.6}  {OUT1P INN TAIL1 TAIL1}
    XM9  sg13_hv_pmos {w 24 l 0.6}  {OUT1N INP TAIL1P TAIL1}
    XD2  sg13_hv_pmos {w 24 l 0.6}  {TAIL1 TAIL1 TAIL1 TAIL1}
    XM47 sg13_hv_pmos {w 40 l 0.4}  {TAIL1 EQ TAIL1P VDDA}
    XM10 sg13_hv_nmos {w 1 l 0.6}   {OUT1P EQ OUT1N VSS}
    XR3D rppd         {w 0.5 l 19.42} {VSS R3M3 VSS}
    XR4D rppd         {w 0.5 l 19.42} {VSS R4M3 VSS}
    XR4C rppd         {w 0.5 l 19.42} {R4M2 R4M3 VSS}
    XR3C rppd         {w 0.5 l 19.42} {R3M2 R3M3 VSS}
    XR3B rppd         {w 0.5 l 19.42} {R3M2 R3M1 VSS}
    XR4B rppd         {w 0.5 l 19.42} {R4M2 R4M1 VSS}
    XR4A rppd         {w 0.5 l 19.42} {OUT2P R4M1 VSS}
    XR3A rppd         {w 0.5 l 19.42} {OUT2N R3M1 VSS}
    XM3  sg13_hv_pmos {w 24 l 1}    {TAIL2 IBL VDDA VDDA}
    XM11 sg13_hv_pmos {w 16 l 0.5}  {OUT2N OUT1P TAIL2 TAIL2}
    XM12 sg13_hv_pmos {w 16 l 0.5}  {OUT2P OUT1N TAIL2 TAIL2}
    XM4  sg13_hv_pmos {w 24 l 1}    {TAIL3 IBL VDDA VDDA}
    XM13 sg13_hv_pmos {w 8 l 0.5}   {DA OUT2P TAIL3 TAIL3}
    XM14 sg13_hv_pmos {w 8 l 0.5}   {DB OUT2N TAIL3 TAIL3}
    XM15 sg13_hv_nmos {w 1 l 0.45}  {DA DA VSS VSS}
    XM16 sg13_hv_nmos {w 1 l 0.45}  {DB DA VSS VSS}
    XM17 sg13_hv_nmos {w 4 l 0.6}   {SETB DB VSS VSS}
    XM5  sg13_hv_pmos {w 6 l 1}     {SETB IBL VDDA VDDA}
    XM38 sg13_hv_pmos {w 6 l 1}     {SETB IBL VDDA VDDA}
    XM33 sg13_hv_nmos {w 1 l 0.6}   {SETB PD VSS VSS}
    XM18 sg13_hv_pmos {w 1 l 0.4}   {SET SETB VDDA VDDA}
    XM19 sg13_hv_nmos {w 2 l 0.6}   {SET SETB VSS VSS}
    XM32 sg13_hv_pmos {w 0.5 l 16}  {SETB SET VDDA VDDA}
    XM20 sg13_hv_pmos {w 2 l 0.4}   {NOR1 SET VDDA VDDA}
    XM22 sg13_hv_nmos {w 0.5 l 0.6} {QB SET VSS VSS}
    XM21 sg13_hv_pmos {w 2 l 0.4}   {QB Q NOR1 VDDA}
    XM39 sg13_hv_nmos {w 4 l 4}     {VSS NOR1 VSS VSS}
    XM23 sg13_hv_nmos {w 0.5 l 0.6} {QB Q VSS VSS}
    XM36 sg13_hv_nmos {w 2 l 4}     {VSS QB VSS VSS}
    XM35 sg13_hv_nmos {w 2 l 4}     {VSS Q VSS VSS}
    XM27 sg13_hv_nmos {w 0.5 l 0.6} {Q QB VSS VSS}
    XM25 sg13_hv_pmos {w 2 l 0.4}   {Q QB NOR2 VDDA}
    XM24 sg13_hv_pmos {w 2 l 0.4}   {NOR2 LRST VDDA VDDA}
    XM40 sg13_hv_nmos {w 4 l 4}     {VSS NOR2 VSS VSS}
    XM26 sg13_hv_nmos {w 0.5 l 0.6} {Q LRST VSS VSS}
    XM28 sg13_hv_pmos {w 2 l 0.4}   {QL Q VDDL VDDL}
    XM29 sg13_hv_nmos {w 1 l 0.6}   {QL Q VSS VSS}
    XM34 sg13_lv_nmos {w 6 l 2}     {VSS QL VSS VSS}
    XM30 sg13_lv_pmos {w 2 l 0.45}  {OUT QL VDDL VDDL}
    XM31 sg13_lv_nmos {w 1 l 0.45}  {OUT QL VSS VSS}
}
set ports {VDDA VDDL INP INN IBC EQ LRST PD OUT VSS}

# floorplan, bottom row first. A row drawn upside down has its terminals in the band below it, so the
# second stage and the input pair face one another across one band, and OUT2, DA and DB stay in it.
set rows {
    up   {XM25 XM24 XM40 XM26 XM28 XM29 XM34 XM30 XM31}
    up   {XM20 XM22 XM21 XM39 XM23 XM36 XM35 XM27}
    up   {XM3 XM4 XM5 XM38 XM33 XM18 XM19 XM32}
    up   {XR3D XR3C XR3B XR3A XM11 XM14 XM15 XM16 XM17 XM13 XM12 XR4A XR4B XR4C XR4D}
    down {XM2 XD1 XM6 XM7 XM47 XM8 XM9 XD2 XM37}
    down {XR2D XR2C XR2B XR2A XM10 XR1A XR1B XR1C XR1D}
    up   {XM1 XM43 XM44 XM45 XM46}
}

# devices drawn as mirror images, so that each row's right half mirrors its left
set flipped {XM13 XM12 XM8 XM9 XD2 XM37}

# Each pair of nets gets mirrored tracks and risers, and the pair sits between two shield tracks,
# so both of its nets have one another and the shield net as neighbours.
set pairs {{INP INN} {OUT1N OUT1P} {OUT2N OUT2P} {TAIL1P TAIL1}}
set shield VDDA

foreach {name generator parameters nets} $devices {
    dict set device $name [list $generator $parameters $nets]
}

# nets of each row's two track bands, the one above it (up) and the one below it (down)
proc band_nets {row orientation direction} {
    if {$orientation eq "down"} {
        set direction [expr {$direction eq "up" ? "down" : "up"}]
    }
    set found {}
    foreach name $row {
        lassign [dict get $::device $name] generator parameters nets
        if {$generator eq "rppd"} {
            lassign $nets high low ring
            set own [expr {$direction eq "up" ? [list $high] : [list $low $ring]}]
        } else {
            lassign $nets drain gate source ring
            set own [expr {$direction eq "up" ? [list $drain $gate $source] : [list $ring]}]
        }
        foreach net $own {
            if {$net ni $found} { lappend found $net }
        }
    }
    return $found
}

# a band's tracks from the row outwards: plain nets, then the pairs between shields
proc band_tracks {nets} {
    set plain [lsort $nets]
    set grouped {}
    foreach pair $::pairs {
        lassign $pair first second
        if {$first in $nets && $second in $nets} {
            lappend grouped $pair
            set plain [lsearch -all -inline -not -exact $plain $first]
            set plain [lsearch -all -inline -not -exact $plain $second]
        }
    }
    set tracks $plain
    if {[llength $grouped] > 0} {
        if {$::shield in $tracks} {
            set tracks [lsearch -all -inline -not -exact $tracks $::shield]
        }
        lappend tracks $::shield
        foreach pair $grouped {
            lappend tracks {*}$pair $::shield
        }
    }
    return $tracks
}

set band {}
set index 0
foreach {orientation row} $rows {
    dict set band $index up [band_tracks [band_nets $row $orientation up]]
    dict set band $index down [band_tracks [band_nets $row $orientation down]]
    incr index
}

# place the rows and collect terminals as {net x y row direction side}
set terminals {}
set y 0.0
set index 0
set widest 0.0
foreach {orientation row} $rows {
    if {$index > 0} {
        set below [llength [dict get $band [expr {$index - 1}] up]]
        set above [llength [dict get $band $index down]]
        set y [expr {$top + 2 * $clear + ($below + $above) * $pitch + 1.0}]
    }

    # The row's width and heights first, from a trial placement, so that it can be centred on the axis
    # and its devices aligned at their terminals' side. Short devices then reach the band over a short
    # wire, and only their guard rings, which are quiet nets, run the row's height.
    set span 0.0
    set floor 1e9
    set ceiling -1e9
    set previous ""
    foreach name $row {
        lassign [dict get $device $name] generator parameters nets
        if {$generator eq "rppd" && $previous eq "rppd"} {
            set span [expr {$span - $gap + $packed}]
        }
        set previous $generator
        box ${span}um ${y}um ${span}um ${y}um
        if {$generator eq "rppd"} {
            magic::gencell sg13g2::rppd trial_$name {*}$parameters guard 1 bar 0
        } else {
            magic::gencell sg13g2::$generator trial_$name {*}$parameters nf 1 guard 1
        }
        select cell trial_$name
        set placed [box values]
        set span [expr {[lindex $placed 2] + $gap}]
        dict set underside $name [expr {[lindex $placed 1] - $y}]
        dict set topside $name [expr {[lindex $placed 3] - $y}]
        set floor [expr {min($floor, [dict get $underside $name])}]
        set ceiling [expr {max($ceiling, [dict get $topside $name])}]
        delete
    }
    set width [expr {$span - $gap}]
    if {$width > $slice - 4.0} {
        error "row $index is $width um wide, more than the slice allows"
    }
    set widest [expr {max($widest, $width)}]
    puts "row $index: $width um wide"
    set x [expr {$axis - $width / 2.0}]

    set top -1e9
    set bottom 1e9
    set previous ""
    foreach name $row {
        lassign [dict get $device $name] generator parameters nets
        if {$generator eq "rppd" && $previous eq "rppd"} {
            set x [expr {$x - $gap + $packed}]
        }
        set previous $generator
        if {$orientation eq "up"} {
            set level [expr {$y + $ceiling - [dict get $topside $name]}]
        } else {
            set level [expr {$y + $floor - [dict get $underside $name]}]
        }
        box ${x}um ${level}um ${x}um ${level}um
        if {$generator eq "rppd"} {
            magic::gencell sg13g2::rppd $name {*}$parameters guard 1 bar 0
        } else {
            magic::gencell sg13g2::$generator $name {*}$parameters nf 1 guard 1
        }
        select cell $name
        if {$name in $flipped} {
            sideways
        }
        if {$orientation eq "down"} {
            upsidedown
        }
        set placed [box values]
        set mirror [expr {$name in $flipped ? [lindex $placed 0] + [lindex $placed 2] : ""}]
        set turn [expr {$orientation eq "down" ? [lindex $placed 1] + [lindex $placed 3] : ""}]
        set child [instance list celldef $name]
        load $child
        select top cell
        set own [box values]
        set label {}
        foreach pin {D G S B R1 R2} {
            if {![catch {findlabel $pin}]} {
                set spot [box values]
                dict set label $pin [list [lindex $spot 0] [lindex $spot 1]]
            }
        }
        load comparator
        set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
        set dy [expr {[lindex $placed 1] - [lindex $own 1]}]
        proc terminal {net x y index direction side} {
            if {$::mirror ne ""} {
                set x [expr {$::mirror - $x}]
                set side [string map {left right right left} $side]
            }
            if {$::turn ne ""} {
                set y [expr {$::turn - $y}]
                set direction [expr {$direction eq "up" ? "down" : "up"}]
            }
            lappend ::terminals [list $net $x $y $index $direction $side]
        }
        proc at {pin} {
            upvar label label dx dx dy dy
            lassign [dict get $label $pin] px py
            return [list [expr {$px + $dx}] [expr {$py + $dy}]]
        }

        # the guard ring is reached at its bottom bar, outside the gate contact
        lassign [at B] bx by
        if {$generator eq "rppd"} {
            set bx [expr {$bx - [dict get $parameters w] / 2.0 - 0.4}]
            lassign $nets high low ring
            lassign [at R1] hx hy
            lassign [at R2] lx ly
            terminal $high $hx $hy $index up center
            terminal $low $lx $ly $index down center
            rect metal2 [expr {$hx - 0.11}] [expr {$hy - 0.16}] [expr {$hx + 0.11}] [expr {$hy + 0.5}]
            rect metal2 [expr {$lx - 0.11}] [expr {$ly - 0.5}] [expr {$lx + 0.11}] [expr {$ly + 0.16}]
        } else {
            lassign $nets drain gate source ring
            lassign [at D] ddx ddy
            lassign [at S] sx sy
            terminal $drain [expr {$ddx - 0.23}] $ddy $index up left
            terminal $source [expr {$sx + 0.23}] $sy $index up right

            # the bottom gate contact's Metal2 is lengthened downwards for area
            set gx $bx
            set gy [expr {$by + 0.37}]
            rect metal2 [expr {$gx - 0.11}] [expr {$gy - 0.7}] [expr {$gx + 0.11}] $gy

            # the gate leaves upwards from the top contact, above the diffusion contacts
            set ty [expr {[lindex $placed 3] - ($by - [lindex $placed 1]) - 0.37}]
            rect metal2 [expr {$gx - 0.11}] [expr {$ty - 0.11}] [expr {$gx + 0.11}] [expr {$ty + 0.6}]
            terminal $gate $gx [expr {$ty + 0.4}] $index up center

            set bx [expr {$ddx - 0.3}]
        }
        set by [expr {$by - 0.12}]
        square metal1 $bx $by 0.4
        via m2contact metal1 metal2 $bx $by
        rect metal2 [expr {$bx - 0.16}] [expr {$by - 0.6}] [expr {$bx + 0.16}] $by
        terminal $ring $bx [expr {$by - 0.45}] $index down center

        set mirror ""
        set turn ""
        set x [expr {[lindex $placed 2] + $gap}]
        set top [expr {max($top, [lindex $placed 3])}]
        set bottom [expr {min($bottom, [lindex $placed 1])}]
    }

    # track heights of the band below this row and the band above the row before it
    set tracks [dict get $band $index down]
    for {set level 0} {$level < [llength $tracks]} {incr level} {
        dict set band $index down_y $level [expr {$bottom - $clear - $level * $pitch}]
    }
    if {$index > 0} {
        set lowest [expr {$bottom - $clear - ([llength $tracks] - 1) * $pitch}]
        set previous [expr {$index - 1}]
        set count [llength [dict get $band $previous up]]
        if {[llength $tracks] > 0 && $count > 0 &&
            $lowest - [dict get $band $previous up_y [expr {$count - 1}]] < $pitch} {
            error "the bands between rows [expr {$index - 1}] and $index overlap"
        }
    }
    set tracks [dict get $band $index up]
    for {set level 0} {$level < [llength $tracks]} {incr level} {
        dict set band $index up_y $level [expr {$top + $clear + $level * $pitch}]
    }
    incr index
}

# every net's tracks as {row direction level y}, and the terminals' x on each track
set track {}
dict for {index sides} $band {
    foreach direction {up down} {
        set level 0
        foreach net [dict get $sides $direction] {
            dict lappend track $net [list $index $direction $level [dict get $sides ${direction}_y $level]]
            incr level
        }
    }
}
foreach terminal $terminals {
    lassign $terminal net tx ty index direction
    dict lappend reach $net,$index,$direction $tx
}

# Metal5 risers join a net's tracks in different bands, on a grid about the axis and as near as possible
# to the net's terminals. A pair's risers come first, as mirror images, with two free slots on each side
# of each, because a riser beside another one for the whole height would couple to it by several fF.
set partner {}
foreach pair $pairs {
    lassign $pair first second
    dict set partner $first $second
    dict set partner $second $first
}
set half [expr {int(($slice / 2.0 - 3.0) / $pitch)}]
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
proc terminal_xs {net} {
    set xs {}
    foreach key [dict keys $::reach $net,*] { lappend xs {*}[dict get $::reach $key] }
    return $xs
}
set risers {}
set taken {}
proc span {net} {
    set ys [lmap place [dict get $::track $net] {lindex $place 3}]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 3.0}] [expr {[tcl::mathfunc::max {*}$ys] + 3.0}]]
}
proc free {k low high} {
    foreach used [lsearch -all -inline -index 0 $::taken $k] {
        lassign $used slot bottom top
        if {$low < $top && $high > $bottom} { return 0 }
    }
    return 1
}
set order {}
foreach pair $pairs {
    lassign $pair first second
    if {[dict exists $track $first] && [dict exists $track $second] &&
        ([llength [dict get $track $first]] > 1 || [llength [dict get $track $second]] > 1)} {
        lappend order $first
    }
}
foreach net [lsort [dict keys $track]] {
    if {$net ni $order} { lappend order $net }
}
foreach net $order {
    if {[llength [dict get $track $net]] < 2 || [dict exists $risers $net]} {
        continue
    }
    set want [expr {([mean [terminal_xs $net]] - $axis) / $pitch}]
    set mirrored [expr {[dict exists $partner $net] && [dict exists $track [dict get $partner $net]]}]
    lassign [span $net] low high
    if {$mirrored} {
        lassign [span [dict get $partner $net]] other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
    }
    set best ""
    for {set k -$half} {$k <= $half} {incr k} {
        if {![free $k $low $high]} { continue }
        if {$mirrored && ($k == 0 || ![free [expr {-$k}] $low $high])} { continue }
        if {$best eq "" || abs($k - $want) < abs($best - $want)} { set best $k }
    }
    if {$best eq ""} { error "no riser slot left for $net" }
    dict set risers $net [expr {$axis + $best * $pitch}]
    lappend taken [list $best $low $high]
    if {$mirrored} {
        dict set risers [dict get $partner $net] [expr {$axis - $best * $pitch}]
        foreach k [list $best [expr {-$best}]] {
            for {set near [expr {$k - 2}]} {$near <= $k + 2} {incr near} { lappend taken [list $near $low $high] }
        }
    }
}

# each track's extent: its terminals and riser; a pair's two tracks take the union of one and the other's image
proc extent {net index direction} {
    set xs {}
    if {[dict exists $::reach $net,$index,$direction]} { set xs [dict get $::reach $net,$index,$direction] }
    if {[dict exists $::risers $net]} { lappend xs [dict get $::risers $net] }
    if {[llength $xs] == 0} { return {} }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set h [expr {$line / 2.0}]
dict for {net places} $track {
    foreach place $places {
        lassign $place index direction level ty
        set own [extent $net $index $direction]
        if {[dict exists $partner $net] && [dict get $partner $net] in [dict get $band $index $direction]} {
            lassign [extent [dict get $partner $net] $index $direction] low high
            set images [list [expr {2 * $axis - $high}] [expr {2 * $axis - $low}]]
            set own [list [expr {min([lindex $own 0], [lindex $images 0])}] [expr {max([lindex $own 1], [lindex $images 1])}]]
        }
        lassign $own low high
        dict set extents $net,$index,$direction,$level [list $low $high]
    }
}

# a shield track covers the pairs beside it
dict for {net places} $track {
    foreach place $places {
        lassign $place index direction level ty
        set names [dict get $band $index $direction]
        if {$net ne $shield || [lindex $names $level] ne $shield} { continue }
        set xs [dict get $extents $net,$index,$direction,$level]
        foreach neighbour [list [expr {$level - 1}] [expr {$level + 1}]] {
            if {$neighbour < 0 || $neighbour >= [llength $names]} { continue }
            set other [lindex $names $neighbour]
            if {$other eq $shield || $other eq ""} { continue }
            lappend xs {*}[dict get $extents $other,$index,$direction,$neighbour]
        }
        dict set extents $net,$index,$direction,$level [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# Metal4 tracks, as wide as a via's pad to leave no notch between two vias close together
set t [expr {$pad / 2.0}]
dict for {net places} $track {
    foreach place $places {
        lassign $place index direction level ty
        lassign [dict get $extents $net,$index,$direction,$level] low high
        if {$low eq ""} { error "track of $net in row $index $direction has nothing to join" }
        set high [expr {max($high, $low + 1.0)}]
        rect metal4 [expr {$low - $t}] [expr {$ty - $t}] [expr {$high + $t}] [expr {$ty + $t}]
    }
}

# Metal5 risers with a via4 on each of the net's tracks
dict for {net rx} $risers {
    set ys [lmap place [dict get $track $net] {lindex $place 3}]

    # a pair's net with one track keeps its partner's mirrored place on the track, but no riser
    if {[llength $ys] < 2} { continue }
    rect metal5 [expr {$rx - $h}] [tcl::mathfunc::min {*}$ys] [expr {$rx + $h}] [tcl::mathfunc::max {*}$ys]
    foreach ty $ys {
        via via4 metal4 metal5 $rx $ty
    }
}

# terminals: via2 on the device's Metal2, Metal3 straight to the net's track in its band, via3
foreach terminal $terminals {
    lassign $terminal net tx ty index direction side
    terminal_via $tx $ty $side
    set names [dict get $band $index $direction]
    set level [lsearch -exact $names $net]
    set ty2 [dict get $band $index ${direction}_y $level]

    # both nets of a pair run up to the farther of their two tracks, so their terminals' wires are equal
    set end $ty2
    if {[dict exists $partner $net] && [dict get $partner $net] in $names} {
        set other [lsearch -exact $names [dict get $partner $net]]
        set end [dict get $band $index ${direction}_y [expr {max($level, $other)}]]
    }
    rect metal3 [expr {$tx - $h}] [expr {min($ty, $end)}] [expr {$tx + $h}] [expr {max($ty, $end)}]
    via via3 metal3 metal4 $tx $ty2
}

# every net named on its first track, ports in the subcircuit's order
dict for {net places} $track {
    lassign [lindex $places 0] index direction level ty
    lassign [dict get $extents $net,$index,$direction,$level] low high
    box ${low}um [expr {$ty - 0.1}]um [expr {$low + 0.2}]um [expr {$ty + 0.1}]um
    label $net c metal4
}
set index 1
foreach net $ports {
    findlabel $net
    port make $index
    incr index
}

select top cell
save comparator
gds write comparator.gds
quit -noprompt
