# output goes to build/ beside this folder
cd [file join [file dirname [file normalize [info script]]] .. build]
drc off
snap internal
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# straight wire on a centre line
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# stacked vias at one point; the via1 enclosures are stretched vertically so that vias on the
# 0.44 um source and drain strips of a short device keep their spacing
proc via {x y levels} {
    foreach level $levels {
        switch $level {
            1 {set cut 0.13; set pads {metal1 0.13 0.18 metal2 0.13 0.18}}
            2 {set cut 0.14; set pads {metal2 0.14 0.19 metal3 0.25 0.25}}
            3 {set cut 0.16; set pads {metal3 0.21 0.16 metal4 0.165 0.165}}
        }
        foreach {layer dx dy} $pads {
            rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
        rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# kit device with the lower left corner of its guard ring's centre line at x y
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

# The generators put a device's strips l + 0.29 um apart and 0.475 um inside its guard ring, and its
# gate contacts 0.515 um (pmos) or 0.51 um (nmos) inside the ring. Every position below follows.
set pmos {topc 1 botc 0 viagb 100}
set nmos {topc 0 botc 1 viagt 100}
set vss_y 15.6

# channel tracks and hop levels
array set track {smp_n 4.2 out 7.0 d2 7.8 sum 8.6 vcm 9.4 c2f 10.6 az_p 11.4 smp_p 11.4 n_tg 12.2 az_n 12.2 smp_h 12.2}
set hop_low 3.6
set hop_mid 6.0
set jog_y 13.0

# capacitor unit centres; the summing node comes down between columns 2 and 3, beside a shield
for {set i 0} {$i < 6} {incr i} {set ux($i) [expr {2.305 + 11.11 * $i}]}
for {set j 0} {$j < 4} {incr j} {set uy($j) [expr {23.575 + 9.65 * $j}]}
set sum_x [expr {$ux(3) - 5.015}]
set shield_x [expr {$ux(2) + 5.375}]

# switch and inverter columns: pmos, nmos (name w l) and the side of the drain
set columns {
    S1 {MSP1 0.84 0.15} {MSN1 0.42 0.15} 1
    S2 {MSP2 0.84 0.15} {MSN2 0.42 0.15} 1
    S3 {MSP3 0.84 0.15} {MSN3 0.42 0.15} 1
    T1 {MINP 1 0.15} {MINN 0.5 0.15} 0
    K1 {} {MCL 0.42 0.15} 0
    T3 {MINP2 0.42 0.15} {MINN2 1 0.15} 0
    T2 {MOP 2 0.15} {MON 1 0.15} 0
    A4 {MDP2 0.84 0.15} {MDN2 0.42 1} -1
    A3 {MDP1 0.42 1} {MDN1 0.42 0.15} -1
    A2 {MAP2 0.84 0.15} {MAN2 0.42 0.15} -1
    A1 {MAP1 0.84 0.15} {MAN1 0.42 0.15} -1
    F1 {} {MFB 0.84 0.15} 0
    F2 {MFC 0.84 0.15} {MFD 0.42 0.15} 0
    F3 {} {MVC 1 0.15} 0
}
set index 0
foreach {column pdev ndev side} $columns {
    set cx [expr {1.25 + 2.5 * $index}]
    set x($column) $cx
    foreach {kind dev} [list p $pdev n $ndev] {
        if {$dev eq {}} continue
        lassign $dev name w l
        set half [expr {($l + 0.29) / 2}]
        set left_x [expr {$cx - $half - 0.57}]
        if {$kind eq "p"} {
            device $name pfet_01v8 $left_x 0 w $w l $l {*}$pmos
            set gate($column,p) [expr {$w + 0.795}]
            set strip($column,p) [expr {0.475 + $w / 2}]
            set rail 0
        } else {
            device $name nfet_01v8 $left_x [expr {$vss_y - $w - 1.26}] w $w l $l {*}$nmos
            set gate($column,n) [expr {$vss_y - $w - 0.75}]
            set strip($column,n) [expr {$vss_y - 0.475 - $w / 2}]
            set rail [expr {$vss_y - 0.6}]
        }
        set left($column,$kind) [expr {$cx - $half}]
        set right($column,$kind) [expr {$cx + $half}]
        if {$side != 0} {
            set drain($column,$kind) [expr {$cx + $side * $half}]
            set source [expr {$cx - $side * $half}]
            rect metal1 [expr {$source - 0.115}] $rail [expr {$source + 0.115}] [expr {$rail + 0.6}]
        }
    }
    incr index
}

# inverters: gate and drain straight across the channel, the drain jogging where the lengths differ
foreach column {S1 S2 S3 A4 A3 A2 A1} {
    wire metal1 0.2 $x($column) $gate($column,p) $x($column) $gate($column,n)
    via $drain($column,p) $strip($column,p) 1
    via $drain($column,n) $strip($column,n) 1
    wire metal2 0.26 $drain($column,p) $strip($column,p) $drain($column,p) $jog_y
    wire metal2 0.26 $drain($column,p) $jog_y $drain($column,n) $jog_y
    wire metal2 0.26 $drain($column,n) $jog_y $drain($column,n) $strip($column,n)
}

# transmission gates: col, mid and c1l each a column apart, so that a column swing reaches c1l
# only through mid, which the clamp holds at vcm
foreach column {T1 T3 T2} {
    foreach edge [list $left($column,p) $right($column,p)] {
        via $edge $strip($column,p) 1
        via $edge $strip($column,n) 1
    }
}
foreach {column edge} [list T1 $left(T1,p) T3 $left(T3,p) T2 $left(T2,p) T2 $right(T2,p)] {
    wire metal2 0.26 $edge $strip($column,p) $edge $strip($column,n)
}
set c1l_x [expr {$right(T3,p) + 1.0}]
wire metal2 0.26 $right(T3,p) $strip(T3,p) $c1l_x $strip(T3,p)
wire metal2 0.26 $right(T3,n) $strip(T3,n) $c1l_x $strip(T3,n)

# mid joins the outer gate's strips through the clamp's column, away from col, because the
# column swing that couples into mid is passed on to vcm by the clamp
wire metal2 0.26 $right(T1,p) $strip(T1,p) $left(T3,p) $strip(T1,p)
wire metal2 0.26 $right(T1,n) $strip(T1,n) $left(K1,n) $strip(T1,n)
foreach {edge net_y} [list $left(K1,n) $strip(T1,p) $right(K1,n) $track(vcm)] {
    via $edge $strip(K1,n) 1
    wire metal2 0.26 $edge $strip(K1,n) $edge $net_y
}
via $right(K1,n) $track(vcm) 2

# one-column hops from a drain to the next gate
foreach {from to} {S1 S2 S2 S3 A1 A2 A2 A3 A3 A4} {
    set hop [expr {$x($to) + ($x($from) > $x($to) ? 0.75 : -0.75)}]
    wire metal2 0.26 $drain($from,p) $hop_mid $hop $hop_mid
    via $hop $hop_mid 1
    wire metal1 0.2 $hop $hop_mid $x($to) $hop_mid
}
wire metal2 0.26 $drain(A4,p) $hop_low [expr {$x(T2) + 0.75}] $hop_low

# gates of the transmission gates and of the summing node switches
foreach {column kind y offset levels} [list \
    T1 p $track(smp_n) -0.75 {1 2}   T1 n $track(smp_p) -0.75 {1 2} \
    T3 p $track(smp_n) -0.75 {1 2}   T3 n $track(smp_p) -0.75 {1 2} \
    K1 n $track(smp_h) -0.75 {1 2} \
    T2 p $hop_low 0.75 1             T2 n $track(n_tg) 0.75 {1 2} \
    F1 n $track(az_p) -1 {1 2}       F2 n $track(az_n) -1 {1 2} \
    F3 n $track(az_p) -1 {1 2}] {
    set hop [expr {$x($column) + $offset}]
    wire metal1 0.2 $x($column) $gate($column,$kind) $x($column) $y
    wire metal1 0.2 $x($column) $y $hop $y
    via $hop $y $levels
}

# summing node switches: out, vcm and c2f down to their tracks, sum up to the summing node's metal4
foreach {column strip_x net} [list F1 $left(F1,n) out F3 $left(F3,n) vcm F3 $right(F3,n) c2f] {
    via $strip_x $strip($column,n) 1
    wire metal2 0.26 $strip_x $strip($column,n) $strip_x $track($net)
    via $strip_x $track($net) 2
}
set sum_y $strip(F2,n)
foreach {column strip_x} [list F1 $right(F1,n) F2 $left(F2,n) F2 $right(F2,n)] {
    via $strip_x $strip($column,n) 1
    wire metal2 0.26 $strip_x $strip($column,n) $strip_x $sum_y
}
wire metal2 0.26 $right(F1,n) $sum_y $right(F2,n) $sum_y
via $sum_x $sum_y {2 3}

# leakage twin above MFD, strips and gate on sum
foreach strip_x [list $left(F2,p) $right(F2,p)] {
    via $strip_x $strip(F2,p) 1
    wire metal2 0.26 $strip_x $strip(F2,p) $strip_x $sum_y
}
via $x(F2) $gate(F2,p) 1
rect metal2 [expr {$left(F2,p) - 0.13}] [expr {$gate(F2,p) - 0.18}] [expr {$right(F2,p) + 0.13}] [expr {$gate(F2,p) + 0.18}]

# digital tracks
foreach {net x1 x2} [list \
    smp_n $drain(S1,p) [expr {$x(T3) - 0.75}] \
    smp_p $drain(S2,p) [expr {$x(T3) - 0.75}] \
    smp_h $drain(S3,p) [expr {$x(K1) - 0.75}] \
    n_tg [expr {$x(T2) + 0.75}] $drain(A3,p) \
    az_n $drain(A1,p) [expr {$x(F2) - 1}] \
    az_p $drain(A2,p) [expr {$x(F3) - 1}] \
    c2f $right(T2,p) $right(F3,n)] {
    wire metal3 0.4 $x1 $track($net) $x2 $track($net)
}
foreach {via_x net} [list $drain(S1,p) smp_n $drain(S2,p) smp_p $drain(S3,p) smp_h $drain(A3,p) n_tg $drain(A1,p) az_n $drain(A2,p) az_p \
        $right(T2,p) c2f $left(T2,p) out] {
    via $via_x $track($net) 2
}

# ota: input pair in its own well on the tail, mirror above it, bias and second stage to the right;
# devices sharing a well sit 0.5 um apart because the guard ring contacts of abutted devices collide
set n_y [expr {$vss_y - 5.26}]
set x1 36.04
set x2 [expr {$x1 + 4.22}]
set cx1 [expr {$x1 + 1.86}]
set cx2 [expr {$x2 + 1.86}]
set c3 [expr {$cx1 - 1.145}]
set c4 [expr {$cx2 + 1.145}]
set cb [expr {$x2 + 7.435}]
set ct [expr {$cb + 5.075}]
set c7 [expr {$ct + 8.51}]
set ota_right [expr {$c7 + 5.15}]
device M1 pfet_01v8_lvt $x1 0 w 5 l 1 nf 2 {*}$pmos
device M2 pfet_01v8_lvt $x2 0 w 5 l 1 nf 2 {*}$pmos
device M3 nfet_01v8 [expr {$c3 - 1.715}] $n_y w 4 l 2 nf 1 {*}$nmos
device M4 nfet_01v8 [expr {$c4 - 1.715}] $n_y w 4 l 2 nf 1 {*}$nmos
device MB pfet_01v8 [expr {$cb - 1.715}] 0 w 4 l 2 nf 1 {*}$pmos
device MT pfet_01v8 [expr {$ct - 2.86}] 0 w 4 l 2 nf 2 {*}$pmos
device M7 pfet_01v8 [expr {$c7 - 5.15}] 0 w 4 l 2 nf 4 {*}$pmos
device M6 nfet_01v8 [expr {$c7 - 5.15}] $n_y w 4 l 2 nf 4 {*}$nmos

# sources to the rails and to the tail rings, which are joined
foreach source [list [expr {$cx1 - 1.29}] [expr {$cx1 + 1.29}] [expr {$cx2 - 1.29}] [expr {$cx2 + 1.29}] \
        [expr {$cb - 1.145}] [expr {$ct - 2.29}] [expr {$ct + 2.29}] \
        [expr {$c7 - 4.58}] $c7 [expr {$c7 + 4.58}]] {
    rect metal1 [expr {$source - 0.115}] 0 [expr {$source + 0.115}] 0.6
}
foreach source [list [expr {$c3 - 1.145}] [expr {$c4 + 1.145}] [expr {$c7 - 4.58}] $c7 [expr {$c7 + 4.58}]] {
    rect metal1 [expr {$source - 0.115}] [expr {$vss_y - 0.6}] [expr {$source + 0.115}] $vss_y
}
rect metal1 [expr {$x1 + 3.6}] -0.115 [expr {$x2 + 0.12}] 0.115

# gate bars with the bias and mirror diodes
set n_gate [expr {$n_y + 0.51}]
wire metal1 0.23 [expr {$cx1 - 1.01}] 5.795 [expr {$cx1 + 1.01}] 5.795
wire metal1 0.23 [expr {$cx2 - 1.01}] 5.795 [expr {$cx2 + 1.01}] 5.795
wire metal1 0.23 [expr {$c3 - 0.865}] $n_gate [expr {$c4 + 0.865}] $n_gate
wire metal1 0.23 [expr {$c7 - 4.3}] $n_gate [expr {$c7 + 4.3}] $n_gate
wire metal1 0.23 [expr {$cb - 0.865}] 4.795 [expr {$cb + 1.26}] 4.795
wire metal1 0.23 [expr {$ct - 2.0}] 4.795 [expr {$c7 + 4.3}] 4.795
rect metal1 [expr {$cb + 1.03}] 4.4 [expr {$cb + 1.26}] 4.91
rect metal1 [expr {$cx1 - 0.115}] [expr {$n_gate - 0.115}] [expr {$cx1 + 0.115}] [expr {$n_y + 0.9}]

# first stage drains, d2 going on up to the nulling resistor
foreach {drain_x top} [list $cx1 13.125 $cx2 17.5] {
    via $drain_x 2.975 1
    via $drain_x 13.125 1
    wire metal2 0.26 $drain_x 2.975 $drain_x $top
}
via $cx2 $track(d2) 2

# second stage drains
foreach drain_x [list [expr {$c7 - 2.29}] [expr {$c7 + 2.29}]] {
    via $drain_x 2.475 1
    via $drain_x 13.125 1
    wire metal2 0.26 $drain_x 2.475 $drain_x 13.125
    via $drain_x $track(out) 2
}

# tail from the bias copies to the input pair
via $ct 1.0 1
wire metal2 0.3 $ct 1.0 $ct 0
wire metal2 0.3 $ct 0 [expr {$cx2 + 1.29}] 0
via [expr {$cx2 + 1.29}] 0 1

# gate stubs to the tracks, and the tracks
set cc_x [expr {$ota_right + 1.5}]
foreach {stub_x from net} [list [expr {$cx1 - 0.7}] 5.8 sum [expr {$cx2 + 0.7}] 5.8 vcm \
        [expr {$c7 - 3.435}] $n_gate d2] {
    wire metal1 0.26 $stub_x $from $stub_x $track($net)
    via $stub_x $track($net) {1 2}
}
foreach {net x1 x2} [list sum $sum_x [expr {$cx1 - 0.7}] vcm $right(K1,n) [expr {$cx2 + 0.7}] \
        d2 $cx2 [expr {$c7 - 3.435}] out $left(T2,p) [expr {$cc_x + 0.5}]] {
    wire metal3 0.4 $x1 $track($net) $x2 $track($net)
}

# nulling resistor above the vss rail, miller capacitor to the right
set rz [expr {$cx2 + 11.0}]
device RZ res_high_po_0p69 [expr {$rz - 12.645}] 16.59 l 20 viagr 100
select cell RZ
clockwise 90
select clear
via $cx2 17.5 1
via [expr {$rz + 11.0}] 17.5 {1 2 3}
wire metal4 0.6 [expr {$rz + 11.0}] 17.5 [expr {$cc_x + 1.0}] 17.5
device CC cap_mim_m3_1 $cc_x -3.2 w 30 l 30

# bias filter above the miller capacitor: the mirror gates leave the diode for the bar on the
# right, and ibias, the filtered bias and vdd come up between the ota and the capacitor
# The filter's guard rings have no metal, so that the vdd line to the gates can cross them.
set bias_x [expr {$ota_right + 0.3}]
set ibias_x [expr {$ota_right + 0.8}]
set supply_x [expr {$ota_right + 1.2}]
set cf_x [expr {$ota_right + 3.0}]
set cf_y 28.5
set filter_x [expr {$cf_x + 1.5}]
set filter_y 30.0
set filter_left [expr {$filter_x + 0.57}]
set filter_right [expr {$filter_x + 15.86}]
for {set k 0} {$k < 4} {incr k} {
    set fy($k) [expr {$filter_y + 2.4 * $k}]
    device MR[expr {$k + 1}] nfet_01v8 $filter_x $fy($k) w 0.42 l 15 topc 0 botc 1
    set fs($k) [expr {$fy($k) + 0.995}]
    via $filter_left $fs($k) 1
    via $filter_right $fs($k) 1
}
wire metal2 0.26 $filter_right $fs(0) $filter_right $fs(1)
wire metal2 0.26 $filter_left $fs(1) $filter_left $fs(2)
wire metal2 0.26 $filter_right $fs(2) $filter_right $fs(3)

# ibias from the diode's bar on metal3, the filtered bias on metal2
# Metal3 turns down before the ota's edge, because it must keep 1.34 um from the capacitors.
set turn_x [expr {$ota_right - 0.1}]
via $cb 4.795 {1 2}
wire metal3 0.4 $cb 4.795 $turn_x 4.795
via $turn_x 4.795 2
wire metal2 0.26 $turn_x 4.795 $ibias_x 4.795
wire metal2 0.26 $ibias_x 4.795 $ibias_x $fs(0)
wire metal2 0.26 $ibias_x $fs(0) $filter_left $fs(0)
via [expr {$c7 + 4.1}] 4.795 1
wire metal2 0.26 [expr {$c7 + 4.1}] 4.795 [expr {$c7 + 4.1}] 5.6
wire metal2 0.26 [expr {$c7 + 4.1}] 5.6 $bias_x 5.6
wire metal2 0.26 $bias_x 5.6 $bias_x $fs(3)
wire metal2 0.26 $bias_x $fs(3) $filter_left $fs(3)

# filter gates on vdd, the capacitor's bottom plate on the filtered bias and its top plate on vdd
set gate_x [expr {$filter_x + 7.8}]
wire metal1 0.3 $supply_x -1.3 $supply_x [expr {$filter_y + 10.0}]
wire metal1 0.3 $supply_x [expr {$filter_y - 0.5}] $gate_x [expr {$filter_y - 0.5}]
wire metal1 0.3 $gate_x [expr {$filter_y - 0.5}] $gate_x [expr {$fy(3) + 0.51}]
device CF cap_mim_m3_1 $cf_x $cf_y w 22 l 26
via $bias_x $fs(3) 2
wire metal3 0.4 $bias_x $fs(3) [expr {$cf_x + 0.5}] $fs(3)
via $supply_x [expr {$filter_y + 10.0}] {1 2 3}
wire metal4 0.6 $supply_x [expr {$filter_y + 10.0}] [expr {$cf_x + 1.0}] [expr {$filter_y + 10.0}]

# supply rails; the vdd rail stays clear of the tail rings
rect metal1 -2 [expr {$vss_y - 0.115}] $ota_right 16.3
rect metal1 [expr {$rz - 12.5}] 16.3 [expr {$rz + 12.5}] 16.65
rect metal1 -0.5 -1.3 [expr {$supply_x + 0.15}] -0.6
rect metal1 -0.5 -0.6 [expr {$x(F2) + 1.055}] 0.115
rect metal1 [expr {$cb - 1.715}] -0.6 $ota_right 0.115

# the digital pmos wells and the leakage twin's are joined into one, which needs a tap of its own
rect nwell -0.8 -0.265 [expr {$x(F2) + 1.055}] 3.575
rect nsubdiff -0.455 0.395 -0.045 0.805
rect nsubdiffcont -0.335 0.515 -0.165 0.685
rect locali -0.335 0.435 -0.165 0.765
rect viali -0.335 0.515 -0.165 0.685
rect metal1 -0.365 0 -0.135 0.745

# c1 (A) and c2 (B) units common-centroid, in a ring of dummies (D) with both plates on vss
set pattern {D D D D D D  D A B B A D  D B A A B D  D D D D D D}
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        device unit_${i}_$j cap_mim_m3_1 [expr {$ux($i) - 4.805}] [expr {$uy($j) - 4.075}] w 7.75 l 7.75
        switch [lindex $pattern [expr {6 * $j + $i}]] {
            A {via [expr {$ux($i) + 3.75}] [expr {$uy($j) + 2}] 2}
            B {via [expr {$ux($i) + 3.75}] [expr {$uy($j) - 2}] 2}
            D {rect metal4 [expr {$ux($i) + 2.9}] [expr {$uy($j) - 3.6}] [expr {$ux($i) + 4.785}] [expr {$uy($j) + 3.6}]}
        }
    }
}

# dummy ring, open under the summing node's way down; the shield keeps the summing node off the
# c2f plate that it passes, which would otherwise add to C2 alone
for {set i 0} {$i < 5} {incr i} {
    foreach j {0 3} {
        if {$i == 2 && $j == 0} continue
        rect metal4 [expr {$ux($i) + 4.0}] [expr {$uy($j) - 1}] [expr {$ux([expr {$i + 1}]) - 4.2}] [expr {$uy($j) + 1}]
    }
}
for {set j 0} {$j < 3} {incr j} {
    foreach i {0 5} {
        rect metal4 [expr {$ux($i) - 1}] [expr {$uy($j) + 3.5}] [expr {$ux($i) + 1}] [expr {$uy([expr {$j + 1}]) - 3.5}]
    }
}
set middle [expr {($uy(1) + $uy(2)) / 2}]
rect metal4 [expr {$ux(2) + 4.0}] [expr {$uy(0) - 1}] [expr {$shield_x + 0.15}] [expr {$uy(0) + 1}]
wire metal4 0.3 $shield_x $uy(0) $shield_x [expr {$middle - 0.8}]
set tie_x [expr {$ux(0) + 3.75}]
via $tie_x [expr {$uy(0) - 2}] 2
wire metal2 0.3 $tie_x [expr {$uy(0) - 2}] $tie_x 16.0
via $tie_x 16.0 1

# bottom plates on metal2 lines under the units; c2f crosses the c1l line on metal1
set c2f_x $right(T2,p)
wire metal2 0.3 $c1l_x [expr {$uy(1) + 2}] [expr {$ux(4) + 3.75}] [expr {$uy(1) + 2}]
wire metal2 0.3 $c1l_x [expr {$uy(2) + 2}] [expr {$ux(3) + 3.75}] [expr {$uy(2) + 2}]
wire metal2 0.3 $c2f_x [expr {$uy(1) - 2}] [expr {$ux(3) + 3.75}] [expr {$uy(1) - 2}]
wire metal2 0.3 $c2f_x [expr {$uy(2) - 2}] [expr {$ux(4) + 3.75}] [expr {$uy(2) - 2}]
wire metal2 0.26 $c1l_x $strip(T3,p) $c1l_x [expr {$uy(2) + 2}]
wire metal2 0.26 $c2f_x $strip(T2,n) $c2f_x [expr {$uy(1) - 2}]
via $c2f_x [expr {$uy(1) - 2}] 1
via $c2f_x [expr {$uy(2) - 2}] 1
wire metal1 0.26 $c2f_x [expr {$uy(1) - 2}] $c2f_x [expr {$uy(2) - 2}]

# top plates on sum
for {set i 1} {$i <= 4} {incr i} {
    rect metal4 [expr {$ux($i) - 1}] [expr {$uy(1) + 3.5}] [expr {$ux($i) + 1}] [expr {$uy(2) - 3.5}]
}
rect metal4 [expr {$ux(1) - 4.41}] [expr {$middle - 0.3}] [expr {$ux(4) + 2.95}] [expr {$middle + 0.3}]
wire metal4 0.3 $sum_x $track(sum) $sum_x $middle
via $sum_x $track(sum) 3

# ports, then the inner nets that benches probe
foreach {net layer label_x label_y} [list vdd metal1 10 -1.0 vss metal1 10 16.0 \
        col metal2 $left(T1,p) 8.0 vcm metal3 [expr {$x(T2) + 1}] $track(vcm) out metal3 [expr {$cx1 + 2}] $track(out) \
        az metal1 $x(A1) 8.0 smp metal1 $x(S1) 8.0 ibias metal1 [expr {$cb - 0.4}] 4.795] {
    box ${label_x}um ${label_y}um ${label_x}um ${label_y}um
    label $net c $layer
    port make
}
foreach {net layer label_x label_y} [list sum metal3 [expr {$sum_x + 1}] $track(sum) c1l metal2 $c1l_x 17.5 \
        c2f metal2 $c2f_x 17.5 az_p metal3 [expr {$x(A2) + 1}] $track(az_p) \
        n_tg metal3 [expr {$x(T2) + 1.5}] $track(n_tg) mid metal2 $left(T3,p) 8.0] {
    box ${label_x}um ${label_y}um ${label_x}um ${label_y}um
    label $net c $layer
}

save cds_amp
gds write cds_amp.gds

# the full drc style switches the output style, so it runs after the gds is written
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"
quit -noprompt
