# Comparator layout: kit device generators in one row, every net on its own Metal4 track.
# Run with the kit's magicrc: magic -dnull -noconsole -rcfile ... layout/comparator.tcl

set out build/layout/magic
file mkdir $out
cd $out
load comparator
tool box
snap internal

# geometry (um)
set gap 2.0          ;# between device boxes, wide enough for unrelated NWell
set packed 0.6       ;# between two resistors, whose guard rings are both VSS
set pitch 0.8        ;# Metal4 track pitch
set line 0.24        ;# Metal3 and Metal4 wire width
set pad 0.32         ;# metal around a via
set cut 0.2          ;# via2 and via3 contact

proc rect {layer x1 y1 x2 y2} {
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

# devices, left to right: name generator parameters terminals
# MOS terminals are D G S B; D, S and G leave upwards, B downwards.
# Resistor terminals are the top end, the bottom end and the guard ring.
set devices {
    XM1  sg13_hv_pmos {w 4 l 1}     {IBC IBC VDDA VDDA}
    XM43 sg13_hv_pmos {w 4 l 1}     {IBN IBC VDDA VDDA}
    XM44 sg13_hv_nmos {w 4 l 4}     {IBN IBN VSS VSS}
    XM45 sg13_hv_nmos {w 4 l 4}     {IBL IBN VSS VSS}
    XM46 sg13_hv_pmos {w 4 l 1}     {IBL IBL VDDA VDDA}
    XM2  sg13_hv_pmos {w 16 l 1}    {TAIL1 IBC VDDA VDDA}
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
    XM6  sg13_hv_pmos {w 24 l 0.6}  {OUT1N INP TAIL1 TAIL1}
    XM7  sg13_hv_pmos {w 24 l 0.6}  {OUT1P INN TAIL1 TAIL1}
    XM8  sg13_hv_pmos {w 24 l 0.6}  {OUT1P INN TAIL1 TAIL1}
    XM9  sg13_hv_pmos {w 24 l 0.6}  {OUT1N INP TAIL1 TAIL1}
    XD2  sg13_hv_pmos {w 24 l 0.6}  {TAIL1 TAIL1 TAIL1 TAIL1}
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
    XM19 sg13_hv_nmos {w 0.5 l 0.6} {SET SETB VSS VSS}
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

# place the row and collect terminals as {net x y direction side}
set terminals {}
set riser {}
set x 0.0
set top 0.0
set bottom 0.0
set previous ""
foreach {name generator parameters nets} $devices {
    if {$generator eq "rppd" && $previous eq "rppd"} {
        set x [expr {$x - $gap + $packed}]
    }
    set previous $generator
    box ${x}um 0um ${x}um 0um
    if {$generator eq "rppd"} {
        magic::gencell sg13g2::rppd $name {*}$parameters guard 1 bar 0
    } else {
        magic::gencell sg13g2::$generator $name {*}$parameters nf 1 guard 1
    }
    select cell $name
    set placed [box values]
    set child [instance list celldef $name]
    load $child
    select top cell
    set own [box values]
    set label {}
    foreach pin {D G S B R1 R2} {
        if {![catch {findlabel $pin}]} {
            set spot [box values]
            dict set label $pin [list [expr {[lindex $spot 0]}] [expr {[lindex $spot 1]}]]
        }
    }
    load comparator
    set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $own 1]}]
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
        lappend terminals [list $high $hx $hy up center] [list $low $lx $ly down center]
        rect metal2 [expr {$hx - 0.11}] [expr {$hy - 0.16}] [expr {$hx + 0.11}] [expr {$hy + 0.5}]
        rect metal2 [expr {$lx - 0.11}] [expr {$ly - 0.5}] [expr {$lx + 0.11}] [expr {$ly + 0.16}]
    } else {
        lassign $nets drain gate source ring
        lassign [at D] ddx ddy
        lassign [at S] sx sy
        lappend terminals [list $drain [expr {$ddx - 0.23}] $ddy up left] [list $source [expr {$sx + 0.23}] $sy up right]

        # the bottom gate contact's Metal2 is lengthened downwards for area
        set gx $bx
        set gy [expr {$by + 0.37}]
        rect metal2 [expr {$gx - 0.11}] [expr {$gy - 0.7}] [expr {$gx + 0.11}] $gy

        # the gate leaves upwards from the top contact, above the diffusion contacts
        set ty [expr {[lindex $placed 3] - ($by - [lindex $placed 1]) - 0.37}]
        rect metal2 [expr {$gx - 0.11}] [expr {$ty - 0.11}] [expr {$gx + 0.11}] [expr {$ty + 0.6}]
        lappend terminals [list $gate $gx [expr {$ty + 0.4}] up center]

        set bx [expr {$ddx - 0.3}]
    }
    set by [expr {$by - 0.12}]
    square metal1 $bx $by 0.4
    via m2contact metal1 metal2 $bx $by
    rect metal2 [expr {$bx - 0.16}] [expr {$by - 0.6}] [expr {$bx + 0.16}] $by
    lappend terminals [list $ring $bx [expr {$by - 0.45}] ring center]
    dict set riser $ring [expr {[lindex $placed 2] + $gap / 2.0}]

    if {$name eq "XM13"} {
        set boundary $x
        set tall $top
        set top 0.0
    }
    set x [expr {[lindex $placed 2] + $gap}]
    set top [expr {max($top, [lindex $placed 3])}]
    set bottom [expr {min($bottom, [lindex $placed 1])}]
}
set short $top

# tracks: above the row for nets that leave upwards, below it for the rest
set up {}
set down {}
foreach terminal $terminals {
    lassign $terminal net tx ty direction
    if {$direction eq "up"} { dict lappend up $net $tx } else { dict lappend down $net $tx }
}
set nets [lsort -unique [concat [dict keys $up] [dict keys $down]]]
set level 0
set tall_level 0
set short_level 0
foreach net $nets {
    set xs {}
    if {[dict exists $up $net]} { set xs [concat $xs [dict get $up $net]] }
    if {[dict exists $down $net]} { set xs [concat $xs [dict get $down $net]] }
    set both [expr {[dict exists $up $net] && [dict exists $down $net]}]
    # a net that leaves both ways rises in the gap after its last guard ring
    if {$both} {
        lappend xs [dict get $riser $net]
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 1.0)}]
    # nets that stay among the short devices on the right run on a lower band
    if {[dict exists $up $net] && [tcl::mathfunc::min {*}[dict get $up $net]] > $boundary} {
        set yup [expr {$short + 2.0 + $short_level * $pitch}]
        incr short_level
    } else {
        set yup [expr {$tall + 2.0 + $tall_level * $pitch}]
        incr tall_level
    }
    set ydown [expr {$bottom - 2.0 - $level * $pitch}]
    dict set track $net up $yup
    dict set track $net down $ydown
    set h [expr {$line / 2.0}]
    if {[dict exists $up $net] || $both} {
        rect metal4 [expr {$low - $pad / 2}] [expr {$yup - $h}] [expr {$high + $pad / 2}] [expr {$yup + $h}]
    }
    if {[dict exists $down $net] || $both} {
        rect metal4 [expr {$low - $pad / 2}] [expr {$ydown - $h}] [expr {$high + $pad / 2}] [expr {$ydown + $h}]
    }
    if {$both} {
        set rx [dict get $riser $net]
        rect metal3 [expr {$rx - $h}] $ydown [expr {$rx + $h}] $yup
        via via3 metal3 metal4 $rx $yup
        via via3 metal3 metal4 $rx $ydown
    }
    incr level
}

# terminals: via2 on the device's Metal2, Metal3 straight to the net's track, via3
set h [expr {$line / 2.0}]
foreach terminal $terminals {
    lassign $terminal net tx ty direction side
    terminal_via $tx $ty $side
    if {$direction eq "up"} {
        set ty2 [dict get $track $net up]
    } else {
        set ty2 [dict get $track $net down]
    }
    rect metal3 [expr {$tx - $h}] [expr {min($ty, $ty2)}] [expr {$tx + $h}] [expr {max($ty, $ty2)}]
    via via3 metal3 metal4 $tx $ty2
}

# every net named on its track, ports in the subcircuit's order
set index 1
foreach net $nets {
    if {[dict exists $up $net]} { set y [dict get $track $net up] } else { set y [dict get $track $net down] }
    set xs [concat {*}[lmap d {up down} {expr {[dict exists [set $d] $net] ? [dict get [set $d] $net] : {}}}]]
    set lx [tcl::mathfunc::min {*}$xs]
    box ${lx}um [expr {$y - 0.1}]um [expr {$lx + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal4
}
foreach net $ports {
    findlabel $net
    port make $index
    incr index
}

select top cell
save comparator
gds write comparator.gds
quit -noprompt
