# gc_array layout: 16 x 16 gain cells, the replica column and three tap columns
source layout/common.tcl
drc off

set rows 16
set columns 16
set cell_width 1.245
set row_pitch 2.64
set tap_width 1.0

# bitcell
# Both devices come from the kit's generator, turned 90 degrees so that the
# diffusion runs up the column and the gate contact sits to its right. The cell
# is drawn unmirrored with RBL's contact centred on y = 0 and WBL's on
# y = row_pitch. Each device carries both of its diffusion contacts, so the
# mirrored rows above and below draw the same contact on the same spot, and
# rows 2k+1 and 2k+2 share one n-well.
#
# The pitch is set by the generator's geometry. It puts diffusion contacts
# 0.06 um from the gate and 0.06 um inside the diffusion end, which makes the
# column 2.64 um tall, and it surrounds the write gate's contact with 0.08 um of
# poly, so its poly reaches 0.695 um right of the diffusion centre. With
# 0.21 um of poly spacing to the next cell that needs 1.245 um of width.
set x_diff 0.445
set x_wbl 0.30
set x_rbl 0.91
set y_read 0.395
set y_rwl 0.79
set y_sn 1.60
set y_write 2.12

# gate contacts where the generator puts them
set x_read_gate [expr {$x_diff + 0.485}]
set x_write_gate [expr {$x_diff + 0.53}]
set well_bottom 1.275

# generated devices
# One gate contact each, on the generator's top side, which faces right once
# turned. The generator draws up to li, and the mcons are painted with the
# wiring. Its cell's origin is the centre of the bounding box, which the gate
# contact stretches, so the diffusion sits 0.18 (pfet) or 0.155 um (nfet) left
# of it.
proc generated {model w l} {
    return [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 \
                topc 1 botc 0 polycov 10 viasrc 0 viadrn 0 viagate 0]
}
set write_device [generated sky130_fd_pr__pfet_01v8 0.42 0.75]
set read_device [generated sky130_fd_pr__nfet_01v8 0.42 0.5]

new_cell gc_bitcell

# write pfet, 0.42 / 0.75: WBL at the top, SN at the bottom, WWL to the right
place $write_device Xwrite [expr {$x_diff + 0.18}] $y_write 90
rect nwell 0 $well_bottom $cell_width [expr {$row_pitch + 0.39}]

# read nfet, 0.42 / 0.5: RWL at the top, RBL at the bottom, SN to the right
place $read_device Xread [expr {$x_diff + 0.155}] $y_read 90

# storage node on li
rect li [expr {$x_diff - 0.085}] [expr {$y_sn - 0.085}] [expr {$x_read_gate + 0.085}] [expr {$y_sn + 0.085}]
rect li [expr {$x_read_gate - 0.085}] $y_read [expr {$x_read_gate + 0.085}] [expr {$y_sn + 0.085}]

# wordlines on m1
mcon $x_write_gate $y_write
rect m1 0 [expr {$y_write - 0.115}] $cell_width [expr {$y_write + 0.115}]
mcon $x_diff $y_rwl
rect m1 0 [expr {$y_rwl - 0.115}] $cell_width [expr {$y_rwl + 0.115}]

# bitline taps to m2
mcon $x_diff $row_pitch
via1 $x_wbl $row_pitch
rect m1 0.17 [expr {$row_pitch - 0.16}] 0.56 [expr {$row_pitch + 0.16}]
mcon $x_diff 0
via1 $x_rbl 0
rect m1 0.33 -0.16 1.04 0.16

# bitlines on m2, joined through the rows above and below
rect m2 [expr {$x_wbl - 0.1}] 0 [expr {$x_wbl + 0.1}] $row_pitch
rect m2 [expr {$x_rbl - 0.1}] 0 [expr {$x_rbl + 0.1}] $row_pitch

# tap column
# An n-tap on every shared WBL line and a p-tap on every shared RBL line, so no
# diffusion is more than five cells from a tap. The taps go up to the VDD and
# VSS straps on m2.
set x_tap 0.5
set x_vdd 0.25
set x_vss 0.75

new_cell gc_array_tap
rect nwell 0 $well_bottom $tap_width [expr {$row_pitch + 0.39}]
rect nsd [expr {$x_tap - 0.125}] [expr {$row_pitch - 0.21}] [expr {$x_tap + 0.125}] [expr {$row_pitch + 0.21}]
licon_li nsc $x_tap $row_pitch
rect psd [expr {$x_tap - 0.125}] -0.21 [expr {$x_tap + 0.125}] 0.21
licon_li psc $x_tap 0
mcon $x_tap $row_pitch
mcon $x_tap 0
via1 $x_vdd $row_pitch
via1 $x_vss 0
rect m1 0.12 [expr {$row_pitch - 0.16}] [expr {$x_tap + 0.145}] [expr {$row_pitch + 0.16}]
rect m1 [expr {$x_tap - 0.145}] -0.16 0.88 0.16
rect m1 0 [expr {$y_write - 0.115}] $tap_width [expr {$y_write + 0.115}]
rect m1 0 [expr {$y_rwl - 0.115}] $tap_width [expr {$y_rwl + 0.115}]
rect m2 [expr {$x_vdd - 0.1}] 0 [expr {$x_vdd + 0.1}] $row_pitch
rect m2 [expr {$x_vss - 0.1}] 0 [expr {$x_vss + 0.1}] $row_pitch

# floorplan
# x: tap, data columns 0 to 7, tap, data columns 8 to 15, replica, tap.
# The wordline drivers sit to the left, so the replica column sees the whole
# wordline, like data column 15. Row 0 is at the top.
set column_x {}
set taps_x [list 0.0]
set x $tap_width
for {set c 0} {$c <= $columns} {incr c} {
    if {$c == $columns / 2} {
        lappend taps_x $x
        set x [expr {$x + $tap_width}]
    }
    lappend column_x $x
    set x [expr {$x + $cell_width}]
}
lappend taps_x $x
set width [expr {$x + $tap_width}]

new_cell gc_array

# cells
for {set r 0} {$r < $rows} {incr r} {
    set bottom [expr {($rows - 1 - $r) * $row_pitch}]
    if {$r % 2 == 0} {
        set y $bottom
        set orientation 0
    } else {
        set y [expr {$bottom + $row_pitch}]
        set orientation v
    }
    for {set c 0} {$c <= $columns} {incr c} {
        set name [expr {$c == $columns ? "replica_r$r" : "cell_r${r}_c$c"}]
        place gc_bitcell $name [lindex $column_x $c] $y $orientation
    }
    set t 0
    foreach x $taps_x {
        place gc_array_tap tap_r${r}_t$t $x $y $orientation
        incr t
    }
}

# supply rails on m3 below the array, fed from every tap column
set vdd_rail_y -1.0
set vss_rail_y -1.8
rect m3 0 [expr {$vdd_rail_y - 0.2}] $width [expr {$vdd_rail_y + 0.2}]
rect m3 0 [expr {$vss_rail_y - 0.2}] $width [expr {$vss_rail_y + 0.2}]
foreach x $taps_x {
    rect m2 [expr {$x + $x_vdd - 0.14}] [expr {$vdd_rail_y - 0.2}] [expr {$x + $x_vdd + 0.14}] 0
    via2 [expr {$x + $x_vdd}] $vdd_rail_y
    rect m2 [expr {$x + $x_vss - 0.14}] [expr {$vss_rail_y - 0.2}] [expr {$x + $x_vss + 0.14}] 0
    via2 [expr {$x + $x_vss}] $vss_rail_y
}
pin VDD m3 5.0 $vdd_rail_y
pin VSS m3 5.0 $vss_rail_y

# bitlines run down past the rails to the sense and write columns
set pin_y -2.3
for {set c 0} {$c <= $columns} {incr c} {
    set x [lindex $column_x $c]
    set suffix [expr {$c == $columns ? "_REP" : $c}]
    rect m2 [expr {$x + $x_wbl - 0.1}] [expr {$pin_y - 0.2}] [expr {$x + $x_wbl + 0.1}] 0
    rect m2 [expr {$x + $x_rbl - 0.1}] [expr {$pin_y - 0.2}] [expr {$x + $x_rbl + 0.1}] 0
    pin WBL$suffix m2 [expr {$x + $x_wbl}] $pin_y
    pin RBL$suffix m2 [expr {$x + $x_rbl}] $pin_y
}

# wordline pins at the driver side
for {set r 0} {$r < $rows} {incr r} {
    set bottom [expr {($rows - 1 - $r) * $row_pitch}]
    if {$r % 2 == 0} {
        set wwl_y [expr {$bottom + $y_write}]
        set rwl_y [expr {$bottom + $y_rwl}]
    } else {
        set wwl_y [expr {$bottom + $row_pitch - $y_write}]
        set rwl_y [expr {$bottom + $row_pitch - $y_rwl}]
    }
    pin WWL$r m1 0.1 $wwl_y
    pin RWL$r m1 0.1 $rwl_y
}

select top cell
file mkdir build/layout
gds write build/layout/gc_array.gds
puts "gc_array: [cell_size] um"
