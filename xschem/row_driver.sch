v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=rst_b}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=sel}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=reset_gate}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=select_gate}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=compensation}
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=rst_b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 lab=reset_n}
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
T {drives the 2.5 um reset gate} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mreset_drive_p
W=0.84
L=5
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 lab=reset_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l15 lab=reset_gate}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16 lab=vdd}
T {long channel for a 2 to 6 ns rising edge on the reset gate, so the reset devices leave FD about 44 mV of charge at every corner and the compensation line can take it back} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mselect_in_n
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 lab=select_n}
C {devices/lab_pin.sym} -20 700 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 20 730 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l20 lab=vss}
T {minimum input inverter, one gate of load} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=Mselect_in_p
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
C {devices/lab_pin.sym} 420 670 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 420 730 0 1 {name=l23 lab=select_n}
C {devices/lab_pin.sym} 420 700 0 1 {name=l24 lab=vdd}
T {twice the nfet width for a balanced edge} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mselect_drive_n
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
C {devices/lab_pin.sym} 820 670 0 1 {name=l25 lab=select_gate}
C {devices/lab_pin.sym} 780 700 0 0 {name=l26 lab=select_n}
C {devices/lab_pin.sym} 820 730 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 700 0 1 {name=l28 lab=vss}
T {drives the 20 um select gate in well under 100 ns} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=Mselect_drive_p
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
C {devices/lab_pin.sym} 1220 670 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l30 lab=select_n}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l31 lab=select_gate}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l32 lab=vdd}
T {twice the nfet width for a balanced edge} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mcompensation_drive_n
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
C {devices/lab_pin.sym} 820 970 0 1 {name=l41 lab=compensation}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l42 lab=reset_gate}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l44 lab=vss}
T {antiphase of the reset gate, one stage behind it, so the compensation line falls after the reset devices are off} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Mcompensation_drive_p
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
C {devices/lab_pin.sym} 1220 970 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l46 lab=reset_gate}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l47 lab=compensation}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l48 lab=vdd}
