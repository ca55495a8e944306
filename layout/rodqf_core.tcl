# RODQF biquad core, drawn from the kit's device generators

drc off
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) rodqf_core
edit

# Every device is a single finger with its own guard ring, its gate contact
# on one side and its source and drain strips on the other. Devices sit in
# rows of one polarity, centred on a fixed pitch, with the rings 0.3 um or
# more apart so that the implants and the n-wells of neighbours merge. A row
# may be flipped, so that its sources and drains face down.
#
# Between two rows lies a channel of metal2 tracks, reached from the devices
# by metal1 straps. The lower row's tracks sit in the lower half, the upper
# row's in the upper half. A net that lives only in one channel (the source
# node of a slice, between its finger and its unit) is a short segment in the
# middle of the channel. Shared nets end on metal3 spines at the left, and
# other nets on short spines at the right of their block.

proc u {x} {expr {int(round($x / 0.005))}}

proc rect {layer llx lly urx ury} {
    box values $llx $lly $urx $ury
    paint $layer
}

proc contact {layer x y size} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc selected_bbox {type llx lly urx ury} {
    select clear
    box values $llx $lly $urx $ury
    select area $type
    set b [select bbox]
    select clear
    return $b
}

proc new_child {before} {
    foreach child [cellname list children rodqf_core] {
        if {[lsearch $before $child] < 0} {return $child}
    }
}

# device cells
# Each distinct device is generated once, measured and then placed by getcell.
# Its geometry is kept as the x of the source, drain and gate straps, the y
# where they leave the device, and the ring's box.
proc device_cell {kind w l} {
    global cells geometry
    set key "$kind $w $l"
    if {[info exists cells($key)]} {return $cells($key)}
    set before [cellname list children rodqf_core]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 generated w $w l $l nf 1 \
        topc 0 botc 1 guard 1
    set name [new_child $before]
    select cell generated
    delete

    load $name
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    if {$kind eq "nfet"} {set diff ndiff; set tap psubdiff} else {set diff pdiff; set tap nsubdiff}
    lassign [selected_bbox $diff $cx0 $cy0 $cx1 $cy1] dx0 dy0 dx1 dy1
    lassign [selected_bbox metal1 $cx0 $dy0 0 $cy1] lx0 ly0 lx1 ly1
    lassign [selected_bbox metal1 0 $dy0 $cx1 $cy1] qx0 qy0 qx1 qy1
    lassign [selected_bbox metal1 $cx0 $cy0 $cx1 [expr {$dy0 - 1}]] gx0 gy0 gx1 gy1
    set ring [selected_bbox $tap $cx0 $cy0 $cx1 $cy1]
    load rodqf_core
    edit

    set cells($key) $name
    set geometry($name) [list [expr {($lx0 + $lx1) / 2}] [expr {($qx0 + $qx1) / 2}] \
        [expr {($gx0 + $gx1) / 2}] $ly1 $gy0 $ring]
    return $name
}

# rows
# A device is {name left gate right}: the nets on its left strip, its gate and
# its right strip. The body is the row's rail. Rows are listed top down.
set rows {}
proc add_row {kind w l devices {flip 0} {pitch 0}} {
    global rows block
    lappend rows [list $kind $w $l $devices $flip $pitch $block]
}

# mirror a half row, so every kind of device in it shares one centroid
proc mirrored {half} {
    return [concat $half [lreverse $half]]
}

# name each device of a pattern; a letter maps to {left gate right}, and
# nets holding % get the device's count within its letter
proc expand {pattern table prefix} {
    set out {}
    foreach letter $pattern {
        if {![info exists count($letter)]} {set count($letter) 0}
        set nets [string map [list % $count($letter)] [dict get $table $letter]]
        lappend out [concat [list "${prefix}_$letter$count($letter)"] $nets]
        incr count($letter)
    }
    return $out
}

# transconductors
# Each slice's unit sits straight above its finger in a flipped row, so the
# source node between them is a short jog.
proc ota_main {p inp inn outp outn vtune asense aown} {
    set half {cp p n p n cn p n cp n p cn n p cp cn}
    set pitch [u 2.9]
    add_row nfet 1 1 [expand [mirrored $half] [dict create \
        p [list vss $vtune ${p}_sp%] n [list vss $vtune ${p}_sn%] \
        cp [list vss $vtune ${p}_scp%] cn [list vss $vtune ${p}_scn%]] ${p}_unit] 1 $pitch
    add_row nfet 1.6 0.5 [expand [mirrored $half] [dict create \
        p [list $outn $inp ${p}_sp%] n [list $outp $inn ${p}_sn%] \
        cp [list $aown $inp ${p}_scp%] cn [list $aown $inn ${p}_scn%]] $p] 0 $pitch
    set loads {a lp ln a ln lp a fs lp ln a fr ln lp a lp ln a}
    add_row pfet 5 1 [expand [mirrored $loads] [dict create \
        a [list vdda $aown $aown] lp [list vdda $aown $outp] ln [list vdda $aown $outn] \
        fs [list vdda $asense $aown] fr [list vdda varef ${p}_fr]] $p]
    add_row nfet 4 1 [expand {fd fm} [dict create \
        fd [list vss ${p}_fr ${p}_fr] fm [list vss ${p}_fr $aown]] $p]
}

proc ota_cmfb {p asense aown} {
    add_row pfet 2.5 1 [expand {fs fr fr fs} [dict create \
        fs [list vdda $asense $aown] fr [list vdda varef ${p}_fr]] $p]
    add_row nfet 2 1 [expand {fd fm} [dict create \
        fd [list vss ${p}_fr ${p}_fr] fm [list vss ${p}_fr $aown]] $p]
}

# Gin: XP/XN to BP, a tenth of G1
set block gin
set half {cp cn p n n p cn cp}
add_row nfet 0.55 1 [expand $half [dict create \
    p {vss vf gin_sp%} n {vss vf gin_sn%} cp {vss vf gin_scp%} cn {vss vf gin_scn%}] gin_unit] 1 [u 2.9]
add_row nfet 0.6 0.5 [expand $half [dict create \
    p {bpn xp gin_sp%} n {bpp xn gin_sn%} cp {ain xp gin_scp%} cn {ain xn gin_scn%}] gin] 0 [u 2.9]
add_row pfet 5 2 [expand {a lp ln a a ln lp a} [dict create \
    a {vdda ain ain} lp {vdda ain bpp} ln {vdda ain bpn}] gin]
ota_cmfb gin a1 ain

# Gq: BP to BP on VQ
set block gq
# Each main half and its copy half share a unit below them. The copy halves
# are 0.42 wide against 0.5 for the main ones; the fifth element of a device
# sets its own width within the row.
add_row nfet 0.5 1 [expand {p n n p} [dict create p {vss vq gq_sp%} n {vss vq gq_sn%}] gq_unit] 1 [u 5.8]
add_row nfet 1 0.5 [expand {cp mp mn cn cn mn mp cp} [dict create \
    mp {bpn bpn gq_sp%} mn {bpp bpp gq_sn%} cp {aq bpn gq_sp% 0.84} cn {aq bpp gq_sn% 0.84}] gq] 0 [u 2.9]
add_row pfet 3.5 2 [expand {lp ln ln lp} [dict create lp {vdda aq bpp} ln {vdda aq bpn}] gq]
add_row pfet 2.95 2 [expand {a a a a} [dict create a {vdda aq aq}] gq_diode]
ota_cmfb gq a1 aq

# G2: LP to BP with its inputs swapped, and G1: BP to LP
set block g2
ota_main g2 lpn lpp bpp bpn vf a1 a2
set block g1
ota_main g1 bpp bpn lpp lpn vf a2 a1

# VAREF replica, IBIAS diode and power-down
set block misc
add_row nfet 1 1 {{rep_d vss vf rep_s}} 1
add_row nfet 1.6 0.5 {{rep_m varef vcmref rep_s}}
add_row pfet 5 1 {{rep_a vdda varef varef}}
add_row nfet 4 2 {{bias_d vss ibias ibias}}
add_row nfet 0.5 0.15 {{pd_n vss pd pdb} {off_vf vss pd vf} {off_vq vss pd vq} {off_ib vss pd ibias}}
add_row pfet 1 0.15 {{pd_p vdda pd pdb}}
add_row pfet 0.5 0.15 {{off_a1 vdda pdb a1} {off_a2 vdda pdb a2} {off_ain vdda pdb ain} \
    {off_aq vdda pdb aq} {off_varef vdda pdb varef}}

set gap [u 0.3]
set track_pitch [u 0.7]
set track_width [u 0.2]
set strap_width [u 0.17]
set channel_margin [u 0.5]

# placement
# Devices are centred on the row's pitch, so that a flipped unit row lines
# up with its finger row, and their rings share the row's lower edge.
# Terminals are {up|down net x y}, with y above that edge; the ring ties sit
# on the gate side.
set x0 [u 100]
set placed {}
foreach row [lreverse $rows] {
    lassign $row kind w l devices flip pitch block
    if {$kind eq "nfet"} {set rail vss} else {set rail vdda}
    if {$pitch == 0} {
        lassign [lindex $geometry([device_cell $kind $w $l]) 5] rx0 ry0 rx1 ry1
        set pitch [expr {$rx1 - $rx0 + $gap}]
    }
    set terminals {}
    set cells_here {}
    set height 0
    set k 0
    foreach device $devices {
        lassign $device instance left_net gate_net right_net own_w
        if {$own_w eq ""} {set own_w $w}
        set name [device_cell $kind $own_w $l]
        lassign $geometry($name) left_x right_x gate_x strip_y gate_y ring
        lassign $ring rx0 ry0 rx1 ry1
        set cx [expr {$x0 + $k * $pitch + $pitch / 2}]
        set tx [expr {$cx + $rx0 + [u 0.3]}]
        if {$flip} {
            set oy $ry1
            lappend terminals [list down $left_net [expr {$cx + $left_x}] [expr {$oy - $strip_y}]]
            lappend terminals [list down $right_net [expr {$cx + $right_x}] [expr {$oy - $strip_y}]]
            lappend terminals [list up $gate_net [expr {$cx + $gate_x}] [expr {$oy - $gate_y}]]
            lappend terminals [list up $rail $tx [expr {$ry1 - $ry0 - [u 0.085]}] tie]
        } else {
            set oy [expr {-$ry0}]
            lappend terminals [list up $left_net [expr {$cx + $left_x}] [expr {$oy + $strip_y}]]
            lappend terminals [list up $right_net [expr {$cx + $right_x}] [expr {$oy + $strip_y}]]
            lappend terminals [list down $gate_net [expr {$cx + $gate_x}] [expr {$oy + $gate_y}]]
            lappend terminals [list down $rail $tx [u 0.085] tie]
        }
        lappend cells_here [list $instance $name $cx $oy]
        if {$ry1 - $ry0 > $height} {set height [expr {$ry1 - $ry0}]}
        incr k
    }
    set width [expr {$k * $pitch}]
    if {![info exists block_width($block)] || $width > $block_width($block)} {
        set block_width($block) $width
    }
    lappend placed [list $cells_here $flip $terminals $height $block]
}

# net use, to find the nets that live in one channel only
foreach row $placed {
    foreach terminal [lindex $row 2] {
        set net [lindex $terminal 1]
        if {![info exists uses($net)]} {set uses($net) 0}
        incr uses($net)
    }
}

# spines
# Shared nets run on metal3 spines at the left, vss first so that the
# capacitor bottom plates join it. Quiet nets sit between the signal pairs as
# shields, and XP/XN stay far from BP, because a femtofarad of unequal
# coupling from XP to BP moves Gin's phase by about half a degree.
set ports {xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd vdda vss}
set shared {vss vdda bpp bpn vf lpp lpn vq a1 a2 ain aq varef vcmref ibias pd xp xn}
set spine_pitch [u 1.5]
set spine_width [u 0.4]
set spine_x0 [expr {$x0 - [llength $shared] * $spine_pitch - [u 3]}]
set index 0
foreach net $shared {
    set spine($net) [expr {$spine_x0 + $index * $spine_pitch}]
    incr index
}

# rows and channels, bottom up
# Each row carries its ring ties on the gate side and sends the rest of its
# terminals to the channel on that side.
proc draw_channel {lower upper y_name} {
    global track_pitch track_width strap_width channel_margin spine shared uses span
    upvar $y_name y
    set lower_terms {}
    set upper_terms {}
    foreach t $lower {if {[lindex $t 0] eq "up"} {lappend lower_terms $t}}
    foreach t $upper {if {[lindex $t 0] eq "down"} {lappend upper_terms $t}}

    # jogs: nets whose every terminal is in this channel
    foreach t [concat $lower_terms $upper_terms] {
        lassign $t direction net x
        if {![info exists seen($net)]} {set seen($net) 0}
        incr seen($net)
        if {![info exists low($net)] || $x < $low($net)} {set low($net) $x}
        if {![info exists high($net)] || $x > $high($net)} {set high($net) $x}
    }
    set jogs {}
    foreach net [array names seen] {
        if {$seen($net) == $uses($net) && [lsearch $shared $net] < 0} {lappend jogs $net}
    }
    set jogs [lsort -command [list compare_low [array get low]] $jogs]
    set levels {}
    foreach net $jogs {
        set placed 0
        for {set i 0} {$i < [llength $levels]} {incr i} {
            if {[lindex $levels $i] + [u 1] < $low($net)} {
                lset levels $i $high($net)
                set level($net) $i
                set placed 1
                break
            }
        }
        if {!$placed} {
            set level($net) [llength $levels]
            lappend levels $high($net)
        }
    }

    # tracks: lower row's nets, the jog levels, then the upper row's nets
    set y [expr {$y + $channel_margin}]
    set lower_nets {}
    foreach t $lower_terms {
        set net [lindex $t 1]
        if {[lsearch $jogs $net] < 0 && [lsearch $lower_nets $net] < 0} {lappend lower_nets $net}
    }
    foreach net [order_tracks $lower_nets 0] {set track_lower($net) $y; set y [expr {$y + $track_pitch}]}
    set jog_y $y
    set y [expr {$y + [llength $levels] * $track_pitch}]
    set upper_nets {}
    foreach t $upper_terms {
        set net [lindex $t 1]
        if {[lsearch $jogs $net] < 0 && [lsearch $upper_nets $net] < 0} {lappend upper_nets $net}
    }
    foreach net [order_tracks $upper_nets 1] {set track_upper($net) $y; set y [expr {$y + $track_pitch}]}
    set y [expr {$y - $track_pitch + $channel_margin}]

    return [list $jogs [array get level] $jog_y [array get track_lower] [array get track_upper]]
}

# track order in one half of a channel
# The p nets and the n nets of each pair sit mirrored about the other nets,
# and the rails lie next to the middle of the channel, so that a CM signal on
# XP/XN or on a node A couples equally into both sides of a pair.
proc order_tracks {nets upper} {
    set p {}
    set n {}
    set rails {}
    set other {}
    foreach net $nets {
        switch -- $net {
            lpp - bpp - xp {lappend p $net}
            lpn - bpn - xn {lappend n $net}
            vss - vdda {lappend rails $net}
            default {lappend other $net}
        }
    }
    set p [lsort -command pair_rank $p]
    set n [lreverse [lsort -command pair_rank $n]]
    if {$upper} {return [concat $rails $p $other $n]}
    return [concat $p $other $n $rails]
}

proc pair_rank {a b} {
    set rank {lpp 0 lpn 0 bpp 1 bpn 1 xp 2 xn 2}
    return [expr {[dict get $rank $a] - [dict get $rank $b]}]
}

proc compare_low {lows a b} {
    set d [expr {[dict get $lows $a] - [dict get $lows $b]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}]
}

proc draw_straps {terms tracks_name jogs level_name jog_y} {
    global track_pitch track_width strap_width spine shared span reach start
    upvar $tracks_name track $level_name level
    foreach t $terms {
        lassign $t direction net x y
        if {[lsearch $jogs $net] >= 0} {
            set ty [expr {$jog_y + $level($net) * $track_pitch}]
        } else {
            set ty $track($net)
        }
        set h [expr {$strap_width / 2}]
        if {$ty > $y} {
            rect metal1 [expr {$x - $h}] $y [expr {$x + $h}] $ty
        } else {
            rect metal1 [expr {$x - $h}] $ty [expr {$x + $h}] $y
        }
        contact via1 $x $ty [u 0.32]
        set key "$net $ty"
        if {![info exists reach($key)] || $reach($key) < $x} {set reach($key) $x}
        if {![info exists start($key)] || $start($key) > $x} {set start($key) $x}
    }
}

set y [u 2]
set lower {}
foreach row $placed {
    lassign $row cells_here flip terminals height block

    # the channel below this row, then the row itself
    set channel [draw_channel $lower $terminals y]
    set base $y
    foreach placed_cell $cells_here {
        lassign $placed_cell instance name cx oy
        set origin [expr {$base + $oy}]
        box values $cx $origin $cx $origin
        if {$flip} {
            getcell $name v child 0 0 parent $cx $origin
        } else {
            getcell $name child 0 0 parent $cx $origin
        }
        identify $instance
    }
    set absolute {}
    foreach t $terminals {
        lassign $t direction net x ty tie
        if {$tie ne ""} {contact viali $x [expr {$base + $ty}] [u 0.32]}
        lappend absolute [list $direction $net $x [expr {$base + $ty}]]
    }

    # straps of both rows into the channel below this row
    lassign $channel jogs levels jog_y lower_tracks upper_tracks
    array unset level
    array set level $levels
    array unset reach
    array unset start
    array unset track
    array set track $lower_tracks
    draw_straps [lsearch -all -inline -index 0 $lower up] track $jogs level $jog_y
    array unset track
    array set track $upper_tracks
    draw_straps [lsearch -all -inline -index 0 $absolute down] track $jogs level $jog_y
    foreach key [array names reach] {
        lassign $key net ty
        set h [expr {$track_width / 2}]
        if {[lsearch $jogs $net] >= 0} {
            rect metal2 [expr {$start($key) - [u 0.16]}] [expr {$ty - $h}] [expr {$reach($key) + [u 0.16]}] [expr {$ty + $h}]
            continue
        }
        if {![info exists spine($net)]} {
            if {![info exists locals($block)]} {set locals($block) 0}
            set spine($net) [expr {$x0 + $block_width($block) + [u 2] + $locals($block) * $spine_pitch}]
            incr locals($block)
        }
        if {[lsearch $shared $net] >= 0} {
            rect metal2 [expr {$spine($net) - $h}] [expr {$ty - $h}] [expr {$reach($key) + $h}] [expr {$ty + $h}]
        } else {
            rect metal2 [expr {$start($key) - $h}] [expr {$ty - $h}] [expr {$spine($net) + $h}] [expr {$ty + $h}]
        }
        contact via2 $spine($net) $ty [u 0.4]
        lappend span($net) $ty
    }

    set y [expr {$base + $height}]
    set lower $absolute
}

# the channel above the top row
set channel [draw_channel $lower {} y]
lassign $channel jogs levels jog_y lower_tracks upper_tracks
array unset reach
array unset start
array unset track
array set track $lower_tracks
draw_straps [lsearch -all -inline -index 0 $lower up] track $jogs level $jog_y
foreach key [array names reach] {
    lassign $key net ty
    set h [expr {$track_width / 2}]
    rect metal2 [expr {$spine($net) - $h}] [expr {$ty - $h}] [expr {$reach($key) + $h}] [expr {$ty + $h}]
    contact via2 $spine($net) $ty [u 0.4]
    lappend span($net) $ty
}
set top [expr {$y + [u 2]}]

# integrating capacitors
# A 2 x 2 array with each pair on a diagonal. The bottom plates join in metal3
# and reach the vss spine, and each top plate leaves in metal4 above or below
# the array and crosses the spines to its own. The BP pair is smaller than
# the LP pair by the difference in their wiring, so that both nodes keep
# the capacitance that the schematic had with its wire estimate.
foreach {net side} {bpp 20.1 bpn 20.1 lpp 20.85 lpn 20.85} {
    box 0 0 0 0
    set before [cellname list children rodqf_core]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 generated w $side l $side
    set capcell($net) [new_child $before]
    select cell generated
    delete
    load $capcell($net)
    select top cell
    set capbox($net) [box values]
    lassign $capbox($net) kx0 ky0 kx1 ky1
    set plate($net) [selected_bbox metal4 $kx0 $ky0 [u 0] $ky1]
    load rodqf_core
    edit
}

set cell_size [u 26]
set cap_gap [u 1]
set cap_right [expr {$spine(vss) - [u 8]}]
set cap_left [expr {$cap_right - 2 * $cell_size}]
set cap_bottom [expr {($top - 2 * $cell_size - $cap_gap) / 2}]
set cap_top [expr {$cap_bottom + 2 * $cell_size + $cap_gap}]
set exit_width [u 2]
foreach {net column cap_row lift} {bpp 0 1 2 lpp 1 1 1 lpn 0 0 2 bpn 1 0 1} {
    lassign $capbox($net) kx0 ky0 kx1 ky1
    lassign $plate($net) px0 py0 px1 py1
    set ox [expr {$cap_left + $column * $cell_size + $cell_size / 2}]
    set oy [expr {$cap_bottom + $cap_row * ($cell_size + $cap_gap) + $cell_size / 2}]
    box values $ox $oy $ox $oy
    getcell $capcell($net) child 0 0 parent $ox $oy
    identify cap_$net
    set ex [expr {$ox + ($px0 + $px1) / 2}]
    set h [expr {$exit_width / 2}]
    if {$cap_row == 1} {
        set ey [expr {$cap_top + $lift * [u 4]}]
        rect metal4 [expr {$ex - $h}] [expr {$oy + $py1 - $h}] [expr {$ex + $h}] [expr {$ey + $h}]
    } else {
        set ey [expr {$cap_bottom - $lift * [u 4]}]
        rect metal4 [expr {$ex - $h}] [expr {$ey - $h}] [expr {$ex + $h}] [expr {$oy + $py0 + $h}]
    }
    rect metal4 [expr {$ex - $h}] [expr {$ey - $h}] [expr {$spine($net) + [u 0.3]}] [expr {$ey + $h}]
    contact via3 $spine($net) $ey [u 0.4]
    lappend span($net) $ey
}
rect metal3 $cap_left $cap_bottom $cap_right $cap_top
rect metal3 [expr {$cap_right - [u 0.1]}] $cap_bottom [expr {$spine(vss) + $spine_width / 2}] $cap_top

# spines, with the port labels at their upper ends
foreach net [array names spine] {
    set y0 [tcl::mathfunc::min {*}$span($net)]
    set y1 [tcl::mathfunc::max {*}$span($net)]
    set h [expr {$spine_width / 2}]
    rect metal3 [expr {$spine($net) - $h}] [expr {$y0 - [u 0.5]}] [expr {$spine($net) + $h}] [expr {$y1 + [u 0.5]}]
}
set order 1
foreach net $ports {
    set h [expr {$spine_width / 2}]
    set y1 [tcl::mathfunc::max {*}$span($net)]
    box values [expr {$spine($net) - $h}] [expr {$y1 - $h}] [expr {$spine($net) + $h}] [expr {$y1 + $h}]
    label $net c metal3
    port make $order
    incr order
}

select top cell
gds write rodqf_core.gds
quit -noprompt
