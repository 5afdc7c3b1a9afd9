# gc_array layout: 16 x 16 gain cells, the replica column and three tap columns
source layout/common.tcl
drc off

set rows 16
set columns 16
set cell_width 1.22
set row_pitch 2.58
set tap_width 1.0

# bitcell
# Both devices are painted rather than generated, so that neighbouring rows can
# share the bitline contacts. The cell is drawn unmirrored with RBL's contact centred on y = 0 and WBL's on
# y = row_pitch. Both contacts overhang the cell, so the rows above and below
# (mirrored) share them, and rows 2k+1 and 2k+2 share one n-well.
set x_diff 0.445
set x_gate_contact 0.93
set x_wwl_contact 0.975
set x_wbl 0.30
set x_rbl 0.91

new_cell gc_bitcell

# write pfet, 0.42 / 0.75
rect pdiff [expr {$x_diff - 0.21}] 1.425 [expr {$x_diff + 0.21}] 2.705
rect poly 0.105 1.69 1.11 2.44
rect nwell 0 1.245 $cell_width 2.97

# read nfet, 0.42 / 0.5
rect ndiff [expr {$x_diff - 0.21}] -0.125 [expr {$x_diff + 0.21}] 0.905
rect poly 0.105 0.14 1.065 0.64

# diffusion contacts: WBL, SN, RWL, RBL
licon_li pdc $x_diff $row_pitch
licon_li pdc $x_diff 1.55
licon_li ndc $x_diff 0.78
licon_li ndc $x_diff 0

# gate contacts
# WWL's contact sits 0.045 um further out than SN's because a poly contact
# must clear p+ diffusion by 0.235 um.
crect pc $x_wwl_contact 2.065 0.17 0.17
crect li $x_wwl_contact 2.065 0.17 0.33
crect pc $x_gate_contact 0.39 0.17 0.17

# storage node on li
rect li [expr {$x_diff - 0.085}] 1.465 [expr {$x_gate_contact + 0.085}] 1.635
rect li [expr {$x_gate_contact - 0.085}] 0.225 [expr {$x_gate_contact + 0.085}] 1.635

# wordlines on m1
mcon $x_wwl_contact 2.065
rect m1 0 1.95 $cell_width 2.18
mcon $x_diff 0.78
rect m1 0 0.665 $cell_width 0.895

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
rect nwell 0 1.245 $tap_width 2.97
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
rect m1 0 1.95 $tap_width 2.18
rect m1 0 0.665 $tap_width 0.895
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
        set wwl_y [expr {$bottom + 2.065}]
        set rwl_y [expr {$bottom + 0.78}]
    } else {
        set wwl_y [expr {$bottom + $row_pitch - 2.065}]
        set rwl_y [expr {$bottom + $row_pitch - 0.78}]
    }
    pin WWL$r m1 0.1 $wwl_y
    pin RWL$r m1 0.1 $rwl_y
}

select top cell
file mkdir build/layout
gds write build/layout/gc_array.gds
puts "gc_array: [cell_size] um"
