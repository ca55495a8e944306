# RODQF biquad core, drawn from the kit's device generators

drc off
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) rodqf_core
edit

# Every device is a single finger with its own guard ring. A row holds one
# kind of device (NMOS or PMOS) with the rings 0.3 um apart, so that the
# NMOS implants and the PMOS n-wells of neighbours merge. Each row has a
# channel of metal2 tracks above it for the sources and drains and one below
# it for the gates and the ring ties, reached by metal1 straps. Every net has
# a metal3 spine at the left, where its tracks end on a via.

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

# device cells
# Each distinct device is generated once, measured and then placed by getcell.
proc device_cell {kind w l} {
    global cells geometry
    set key "$kind $w $l"
    if {[info exists cells($key)]} {return $cells($key)}
    set before [cellname list children rodqf_core]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 generated w $w l $l nf 1 \
        topc 0 botc 1 guard 1
    set name ""
    foreach child [cellname list children rodqf_core] {
        if {[lsearch $before $child] < 0} {set name $child}
    }
    select cell generated
    delete

    load $name
    select top cell
    set cell_box [box values]
    lassign $cell_box cx0 cy0 cx1 cy1
    if {$kind eq "nfet"} {set diff ndiff; set tap psubdiff} else {set diff pdiff; set tap nsubdiff}
    lassign [selected_bbox $diff $cx0 $cy0 $cx1 $cy1] dx0 dy0 dx1 dy1
    set left [selected_bbox metal1 $cx0 $dy0 0 $cy1]
    set right [selected_bbox metal1 0 $dy0 $cx1 $cy1]
    set gate [selected_bbox metal1 $cx0 $cy0 $cx1 [expr {$dy0 - 1}]]
    set ring [selected_bbox $tap $cx0 $cy0 $cx1 $cy1]
    load rodqf_core
    edit

    set cells($key) $name
    set geometry($name) [list $left $right $gate $ring]
    return $name
}

# rows
# A device is {name drain gate source}, the body being the row's rail.
set rows {}
set gap [u 0.3]
set channel_margin [u 0.8]
set track_pitch [u 0.8]
set track_width [u 0.3]
set strap_width [u 0.23]

proc add_row {kind w l devices} {
    global rows
    lappend rows [list $kind $w $l $devices]
}

# mirror a half row, so every kind of device in it shares one centroid
proc mirrored {half} {
    return [concat $half [lreverse $half]]
}

# the four terminals of one kind of slice element, by pattern letter
proc expand {pattern table prefix} {
    set out {}
    set count 0
    foreach letter $pattern {
        set nets [dict get $table $letter]
        lappend out [concat [list "${prefix}_${letter}$count"] $nets]
        incr count
    }
    return $out
}

# transconductors
# Nets: inp inn outp outn vtune asense aown varef, local nets get the prefix.
proc ota_main {p inp inn outp outn vtune asense aown} {
    set in_half {cp p n p n cn p n cp n p cn n p cp cn}
    add_row nfet 0.8 0.5 [expand [mirrored $in_half] [dict create \
        p [list $outn $inp ${p}_sp] n [list $outp $inn ${p}_sn] \
        cp [list $aown $inp ${p}_scp] cn [list $aown $inn ${p}_scn]] $p]
    add_row nfet 1 1 [expand [mirrored $in_half] [dict create \
        p [list ${p}_sp $vtune vss] n [list ${p}_sn $vtune vss] \
        cp [list ${p}_scp $vtune vss] cn [list ${p}_scn $vtune vss]] ${p}_unit]
    set load_half {a lp ln a ln lp a fs lp ln a fr ln lp a lp ln a}
    add_row pfet 5 1 [expand [mirrored $load_half] [dict create \
        a [list $aown $aown vdda] lp [list $outp $aown vdda] ln [list $outn $aown vdda] \
        fs [list $aown $asense vdda] fr [list ${p}_fr varef vdda]] $p]
    add_row nfet 4 1 [expand {fd fm} [dict create \
        fd [list ${p}_fr ${p}_fr vss] fm [list $aown ${p}_fr vss]] $p]
}

proc ota_cmfb {p asense aown} {
    add_row pfet 2.5 1 [expand {fs fr fr fs} [dict create \
        fs [list $aown $asense vdda] fr [list ${p}_fr varef vdda]] $p]
    add_row nfet 2 1 [expand {fd fm} [dict create \
        fd [list ${p}_fr ${p}_fr vss] fm [list $aown ${p}_fr vss]] $p]
}

# Gin: XP/XN to BP, a tenth of G1
add_row nfet 0.42 0.5 [expand {cp p n cn cn n p cp} [dict create \
    p {bpn xp gin_sp} n {bpp xn gin_sn} cp {ain xp gin_scp} cn {ain xn gin_scn}] gin]
add_row nfet 1 1 [expand {cp p n cn} [dict create \
    p {gin_sp vf vss} n {gin_sn vf vss} cp {gin_scp vf vss} cn {gin_scn vf vss}] gin_unit]
add_row pfet 5 2 [expand {a lp ln a a ln lp a} [dict create \
    a {ain ain vdda} lp {bpp ain vdda} ln {bpn ain vdda}] gin]
ota_cmfb gin a1 ain

# Gq: BP to BP on VQ
set gq_table [dict create mp {bpn bpn gq_sp} mn {bpp bpp gq_sn} cp {aq bpn gq_sp} cn {aq bpp gq_sn}]
add_row nfet 0.5 0.5 [expand {mp mn mn mp} $gq_table gq]
add_row nfet 0.42 0.5 [expand {cp cn cn cp} $gq_table gq_copy]
add_row nfet 1 1 [expand {p n} [dict create p {gq_sp vq vss} n {gq_sn vq vss}] gq_unit]
add_row pfet 3.5 2 [expand {lp ln ln lp} [dict create lp {bpp aq vdda} ln {bpn aq vdda}] gq]
add_row pfet 2.95 2 [expand {a a a a} [dict create a {aq aq vdda}] gq_diode]
ota_cmfb gq a1 aq

# G1: BP to LP, and G2: LP to BP with its inputs swapped
ota_main g1 bpp bpn lpp lpn vf a2 a1
ota_main g2 lpn lpp bpp bpn vf a1 a2

# VAREF replica, IBIAS diode and power-down
add_row nfet 0.8 0.5 {{rep_m varef vcmref rep_s}}
add_row nfet 1 1 {{rep_d rep_s vf vss}}
add_row pfet 5 1 {{rep_a varef varef vdda}}
add_row nfet 4 2 {{bias_d ibias ibias vss}}
add_row nfet 0.5 0.15 {{pd_n pdb pd vss} {off_vf vf pd vss} {off_vq vq pd vss} {off_ib ibias pd vss}}
add_row pfet 1 0.15 {{pd_p pdb pd vdda}}
add_row pfet 0.5 0.15 {{off_a1 a1 pdb vdda} {off_a2 a2 pdb vdda} {off_ain ain pdb vdda} \
    {off_aq aq pdb vdda} {off_varef varef pdb vdda}}

# spines
# vss sits next to the capacitor array, whose bottom plates join it in metal3.
set ports {xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd vdda vss}
set nets {vss}
foreach row $rows {
    foreach device [lindex $row 3] {
        foreach net [lrange $device 1 3] {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
}
if {[lsearch $nets vdda] < 0} {lappend nets vdda}
set spine_pitch [u 1.0]
set spine_width [u 0.4]
set spine_x0 [u 60]
set index 0
foreach net $nets {
    set spine($net) [expr {$spine_x0 + $index * $spine_pitch}]
    incr index
}
set device_x0 [expr {$spine_x0 + $index * $spine_pitch + [u 3]}]

# placement and wiring, bottom row first
set y [u 2]
foreach row [lreverse $rows] {
    lassign $row kind w l devices
    set name [device_cell $kind $w $l]
    lassign $geometry($name) left right gate ring
    lassign $ring rx0 ry0 rx1 ry1
    if {$kind eq "nfet"} {set rail vss} else {set rail vdda}

    # channel below: gates and ring ties
    set below {}
    foreach device $devices {
        set net [lindex $device 2]
        if {[lsearch $below $net] < 0} {lappend below $net}
    }
    if {[lsearch $below $rail] < 0} {lappend below $rail}
    set y [expr {$y + $channel_margin}]
    array unset gate_track
    foreach net $below {
        set gate_track($net) $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + $channel_margin}]

    # devices
    set x $device_x0
    set row_base $y
    set terminals {}
    foreach device $devices {
        lassign $device instance drain gatenet source
        set ox [expr {$x - $rx0}]
        set oy [expr {$row_base - $ry0}]
        box values $ox $oy $ox $oy
        getcell $name child 0 0 parent $ox $oy
        identify $instance
        lassign $left lx0 ly0 lx1 ly1
        lassign $right qx0 qy0 qx1 qy1
        lassign $gate gx0 gy0 gx1 gy1
        lappend terminals [list up $source [expr {$ox + ($lx0 + $lx1) / 2}] [expr {$oy + $ly1}]]
        lappend terminals [list up $drain [expr {$ox + ($qx0 + $qx1) / 2}] [expr {$oy + $qy1}]]
        lappend terminals [list down $gatenet [expr {$ox + ($gx0 + $gx1) / 2}] [expr {$oy + $gy0}]]
        # ring tie at the lower left corner of the ring
        set tx [expr {$ox + $rx0 + [u 0.3]}]
        set ty [expr {$oy + $ry0 + [u 0.085]}]
        contact viali $tx $ty [u 0.26]
        lappend terminals [list down $rail $tx $ty]
        set x [expr {$x + ($rx1 - $rx0) + $gap}]
    }
    set row_top [expr {$row_base + ($ry1 - $ry0)}]

    # channel above: sources and drains
    set above {}
    foreach device $devices {
        foreach net [list [lindex $device 1] [lindex $device 3]] {
            if {[lsearch $above $net] < 0} {lappend above $net}
        }
    }
    set y [expr {$row_top + $channel_margin}]
    array unset sd_track
    foreach net $above {
        set sd_track($net) $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + $channel_margin}]

    # straps, vias and tracks
    array unset reach
    foreach terminal $terminals {
        lassign $terminal direction net tx ty
        if {$direction eq "up"} {set ty1 $sd_track($net); set key "u $net"} else {set ty1 $gate_track($net); set key "d $net"}
        set h [expr {$strap_width / 2}]
        if {$ty1 > $ty} {
            rect metal1 [expr {$tx - $h}] $ty [expr {$tx + $h}] $ty1
        } else {
            rect metal1 [expr {$tx - $h}] $ty1 [expr {$tx + $h}] $ty
        }
        contact via1 $tx $ty1 [u 0.32]
        if {![info exists reach($key)] || $reach($key) < $tx} {set reach($key) $tx}
    }
    foreach key [array names reach] {
        lassign $key side net
        if {$side eq "u"} {set ty $sd_track($net)} else {set ty $gate_track($net)}
        set h [expr {$track_width / 2}]
        rect metal2 [expr {$spine($net) - $h}] [expr {$ty - $h}] [expr {$reach($key) + $h}] [expr {$ty + $h}]
        contact via2 $spine($net) $ty [u 0.4]
        lappend span($net) $ty
    }
}
set top [expr {$y + [u 2]}]

# integrating capacitors
# A 2 x 2 array with each pair on a diagonal. The bottom plates join in metal3
# and reach the vss spine, and each top plate leaves in metal4 above or below
# the array and crosses the spines to its own.
box 0 0 0 0
set before [cellname list children rodqf_core]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 generated w 22.4 l 22.4
foreach child [cellname list children rodqf_core] {
    if {[lsearch $before $child] < 0} {set capcell $child}
}
select cell generated
delete
load $capcell
select top cell
lassign [box values] kx0 ky0 kx1 ky1
lassign [selected_bbox metal4 $kx0 $ky0 [u 0] $ky1] px0 py0 px1 py1
load rodqf_core
edit

set cap_gap [u 1]
set cap_left [u 2]
set cap_bottom [expr {($top - 2 * ($ky1 - $ky0) - $cap_gap) / 2}]
set cap_right [expr {$cap_left + 2 * ($kx1 - $kx0)}]
set cap_top [expr {$cap_bottom + 2 * ($ky1 - $ky0) + $cap_gap}]
set exit_width [u 2]
foreach {net column row level} {bpp 0 1 3 lpp 1 1 1 lpn 0 0 3 bpn 1 0 1} {
    set ox [expr {$cap_left + $column * ($kx1 - $kx0) - $kx0}]
    set oy [expr {$cap_bottom + $row * ($ky1 - $ky0 + $cap_gap) - $ky0}]
    box values $ox $oy $ox $oy
    getcell $capcell child 0 0 parent $ox $oy
    identify cap_$net
    set ex [expr {$ox + ($px0 + $px1) / 2}]
    set h [expr {$exit_width / 2}]
    if {$row == 1} {
        set ey [expr {$cap_top + $level * [u 3]}]
        rect metal4 [expr {$ex - $h}] [expr {$oy + $py1 - $h}] [expr {$ex + $h}] [expr {$ey + $h}]
    } else {
        set ey [expr {$cap_bottom - $level * [u 3]}]
        rect metal4 [expr {$ex - $h}] [expr {$ey - $h}] [expr {$ex + $h}] [expr {$oy + $py0 + $h}]
    }
    rect metal4 [expr {$ex - $h}] [expr {$ey - $h}] [expr {$spine($net) + [u 0.3]}] [expr {$ey + $h}]
    contact via3 $spine($net) $ey [u 0.4]
    lappend span($net) $ey
}
rect metal3 $cap_left [expr {$cap_bottom + $ky1 - $ky0 - [u 0.1]}] $cap_right [expr {$cap_bottom + $ky1 - $ky0 + $cap_gap + [u 0.1]}]
rect metal3 [expr {$cap_right - [u 0.1]}] $cap_bottom [expr {$spine(vss) + $spine_width / 2}] $cap_top

# spines, ports run to the top edge
foreach net $nets {
    set ys $span($net)
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {[lsearch $ports $net] >= 0} {set y1 $top}
    set h [expr {$spine_width / 2}]
    rect metal3 [expr {$spine($net) - $h}] [expr {$y0 - $h}] [expr {$spine($net) + $h}] $y1
}

# port labels on the spines at the top edge
set order 1
foreach net $ports {
    set h [expr {$spine_width / 2}]
    box values [expr {$spine($net) - $h}] [expr {$top - [u 1]}] [expr {$spine($net) + $h}] $top
    label $net c metal3
    port make $order
    incr order
}

select top cell
gds write rodqf_core.gds
quit -noprompt
