v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -600 -680 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -600 -640 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=az}
C {devices/ipin.sym} -600 -560 0 0 {name=p7 lab=smp}
C {devices/iopin.sym} -600 -520 0 0 {name=p8 lab=ibias}
T {az input buffer} -200 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -760 0 0 {name=MAN1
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
C {devices/lab_pin.sym} -180 -790 0 0 {name=l1 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -220 -760 0 0 {name=l2 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -180 -730 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -760 0 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum, drives one gate pair} -140 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -640 0 0 {name=MAP1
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
C {devices/lab_pin.sym} -180 -610 0 0 {name=l5 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -220 -640 0 0 {name=l6 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -180 -670 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -640 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x nmos for a mid-rail trip point} -140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -520 0 0 {name=MAN2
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
C {devices/lab_pin.sym} -180 -550 0 0 {name=l9 sig_type=std_logic lab=az_p}
C {devices/lab_pin.sym} -220 -520 0 0 {name=l10 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -180 -490 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -520 0 0 {name=l12 sig_type=std_logic lab=vss}
T {minimum} -140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MAP2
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
C {devices/lab_pin.sym} -180 -370 0 0 {name=l13 sig_type=std_logic lab=az_p}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l14 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2x nmos} -140 -420 0 0 0.2 0.2 {}
T {slow make for the out to c2f gate} -200 -300 0 0 0.2 0.2 {}
T {a long pull-up and pull-down delay closing the gate by about 1 ns,} -200 -280 0 0 0.2 0.2 {}
T {so the feedback and vcm switches are open before c2f meets out} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MDN1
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
C {devices/lab_pin.sym} -180 -210 0 0 {name=l17 sig_type=std_logic lab=n_tg}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l18 sig_type=std_logic lab=az_p}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l20 sig_type=std_logic lab=vss}
T {fast break} -140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=MDP1
W=0.42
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
C {devices/lab_pin.sym} -180 -30 0 0 {name=l21 sig_type=std_logic lab=n_tg}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l22 sig_type=std_logic lab=az_p}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {long L, slow make} -140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MDN2
W=0.42
L=1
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
C {devices/lab_pin.sym} -180 30 0 0 {name=l25 sig_type=std_logic lab=p_tg}
C {devices/lab_pin.sym} -220 60 0 0 {name=l26 sig_type=std_logic lab=n_tg}
C {devices/lab_pin.sym} -180 90 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 60 0 0 {name=l28 sig_type=std_logic lab=vss}
T {long L, slow make} -140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 180 0 0 {name=MDP2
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
C {devices/lab_pin.sym} -180 210 0 0 {name=l29 sig_type=std_logic lab=p_tg}
C {devices/lab_pin.sym} -220 180 0 0 {name=l30 sig_type=std_logic lab=n_tg}
C {devices/lab_pin.sym} -180 150 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 180 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {fast break} -140 160 0 0 0.2 0.2 {}
T {smp input buffer} 500 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -760 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 520 -790 0 0 {name=l33 sig_type=std_logic lab=smp_n}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l34 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 520 -730 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum} 560 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=MSP1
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
C {devices/lab_pin.sym} 520 -610 0 0 {name=l37 sig_type=std_logic lab=smp_n}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l38 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 520 -670 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2x nmos} 560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -520 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 520 -550 0 0 {name=l41 sig_type=std_logic lab=smp_p}
C {devices/lab_pin.sym} 480 -520 0 0 {name=l42 sig_type=std_logic lab=smp_n}
C {devices/lab_pin.sym} 520 -490 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l44 sig_type=std_logic lab=vss}
T {minimum} 560 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 520 -370 0 0 {name=l45 sig_type=std_logic lab=smp_p}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l46 sig_type=std_logic lab=smp_n}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2x nmos} 560 -420 0 0 0.2 0.2 {}
T {column input gate, outer half of a t switch} 500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MINN
W=0.5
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
C {devices/lab_pin.sym} 520 -230 0 0 {name=l49 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l50 sig_type=std_logic lab=smp_p}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l51 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {short L, passes col up to about 1 V; small, its strips face col} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=MINP
W=1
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
C {devices/lab_pin.sym} 520 -50 0 0 {name=l53 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l54 sig_type=std_logic lab=smp_n}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l55 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2x nmos, passes col above 1 V at ss; col reaches vcm through its strips} 560 -100 0 0 0.2 0.2 {}
T {autozero switch and half-size dummy} 1200 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -760 0 0 {name=MFB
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
C {devices/lab_pin.sym} 1220 -790 0 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -760 0 0 {name=l58 sig_type=std_logic lab=az_p}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l59 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l60 sig_type=std_logic lab=vss}
T {a few kOhm at 0.5 V, 0.4 fC channel charge} 1260 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -640 0 0 {name=MFD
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
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l61 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l62 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 1220 -610 0 0 {name=l63 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1220 -640 0 0 {name=l64 sig_type=std_logic lab=vss}
T {half of MFB, takes back its charge} 1260 -660 0 0 0.2 0.2 {}
T {c2f to vcm or out} 1200 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=MVC
W=1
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
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l65 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l66 sig_type=std_logic lab=az_p}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l67 sig_type=std_logic lab=c2f}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l68 sig_type=std_logic lab=vss}
T {vcm near 0.5 V, nmos alone} 1260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MON
W=1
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
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l70 sig_type=std_logic lab=n_tg}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l71 sig_type=std_logic lab=c2f}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l72 sig_type=std_logic lab=vss}
T {lower half of the out swing} 1260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MOP
W=2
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
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l74 sig_type=std_logic lab=p_tg}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l75 sig_type=std_logic lab=c2f}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {upper half of the out swing} 1260 -220 0 0 0.2 0.2 {}
T {c1 and c2, four equal units each, top plates on sum} 1900 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -760 0 0 {name=C1A model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -790 0 0 {name=l77 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 -730 0 0 {name=l78 sig_type=std_logic lab=c1l}
T {125 fF unit of C1} 1960 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -640 0 0 {name=C1B model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -670 0 0 {name=l79 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 -610 0 0 {name=l80 sig_type=std_logic lab=c1l}
T {125 fF unit of C1} 1960 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -520 0 0 {name=C1C model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -550 0 0 {name=l81 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 -490 0 0 {name=l82 sig_type=std_logic lab=c1l}
T {125 fF unit of C1} 1960 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -400 0 0 {name=C1D model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l83 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l84 sig_type=std_logic lab=c1l}
T {125 fF unit of C1} 1960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -760 0 0 {name=C2A model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -790 0 0 {name=l85 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=l86 sig_type=std_logic lab=c2f}
T {125 fF unit of C2} 2460 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -640 0 0 {name=C2B model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -670 0 0 {name=l87 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2400 -610 0 0 {name=l88 sig_type=std_logic lab=c2f}
T {125 fF unit of C2} 2460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -520 0 0 {name=C2C model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -550 0 0 {name=l89 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2400 -490 0 0 {name=l90 sig_type=std_logic lab=c2f}
T {125 fF unit of C2} 2460 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=C2D model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l91 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l92 sig_type=std_logic lab=c2f}
T {125 fF unit of C2} 2460 -420 0 0 0.2 0.2 {}
C {xschem/ota.sym} 2000 200 0 0 {name=xota}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l100 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1920 240 0 0 {name=l102 sig_type=std_logic lab=ibias}
T {ota, 14 uA with its bias} 1940 290 0 0 0.2 0.2 {}
T {inner half, c1l between the two} 500 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MINN2
W=1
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
C {devices/lab_pin.sym} 520 170 0 0 {name=l201 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 480 200 0 0 {name=l202 sig_type=std_logic lab=smp_p}
C {devices/lab_pin.sym} 520 230 0 0 {name=l203 sig_type=std_logic lab=c1l}
C {devices/lab_pin.sym} 520 200 0 0 {name=l204 sig_type=std_logic lab=vss}
T {as MINN, so the charge left on c1l is unchanged} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MINP2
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
C {devices/lab_pin.sym} 520 350 0 0 {name=l205 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 480 320 0 0 {name=l206 sig_type=std_logic lab=smp_n}
C {devices/lab_pin.sym} 520 290 0 0 {name=l207 sig_type=std_logic lab=c1l}
C {devices/lab_pin.sym} 520 320 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {minimum, its drain leakage in hold grows with the gate over c1l} 560 300 0 0 0.2 0.2 {}
T {mid held at vcm while out holds} 500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=MCL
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
C {devices/lab_pin.sym} 520 490 0 0 {name=l209 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 480 520 0 0 {name=l210 sig_type=std_logic lab=smp_h}
C {devices/lab_pin.sym} 520 550 0 0 {name=l211 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 520 0 0 {name=l212 sig_type=std_logic lab=vss}
T {the inner gate then sees no more than vcm across it} 560 500 0 0 0.2 0.2 {}
T {clamp gate, after smp_p} -200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MSN3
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
C {devices/lab_pin.sym} -180 370 0 0 {name=l213 sig_type=std_logic lab=smp_h}
C {devices/lab_pin.sym} -220 400 0 0 {name=l214 sig_type=std_logic lab=smp_p}
C {devices/lab_pin.sym} -180 430 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 400 0 0 {name=l216 sig_type=std_logic lab=vss}
T {minimum} -140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 520 0 0 {name=MSP3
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
C {devices/lab_pin.sym} -180 550 0 0 {name=l217 sig_type=std_logic lab=smp_h}
C {devices/lab_pin.sym} -220 520 0 0 {name=l218 sig_type=std_logic lab=smp_p}
C {devices/lab_pin.sym} -180 490 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 520 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {rises only once MINN and MINN2 are off} -140 500 0 0 0.2 0.2 {}
T {leakage twin of the summing node} 1200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MFC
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
C {devices/lab_pin.sym} 1220 230 0 0 {name=l221 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l222 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l223 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {p+ on sum as large as the n+ of MFB and MFD, whose leakage it returns at 85 C} 1260 180 0 0 0.2 0.2 {}
