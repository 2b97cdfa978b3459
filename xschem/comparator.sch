v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -560 0 0 {name=p7 lab=bias}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCK1P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=clk_b1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {smallest gate on the clock pin} 80 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MCK1N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=clk_b1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 120 0 1 {name=l14 sig_type=std_logic lab=vss}
T {minimum nfet of the inverter} 80 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MCK2P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=clk_b1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {sharpens the 5 ns input edge} 480 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MCK2N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 420 150 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 sig_type=std_logic lab=clk_b1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l22 sig_type=std_logic lab=vss}
T {minimum nfet of the inverter} 480 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MCK3P
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l24 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 820 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {weak pull-up slows the start of precharge against kickback} 880 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MCK3N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 90 0 1 {name=l27 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 820 150 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 120 0 0 {name=l29 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 820 120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {fast start of evaluation} 880 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MTAIL
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {minimum switch, little clock coupling} 80 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MLIM
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l35 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 420 430 0 1 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 400 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {always on, limits the tail current to spread the kickback} 480 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MINP
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 630 0 1 {name=l40 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {4 um2 for about 4 mV offset sigma, narrow for low overlap kickback} 80 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MINN
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 630 0 1 {name=l44 sig_type=std_logic lab=node_n}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 sig_type=std_logic lab=pre_a}
C {devices/lab_pin.sym} 420 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {matched to MINP} 480 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MLPP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l47 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} 20 830 0 1 {name=l48 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l49 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {L 0.5 um, latch offset is divided by the input gain} 80 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MLPN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l51 sig_type=std_logic lab=node_n}
C {devices/lab_pin.sym} 420 830 0 1 {name=l52 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 380 800 0 0 {name=l53 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} 420 800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {matched to MLPP} 480 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MLNP
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l55 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l57 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l58 sig_type=std_logic lab=vss}
T {L 0.5 um for matching, minimum width} 80 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MLNN
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 1 {name=l59 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l61 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l62 sig_type=std_logic lab=vss}
T {matched to MLNP} 480 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MEQN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 1 {name=l63 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} 820 630 0 1 {name=l64 sig_type=std_logic lab=node_n}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 820 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {equalizes the internal nodes instead of a hard reset, less clock charge on the inputs} 880 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MEQP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l67 sig_type=std_logic lab=node_n}
C {devices/lab_pin.sym} 820 830 0 1 {name=l68 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} 780 800 0 0 {name=l69 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 820 800 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {complementary, cancels most of the switch charge} 880 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MPRE1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l72 sig_type=std_logic lab=pre_foot}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l73 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {minimum switch, little clock coupling} 1280 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MPRE2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l75 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l76 sig_type=std_logic lab=pre_foot}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l77 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l78 sig_type=std_logic lab=vss}
T {matched to MPRE1} 1680 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MFOOT1
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l79 sig_type=std_logic lab=pre_foot}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l80 sig_type=std_logic lab=foot_mid}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l82 sig_type=std_logic lab=vss}
T {always on, limits the reset current to spread the kickback} 1280 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MFOOT2
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l83 sig_type=std_logic lab=foot_mid}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l86 sig_type=std_logic lab=vss}
T {stacked with MFOOT1} 1280 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MSIP
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l88 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l89 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {high threshold so a common-mode rise does not set both} 80 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MSIN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l91 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l93 sig_type=std_logic lab=lat_n}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l94 sig_type=std_logic lab=vss}
T {minimum nfet of the inverter} 80 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MRIP
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l96 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l97 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {matched to MSI} 480 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1420 0 0 {name=MRIN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1390 0 1 {name=l99 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l101 sig_type=std_logic lab=lat_p}
C {devices/lab_pin.sym} 420 1420 0 1 {name=l102 sig_type=std_logic lab=vss}
T {minimum nfet of the inverter} 480 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MQPA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l104 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l105 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {holds the decision through precharge} 80 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MQPB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l108 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l109 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {same as the other pull-up} 380 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=MQNA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l111 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l112 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l113 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l114 sig_type=std_logic lab=vss}
T {double width for the series pair} 80 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=MQNB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l115 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l117 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l118 sig_type=std_logic lab=vss}
T {double width for the series pair} 80 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MQBPA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l120 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l121 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {matched to the other nand} 780 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MQBPB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l124 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l125 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {same as the other pull-up} 1080 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1720 0 0 {name=MQBNA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1690 0 1 {name=l127 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 720 1750 0 1 {name=l128 sig_type=std_logic lab=q_b_mid}
C {devices/lab_pin.sym} 680 1720 0 0 {name=l129 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 720 1720 0 1 {name=l130 sig_type=std_logic lab=vss}
T {double width for the series pair} 780 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1840 0 0 {name=MQBNB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1810 0 1 {name=l131 sig_type=std_logic lab=q_b_mid}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1840 0 0 {name=l133 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 1840 0 1 {name=l134 sig_type=std_logic lab=vss}
T {double width for the series pair} 780 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MOUTP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l136 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l137 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {fixed latch load, drives 5 fF and a bridge} 80 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MOUTN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l139 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l141 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l142 sig_type=std_logic lab=vss}
T {minimum nfet of the inverter} 80 2110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=Mpre_bias
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=lpre1 lab=vdd}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=lpre2 lab=bias}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=lpre3 lab=bias}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=lpre4 lab=vdd}
T {diode for the 1 uA that column_bias sinks} 40 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1400 0 0 {name=Mpre_tail
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1430 0 1 {name=lpre5 lab=vdd}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=lpre6 lab=bias}
C {devices/lab_pin.sym} 420 -1370 0 1 {name=lpre7 lab=pre_tail}
C {devices/lab_pin.sym} 420 -1400 0 1 {name=lpre8 lab=vdd}
T {twice the diode; about 1.5 uA, as the pair leaves it 0.16 V at 1.71 V and -40 C} 440 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1400 0 0 {name=Mpre_p[2:0]
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1430 0 1 {name=lpre9 lab=pre_tail}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=lpre10 lab=inp}
C {devices/lab_pin.sym} 820 -1370 0 1 {name=lpre11 lab=pre_a}
C {devices/lab_pin.sym} 820 -1400 0 1 {name=lpre12 lab=pre_tail}
T {three 4 um by 1 um units a side, 12 um2 for 2.5 to 2.6 mV sigma; pfet_01v8 has half the mismatch of lvt for the area} 840 -1460 0 0 0.2 0.2 {}
T {a larger pair loads col enough that its step response at ss_cold passes the first cut's kickback} 840 -1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1400 0 0 {name=Mpre_n[2:0]
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1430 0 1 {name=lpre13 lab=pre_tail}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=lpre14 lab=inn}
C {devices/lab_pin.sym} 1220 -1370 0 1 {name=lpre15 lab=pre_b}
C {devices/lab_pin.sym} 1220 -1400 0 1 {name=lpre16 lab=pre_tail}
T {matched to Mpre_p} 1240 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -1400 0 0 {name=Rload_a[7:0]
L=49.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -1430 0 1 {name=lpre17 lab=pre_a,load_a[6:0]}
C {devices/lab_pin.sym} 1600 -1370 0 1 {name=lpre18 lab=load_a[6:0],vss}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=lpre19 lab=vss}
T {eight 50 kohm units from each output to vss: outputs near 0.31 V and a gain of 4.3 to 6.7 over the corners, which divides the latch offset} 1640 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1400 0 0 {name=Rload_b[7:0]
L=49.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -1430 0 1 {name=lpre20 lab=pre_b,load_b[6:0]}
C {devices/lab_pin.sym} 2000 -1370 0 1 {name=lpre21 lab=load_b[6:0],vss}
C {devices/lab_pin.sym} 1980 -1400 0 0 {name=lpre22 lab=vss}
T {matched to Rload_a} 2040 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1400 0 0 {name=Ckick_a model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -1430 0 0 {name=lpre23 sig_type=std_logic lab=pre_a}
C {devices/lab_pin.sym} 2400 -1370 0 0 {name=lpre24 sig_type=std_logic lab=vss}
T {125 fF holds the output against the latch's clock edges, which the wider pair would pass on to col} 2460 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -1400 0 0 {name=Ckick_b model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -1430 0 0 {name=lpre25 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 2800 -1370 0 0 {name=lpre26 sig_type=std_logic lab=vss}
T {matched to Ckick_a} 2860 -1460 0 0 0.2 0.2 {}
T {offset is cut by pair area and gain rather than stored, because storage would need a phase of its own from the logic and more switches on col} 800 -1600 0 0 0.2 0.2 {}
T {the preamplifier inverts, so the output from inp drives the latch input on the inn side} 800 -1550 0 0 0.2 0.2 {}
