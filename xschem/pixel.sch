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
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=sel}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=follower}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=feedback}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mreset_in_n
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=reset_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=rst_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {minimum input inverter, one gate of load} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mreset_in_p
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
C {devices/lab_pin.sym} 420 430 0 1 {name=l5 lab=reset_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=rst_b}
C {devices/lab_pin.sym} 420 370 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 lab=vdd}
T {twice the nfet width for a balanced edge} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mreset_drive_n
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 lab=reset_gate}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 lab=reset_n}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 lab=vss}
T {drives one small reset gate} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mreset_drive_p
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
C {devices/lab_pin.sym} 1220 430 0 1 {name=l13 lab=reset_gate}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 lab=reset_n}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16 lab=vdd}
T {twice the nfet width for a balanced edge} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mselect_in_n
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l17 lab=select_n}
C {devices/lab_pin.sym} -20 650 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 20 680 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l20 lab=vss}
T {minimum input inverter} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=Mselect_in_p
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
C {devices/lab_pin.sym} 420 680 0 1 {name=l21 lab=select_n}
C {devices/lab_pin.sym} 380 650 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 420 620 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 650 0 1 {name=l24 lab=vdd}
T {twice the nfet width for a balanced edge} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=Mselect_drive_n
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
C {devices/lab_pin.sym} 820 620 0 1 {name=l25 lab=select_gate}
C {devices/lab_pin.sym} 780 650 0 0 {name=l26 lab=select_n}
C {devices/lab_pin.sym} 820 680 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 650 0 1 {name=l28 lab=vss}
T {drives the 20 um select gate in well under 100 ns} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=Mselect_drive_p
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
C {devices/lab_pin.sym} 1220 680 0 1 {name=l29 lab=select_gate}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l30 lab=select_n}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l32 lab=vdd}
T {twice the nfet width for a balanced edge} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mreset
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l33 lab=fd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=reset_gate}
C {devices/lab_pin.sym} 20 870 0 1 {name=l35 lab=vref}
C {devices/lab_pin.sym} 20 900 0 1 {name=l36 lab=vref}
T {minimum size keeps its drain and overlap off FD, release step a few mV} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mfeedback
W=0.84
L=4
nf=2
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
C {devices/lab_pin.sym} 420 930 0 1 {name=l37 lab=fd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l38 lab=feedback}
C {devices/lab_pin.sym} 420 870 0 1 {name=l39 lab=vref}
C {devices/lab_pin.sym} 420 900 0 1 {name=l40 lab=vref}
T {gate on its own port so that a bench can open the loop; two fingers share the drain on FD; W/L of 0.1 puts 1 nA near a source-gate voltage of 0.7 V, long L narrows its corner spread} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 900 0 0 {name=Mfollower
W=1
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
C {devices/lab_pin.sym} 820 870 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l42 lab=fd}
C {devices/lab_pin.sym} 820 930 0 1 {name=l43 lab=follower}
C {devices/lab_pin.sym} 820 900 0 1 {name=l44 lab=vss}
T {narrow and at the longest bin so its gate-source voltage (0.17 to 0.31 V at 4 uA) keeps the reset level under the select clip} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mselect
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1220 870 0 1 {name=l45 lab=follower}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l46 lab=select_gate}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l47 lab=col}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l48 lab=col}
T {wide and in its own p-well with the body on col, so it clips 50 mV above the reset level at ss cold} 1240 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1150 0 0 {name=Cwire_fd
value=1f
}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l49 lab=fd}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l50 lab=vss}
T {estimated wire load on FD} 40 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1150 0 0 {name=Cwire_follower
value=2f
}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l51 lab=follower}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l52 lab=vss}
T {estimated wire load on the follower output} 440 1090 0 0 0.2 0.2 {}
