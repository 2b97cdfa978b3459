v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=col}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ota_bias}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=buffer_bias}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=comparator_bias}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mdiode
W=8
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {unit at 1 uA, near weak inversion so the load saturates with 0.12 V across it} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mload0
W=8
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 lab=col}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 lab=vss}
T {column load, four units for 4 uA; col falls to 0.15 V at 100 nA hot} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mload1
W=8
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 lab=col}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 lab=vss}
T {column load, four units for 4 uA; col falls to 0.15 V at 100 nA hot} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mload2
W=8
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l13 lab=col}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16 lab=vss}
T {column load, four units for 4 uA; col falls to 0.15 V at 100 nA hot} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mload3
W=8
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l17 lab=col}
C {devices/lab_pin.sym} -20 650 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 20 680 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l20 lab=vss}
T {column load, four units for 4 uA; col falls to 0.15 V at 100 nA hot} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=Mamplifier0
W=8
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
C {devices/lab_pin.sym} 420 620 0 1 {name=l21 lab=ota_bias}
C {devices/lab_pin.sym} 380 650 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 420 680 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 650 0 1 {name=l24 lab=vss}
T {two units sink the 2 uA that bias the OTA} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=Mamplifier1
W=8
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
C {devices/lab_pin.sym} 820 620 0 1 {name=l25 lab=ota_bias}
C {devices/lab_pin.sym} 780 650 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 820 680 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 650 0 1 {name=l28 lab=vss}
T {two units sink the 2 uA that bias the OTA} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=Mbuffer
W=8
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
C {devices/lab_pin.sym} 1220 620 0 1 {name=l29 lab=buffer_bias}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l32 lab=vss}
T {one unit is the 1 uA tail of the vref buffer input pair} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=Mcomparator
W=8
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
C {devices/lab_pin.sym} 1620 620 0 1 {name=l33 lab=comparator_bias}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l36 lab=vss}
T {one unit sinks the 1 uA that biases the comparator preamplifier} 1640 590 0 0 0.2 0.2 {}
