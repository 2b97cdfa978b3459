cd [file join [file dirname [file normalize [info script]]] .. build]

# drawing helpers, coordinates in um from an origin
proc area {origin x1 y1 x2 y2} {
    lassign $origin x y
    box values [expr {$x + $x1}]um [expr {$y + $y1}]um [expr {$x + $x2}]um [expr {$y + $y2}]um
}

proc rect {layer origin x1 y1 x2 y2} {
    area $origin $x1 $y1 $x2 $y2
    paint $layer
}

proc mcon {origin x1 y1 x2 y2} {
    area $origin $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

proc via1 {origin x y} {
    area $origin [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc place {name device origin args} {
    area $origin 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer {0 0} $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set top {0 0}
set reset {0 0}
set reset_second {1.3 0}
set feedback {2.8 0}
set follower {0.5 -4.3}
set select {6.27 -13.385}

# reset and feedback in one n-well at vref
# Gates are contacted on top only, so that the drains can leave downwards on metal 1.
place mreset pfet_01v8 $reset w 2.5 l 0.15 nf 1 guard 0 botc 0
place mreset_second pfet_01v8 $reset_second w 2.5 l 0.15 nf 1 guard 0 botc 0
place mfeedback pfet_01v8 $feedback w 0.5 l 4 nf 2 guard 0 botc 0
area $top -0.3 -0.25 12.3 3.65
sky130::nwell_draw
rect m1 $feedback 0.49 1.015 8.74 1.245

# sources to the well ring
foreach origin [list $reset $reset_second] {
    rect li $origin 0.24 -0.3 0.41 0.3
}
foreach x {0.24 8.82} {
    rect li $feedback $x -0.3 [expr {$x + 0.17}] 0.3
}

# fd
foreach origin [list $reset $reset_second] {
    rect m1 $origin 0.65 -1.0 0.88 0.31
}
rect m1 $feedback 4.50 -1.0 4.73 0.31
rect m1 $top 0.65 -1.0 7.53 -0.77

# follower in the substrate
place mfollower nfet_03v3_nvt $follower w 1 l 0.9 nf 1 botc 0
rect m1 $follower 1.115 1.815 1.415 3.53
mcon $follower -0.085 1.0 0.085 1.4

# select in an isolated p-well, inside a deep n-well ringed at vdd
area $top 4.5 -15.1 11.1 -5.1
sky130::deep_nwell_draw
place mselect nfet_01v8 $select w 5 l 0.15 nf 4

# select gate
# The generator contacts the fingers alternately at the bottom and the top.
rect m1 $select -0.1 0.395 1.915 0.625
rect m1 $select -0.1 5.945 2.395 6.175
rect m1 $select -0.1 0.395 0.13 6.175

# follower output
rect m1 $follower 1.745 -0.7 1.975 0.655
via1 $follower 1.86 -0.57
via1 $select 1.05 4.785
via1 $select 2.01 4.785
rect m2 $top 2.23 -8.73 2.49 -4.74
rect m2 $top 2.23 -8.73 8.41 -8.47

# col, select sources and p-well
foreach x {0.57 1.53 2.49} {
    via1 $select $x 1.785
}
rect m2 $top 6.71 -11.73 11.8 -11.47
rect m1 $select 2.375 3.0 3.175 3.3
mcon $select 2.975 3.0 3.145 3.3

# vdd, follower drain and deep n-well ring
rect m1 $follower 0.555 -1.3 0.785 0.655
rect m1 $top 1.055 -5.6 4.6 -5.37
mcon $top 4.385 -5.6 4.555 -5.37

# vref tap
mcon $top 5.0 3.565 5.4 3.735

# ports
pin vdd 1 m1 1.055 -5.6 1.6 -5.37
pin vss 2 m1 -0.4 -3.3 0.585 -3.0
pin vref 3 m1 4.94 3.535 5.46 3.765
pin fd 4 m1 2.5 -1.0 3.0 -0.77
pin col 5 m2 11.3 -11.73 11.8 -11.47
rect m1 $reset_second 0.40 3.015 0.69 3.3
rect m1 $top 0.40 3.015 1.99 3.3
pin reset_gate 6 m1 0.40 3.015 0.69 4.3
pin select_gate 7 m1 3.0 -10.15 6.40 -9.85
pin follower 8 m2 2.23 -7.0 2.49 -6.5
pin feedback 9 m1 9.3 1.015 9.6 1.245

select top cell
drc check
drc catchup
puts "pixel: [drc list count total] DRC errors"

save pixel
gds write pixel.gds
quit -noprompt
