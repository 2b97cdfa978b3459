v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=fd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=col}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=reset_gate}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=select_gate}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=follower}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=feedback}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=compensation}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mreset0
W=2.5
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=reset_gate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=fd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vref}
T {two 2.5 um devices carry the main pixel photocurrent at the reset sample with a few mV of drop at 2 uA, so the held output does not fall from 1 to 2 uA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mreset1
W=2.5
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
C {devices/lab_pin.sym} 20 70 0 1 {name=lr1 lab=vref}
C {devices/lab_pin.sym} -20 100 0 0 {name=lr2 lab=reset_gate}
C {devices/lab_pin.sym} 20 130 0 1 {name=lr3 lab=fd}
C {devices/lab_pin.sym} 20 100 0 1 {name=lr4 lab=vref}
T {matched to Mreset0} 40 40 0 0 0.2 0.2 {}
T {compensation has no device here: it couples about 0.6 fF onto FD through metal-1 drawn beside the FD bar, which only the extraction holds, because the kit has no capacitor as small} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mfeedback0
W=0.5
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 lab=vref}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=feedback}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 lab=fd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 lab=vref}
T {two single fingers sharing the drain on FD, so that the schematic and the extracted fingers share one model bin; 4 um2 for matching, 1 nA at 0.59 to 0.86 V of source-gate voltage over the corners; more fingers speed the pixel loop past its phase margin} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mfeedback1
W=0.5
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 lab=feedback}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 lab=fd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 lab=vref}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 700 0 0 {name=Mfollower
W=2.5
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l22 lab=fd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l23 lab=follower}
C {devices/lab_pin.sym} 20 700 0 1 {name=l24 lab=vss}
T {at the longest bin, 2.5 um wide for the knee margin at 85 C (0.13 to 0.31 V of gate-source voltage at 4 uA) and for the fixed pattern; wider lifts the reset level into the select clip at ss cold} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Mselect0
W=7.5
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
C {devices/lab_pin.sym} 420 670 0 1 {name=l25 lab=follower}
C {devices/lab_pin.sym} 380 700 0 0 {name=l26 lab=select_gate}
C {devices/lab_pin.sym} 420 730 0 1 {name=l27 lab=col}
C {devices/lab_pin.sym} 420 700 0 1 {name=l28 lab=col}
T {four 7.5 um fingers in an isolated p-well with the body on col, so it clips 74 mV above the reset level at ss cold} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mselect1
W=7.5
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
C {devices/lab_pin.sym} 820 670 0 1 {name=l29 lab=follower}
C {devices/lab_pin.sym} 780 700 0 0 {name=l30 lab=select_gate}
C {devices/lab_pin.sym} 820 730 0 1 {name=l31 lab=col}
C {devices/lab_pin.sym} 820 700 0 1 {name=l32 lab=col}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Mselect2
W=7.5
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
C {devices/lab_pin.sym} 1220 670 0 1 {name=l33 lab=follower}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l34 lab=select_gate}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l35 lab=col}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l36 lab=col}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=Mselect3
W=7.5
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
C {devices/lab_pin.sym} 1620 670 0 1 {name=l37 lab=follower}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l38 lab=select_gate}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l39 lab=col}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l40 lab=col}
