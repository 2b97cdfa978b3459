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
set feedback {2.8 0}
set follower {0.5 -5.8}
set select {6.27 -15.885}

# reset and feedback in one n-well at vref
# The two reset fingers share their drain on fd. The generator contacts them at opposite ends, so the
# reset gate runs round the left side.
place mreset pfet_01v8 $reset w 2.5 l 0.15 nf 2 guard 0
place mfeedback pfet_01v8 $feedback w 0.5 l 4 nf 2 guard 0 botc 0
area $top -0.3 -0.25 12.3 3.85
sky130::nwell_draw
rect m1 $feedback 0.49 1.015 8.74 1.245

# sources to the well ring
rect li $reset -0.3 1.6 0.41 1.8
rect li $reset 1.2 -0.3 1.37 0.6
foreach x {0.24 8.82} {
    rect li $feedback $x -0.3 [expr {$x + 0.17}] 0.3
}

# fd
via1 $reset 0.805 1.75
rect m2 $reset 0.675 1.62 2.46 1.88
rect m2 $reset 2.2 -1.4 2.46 1.88
rect m1 $reset 2.15 -1.4 2.51 -0.77
via1 $reset 2.33 -1.2
rect m1 $feedback 4.50 -1.0 4.73 0.31
rect m1 $top 1.55 -1.0 7.53 -0.77

# reset gate
rect m1 $reset -0.2 0.065 0.71 0.295
rect m1 $reset -0.2 0.065 0.03 3.435
rect m1 $reset -0.2 3.205 1.19 3.435

# compensation line beside the fd bar
# Its 5.2 um run at minimum spacing is the compensation capacitor, about 0.67 fF in the extraction.
rect m1 $top -0.4 -0.63 6.76 -0.40

# follower in the substrate
place mfollower nfet_03v3_nvt $follower w 2.5 l 0.9 nf 1 botc 0
rect m1 $follower 1.115 3.315 1.415 5.03
mcon $follower -0.085 2.5 0.085 2.9

# select in an isolated p-well, inside a deep n-well ringed at vdd
area $top 4.5 -17.6 11.1 -5.1
sky130::deep_nwell_draw
place mselect nfet_01v8 $select w 7.5 l 0.15 nf 4

# select gate
# The generator contacts the fingers alternately at the bottom and the top.
rect m1 $select -0.1 0.395 1.915 0.625
rect m1 $select -0.1 8.445 2.395 8.675
rect m1 $select -0.1 0.395 0.13 8.675

# follower output
rect m1 $follower 1.745 -0.7 1.975 0.655
via1 $follower 1.86 -0.57
via1 $select 1.05 7.285
via1 $select 2.01 7.285
rect m2 $top 2.23 -8.73 2.49 -4.74
rect m2 $top 2.23 -8.73 8.41 -8.47

# col, select sources and p-well
foreach x {0.57 1.53 2.49} {
    via1 $select $x 4.285
}
rect m2 $top 6.71 -11.73 11.8 -11.47
rect m1 $select 2.375 5.5 3.175 5.8
mcon $select 2.975 5.5 3.145 5.8

# vdd, follower drain and deep n-well ring
rect m1 $follower 0.555 -1.6 0.785 0.655
rect m1 $top 1.055 -7.3 4.6 -7.07
mcon $top 4.385 -7.3 4.555 -7.07

# vref tap
mcon $top 5.0 3.765 5.4 3.935

# ports
pin vdd 1 m1 1.055 -7.3 1.6 -7.07
pin vss 2 m1 -0.4 -3.3 0.585 -3.0
pin vref 3 m1 4.94 3.735 5.46 3.965
pin fd 4 m1 2.5 -1.0 3.0 -0.77
pin col 5 m2 11.3 -11.73 11.8 -11.47
pin reset_gate 6 m1 0.42 3.205 0.71 4.5
pin select_gate 7 m1 3.0 -10.15 6.40 -9.85
pin follower 8 m2 2.23 -7.0 2.49 -6.5
pin feedback 9 m1 9.3 1.015 9.6 1.245
pin compensation 10 m1 -0.4 -0.63 -0.1 -0.40

select top cell
drc check
drc catchup
puts "pixel: [drc list count total] DRC errors"

save pixel
gds write pixel.gds
quit -noprompt
