# sense_column layout: precharge, reference sample and hold, StrongARM latch, SR latch
source layout/common.tcl
drc off
addpath $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Six bitcell pitches wide. The StrongARM is mirrored about x = 3.66, with its
# bitline half (ZERO) on the left and its reference half (ONE) on the right.
set width 7.32
set middle 3.66
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

new_cell sense_column

# rails and the SR latch
# The nand2 pair sits between VSS and VDD like a row of kit cells, 0.27 um
# below y = 0 so that its p+ implant clears the latch pfets' by 0.38 um.
# Xset is flipped, so each cell takes its B input on its outer side, next to
# the latch half that drives it. Coordinates in this group are the cells' own.
set base -0.27
proc row_y {y} { return [expr {$y + $::base}] }
rect m1 0 [row_y -0.24] $width [row_y 0.24]
rect m1 0 [row_y 2.48] $width [row_y 2.96]
place sky130_fd_sc_hd__nand2_1 Xclear [expr {$middle - 1.38}] $base
place sky130_fd_sc_hd__nand2_1 Xset [expr {$middle + 1.38}] $base h
rect nwell 0 [row_y 1.305] $width 6.65

# Q from Xset's output to Xclear's A input
mcon 4.36 [row_y 2.2]
rect m1 3.285 [row_y 2.085] 4.505 [row_y 2.315]
rect m1 3.285 [row_y 1.19] 3.515 [row_y 2.315]
mcon 3.40 [row_y 1.19]
# QB from Xclear's output to Xset's A input, over Q on m2
mcon 2.96 [row_y 1.7]
via1 2.96 [row_y 1.7]
rect m2 2.96 [row_y 1.6] 3.92 [row_y 1.8]
via1 3.92 [row_y 1.7]
rect m1 3.79 [row_y 1.19] 4.05 [row_y 1.7]
mcon 3.92 [row_y 1.19]
# the latch outputs reach the B inputs on m2
mcon 2.51 [row_y 1.2]
via1 2.51 [row_y 1.2]
mcon 4.81 [row_y 1.2]
via1 4.81 [row_y 1.2]

# well and substrate taps beside the SR latch
foreach x {1.6 6.4} {
    rect psd [expr {$x - 0.205}] [row_y -0.125] [expr {$x + 0.205}] [row_y 0.125]
    licon_li psc $x [row_y 0] 1
    mcon $x [row_y 0]
    rect nsd [expr {$x - 0.205}] [row_y 2.595] [expr {$x + 0.205}] [row_y 2.845]
    licon_li nsc $x [row_y 2.72] 1
    mcon $x [row_y 2.72]
}

# StrongARM pfets: reset of X, reset of OUT, cross-coupled pair
# Diffusion tops line up at y = 6.15, so every gate contact sits on one row.
set pfet_top 6.15
foreach {name x w l} {
    Xreset_x_zero 0.91 0.42 0.15  Xreset_out_zero 1.91 0.42 0.15  Xlatch_p_zero 3.035 1.0 0.3
    Xlatch_p_one 4.285 1.0 0.3  Xreset_out_one 5.41 0.42 0.15  Xreset_x_one 6.41 0.42 0.15
} {
    transistor $pfet $name $x [expr {$pfet_top - $w / 2.0}] $w $l 1 top
}

# pfet sources down to the VDD rail
foreach {x y} {1.13 5.73 1.69 5.73 3.33 5.15 3.99 5.15 5.63 5.73 6.19 5.73} {
    rect m1 [expr {$x - 0.115}] [row_y 2.9] [expr {$x + 0.115}] [expr {$y + 0.05}]
}

# OUT_ZERO and OUT_ONE drains joined below the diffusion
rect m1 2.015 2.9 2.855 3.2
rect m1 2.015 2.9 2.245 5.78
rect m1 2.625 2.9 2.855 5.2
rect m1 4.465 2.9 5.305 3.2
rect m1 4.465 2.9 4.695 5.2
rect m1 5.075 2.9 5.305 5.78
via1 2.51 3.05 1
via1 4.81 3.05 1

# X drains of the reset pfets go up on m2
via1 0.69 5.94
via1 6.63 5.94

# StrongARM nfets: the cross-coupled pair over the pfet pair, the tail beside it
# The tail's gate contact meets the SAE group on the right.
set nfet_bottom 7.3
transistor $nfet Xlatch_n_zero 3.035 [expr {$nfet_bottom + 1.0}] 2.0 0.3 1 bottom
transistor $nfet Xlatch_n_one 4.285 [expr {$nfet_bottom + 1.0}] 2.0 0.3 1 bottom
transistor $nfet Xtail 5.9 [expr {$nfet_bottom + 0.5}] 1.0 0.3 1 bottom

# gate columns between the pfet and nfet contact rows
# OUT_ONE at x = 3.035, OUT_ZERO at 4.285, SAE at 5.9 (the tail)
foreach x {3.035 4.285 5.9} {
    rect m1 [expr {$x - 0.145}] 6.355 [expr {$x + 0.145}] 7.14
}
rect m1 0.765 6.355 2.055 6.63
rect m1 5.265 6.355 6.555 6.63

# cross coupling on m2
# OUT_ZERO rises on x = 2.51 and crosses at y = 6.95, OUT_ONE on x = 4.81 at
# y = 6.47; each also takes its nfet drain through a short jog at y = 7.6.
rect m2 2.41 [row_y 1.2] 2.61 7.7
rect m2 4.71 [row_y 1.2] 4.91 7.7
rect m2 2.51 6.85 4.285 7.05
via1 4.285 6.95
rect m2 3.035 6.37 4.81 6.57
via1 3.035 6.47
via1 3.33 7.6
rect m2 2.51 7.5 3.33 7.7
via1 3.99 7.6
rect m2 3.99 7.5 4.81 7.7

# SAE: the two gate groups meet on m3, which runs across the column
rect m3 0 6.32 $width 6.62
foreach x {1.41 5.91} {
    via1 $x 6.47
    via2 $x 6.47
}

# input quad
# Xin_bitline (A) and Xin_reference (B) as two two-finger diffusions, A B | B A.
# Each finger lies between an outer drain and a shared TAIL source, so both
# devices see the same diffusion ends, and each X node has two outer drains.
# Contacts from left to right: X_ZERO, TAIL, X_ONE | X_ONE, TAIL, X_ZERO.
set quad_bottom 12.45
set quad_y [expr {$quad_bottom + 0.75}]
transistor $nfet Xin_left 2.59 $quad_y 1.5 0.5 2 top
transistor $nfet Xin_right 4.73 $quad_y 1.5 0.5 2 top

# channel between the nfets and the quad, on m2 tracks:
# TAIL at y = 12.15, X_ZERO at 11.65, X_ONE at 11.15, VSS at 10.65
# The two X tracks mirror each other, so the X nodes carry equal wire.
foreach {x y} {2.74 11.65 4.58 11.15 6.195 12.15} {
    rect m1 [expr {$x - 0.115}] [expr {$nfet_bottom + 0.5}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    via1 $x $y
}
rect m1 5.49 [expr {$nfet_bottom + 0.5}] 5.72 10.81
foreach {x y} {2.59 12.15 4.73 12.15 1.8 11.65 5.52 11.65 3.38 11.15 3.94 11.15} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $quad_bottom
    via1 $x $y
}
rect m2 2.59 12.05 6.195 12.25
rect m2 0.69 11.55 5.52 11.75
rect m2 1.8 11.05 6.63 11.25
rect m2 0.59 5.94 0.79 11.75
rect m2 6.53 5.94 6.73 11.25

# VSS: a substrate tap under a stack from the VSS track up to m4
rect psd 5.605 10.445 5.855 10.855
licon_li psc 5.73 10.65
mcon 5.73 10.65 0
via1 5.73 10.65
via2 5.73 10.65
via3 5.73 10.65

# quad gates
# B fingers join on m1 and leave upward as VREF_COLUMN; A fingers rise on m2
# to RBL's line at y = 14.8.
set pad_y 14.26
rect m1 2.755 14.11 4.565 14.34
rect m1 3.545 14.11 3.775 16.415
foreach x {2.195 5.125} {
    via1 $x $pad_y
    rect m2 [expr {$x - 0.1}] $pad_y [expr {$x + 0.1}] 14.8
}
rect m2 1.8 14.7 5.125 14.9
via1 1.8 14.8

# reference and supply lines under the sampling pfets
rect m2 0 15.2 $width 15.4
rect m2 0 15.7 $width 15.9

# precharge and reference sample pfets, gated by PRE_N on m1 above them
# The diffusion tops stay at y = 17.7, under the PRE_N line, and the source
# and drain wires rise from below to meet the diffusion.
set sample_top 17.7
set sample_width 0.42
set sample_bottom [expr {$sample_top - $sample_width}]
set sample_y [expr {$sample_top - $sample_width / 2.0}]
set sample_contact [expr {$sample_bottom + 0.05}]
transistor $pfet Xprecharge 1.58 $sample_y $sample_width 0.15 1 top
transistor $pfet Xreference_sample 5.74 $sample_y $sample_width 0.15 1 top
rect m1 0 17.905 $width 18.135
rect nwell 0 16.35 $width 18.25

# precharge: VDD source, RBL drain
rect m1 1.245 15.64 1.475 $sample_contact
via1 1.36 15.8
rect m1 1.685 14.64 1.915 $sample_contact
via1 1.8 17.2
rect m2 1.7 17.2 1.9 21.0
# reference sample: VREF source, VREF_COLUMN drain
rect m1 5.845 15.14 6.075 $sample_contact
via1 5.96 15.3
rect m1 5.405 16.185 5.635 $sample_contact
rect m1 3.545 16.185 5.635 16.415

# n-tap for the sampling pfets' well
rect nsd 0.625 16.99 0.875 17.41
licon_li nsc 0.75 17.2
mcon 0.75 17.2 0
via1 0.75 17.2
rect m2 0.65 15.8 0.85 17.2

# reference hold
# An nfet gate over a channel tied to VSS. Its gate contact is on the far side
# from PRE_N, and VREF_COLUMN reaches it on m3, so PRE_N's rising edge lifts
# the hold less. The source, drain and a substrate tap reach the VSS strap on
# m4 at the right.
set hold_y 19.595
set hold_gate [expr {$hold_y + 1.275}]
transistor $nfet Xreference_hold $middle $hold_y 2.0 1.0 1 top
via1 $middle 16.3
via2 $middle 16.3
rect m3 3.51 16.3 3.81 20.5
via2 $middle 20.5
rect m2 3.5 20.315 3.82 $hold_gate
via1 $middle $hold_gate 1
rect m1 2.9 [expr {$hold_y - 1.13}] 4.42 [expr {$hold_y - 0.9}]
rect m1 4.19 [expr {$hold_y - 0.115}] 5.9 [expr {$hold_y + 0.115}]
rect psd 4.975 [expr {$hold_y - 0.205}] 5.225 [expr {$hold_y + 0.205}]
licon_li psc 5.1 $hold_y
mcon 5.1 $hold_y 0
via1 5.73 $hold_y
via2 5.73 $hold_y
via3 5.73 $hold_y
rect m4 5.49 [row_y -0.19] 5.97 [expr {$hold_y + 0.19}]
via1 5.73 [row_y 0]
via2 5.73 [row_y 0]
via3 5.73 [row_y 0]

# VDD from the rail up to the line under the sampling pfets, on m4
via1 0.3 [row_y 2.72]
via2 0.3 [row_y 2.72]
via3 0.3 [row_y 2.72]
rect m4 0.15 [row_y 2.53] 0.45 15.99
via2 0.3 15.8
via3 0.3 15.8

# ports
pin VSS m1 6.9 [row_y 0]
pin VDD m1 6.9 [row_y 2.72]
pin Q m1 3.9 [row_y 2.2]
pin QB m1 3.92 [row_y 1.45]
pin SAE m3 0.2 6.47
pin VREF m2 0.2 15.3
pin PRE_N m1 0.2 18.02
pin RBL m2 1.8 20.8

select top cell
file mkdir build/layout
gds write build/layout/sense_column.gds
puts "sense_column: [cell_size] um"
