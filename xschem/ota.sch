v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=ibias}
T {two-stage miller ota, pmos input} -420 -680 0 0 0.2 0.2 {}
T {bias and current sources} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MB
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
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 uA diode, W/L 2 keeps ibias above 0.3 V at ss cold} 60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MTA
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
C {devices/lab_pin.sym} 20 -390 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 4 uA, two copies of the bias unit} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MTB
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
C {devices/lab_pin.sym} 20 -250 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {second half of the tail} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M7A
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
C {devices/lab_pin.sym} 20 -110 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {second stage 8 uA in four bias units, vsd sat under 0.2 V for 1.35 V swing} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M7B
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {second stage unit} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M7C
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 140 0 0 {name=l22 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 20 110 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 140 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {second stage unit} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M7D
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
C {devices/lab_pin.sym} 20 310 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {second stage unit} 60 260 0 0 0.2 0.2 {}
T {input pair, bodies on the tail} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -560 0 0 {name=M1A
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l29 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 -590 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l32 sig_type=std_logic lab=tail}
T {10 um2 lvt in two halves, headroom at 0.5 V input at ss cold, offset and 1/f} 660 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=M1B
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l36 sig_type=std_logic lab=tail}
T {second half of M1} 660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -280 0 0 {name=M2A
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l38 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l40 sig_type=std_logic lab=tail}
T {matches M1A} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -140 0 0 {name=M2B
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l41 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l44 sig_type=std_logic lab=tail}
T {matches M1B} 660 -160 0 0 0.2 0.2 {}
T {mirror load} 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 0 {name=l45 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l46 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {long L for first-stage gain, low vgs for input headroom} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 210 0 0 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 240 0 0 {name=l50 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 240 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches M3} 660 220 0 0 0.2 0.2 {}
T {second stage and compensation} 1200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=M6A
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l53 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l54 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l56 sig_type=std_logic lab=vss}
T {four copies of M4 at 4x current, no systematic offset} 1260 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=M6B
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l58 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l60 sig_type=std_logic lab=vss}
T {second stage unit} 1260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=M6C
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l62 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l64 sig_type=std_logic lab=vss}
T {second stage unit} 1260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M6D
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l66 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l68 sig_type=std_logic lab=vss}
T {second stage unit} 1260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l69 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l70 sig_type=std_logic lab=out}
T {1.8 pF, GBW about 2.3 MHz at 2 uA per input device} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 140 0 0 {name=RZ
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 110 0 0 {name=l71 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l72 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l73 sig_type=std_logic lab=vss}
T {about 10 kOhm nulling, zero beyond the second pole} 1260 120 0 0 0.2 0.2 {}
T {bias filter} 1800 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -560 0 0 {name=MR1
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
C {devices/lab_pin.sym} 1820 -590 0 0 {name=l201 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l203 sig_type=std_logic lab=filter1}
C {devices/lab_pin.sym} 1820 -560 0 0 {name=l204 sig_type=std_logic lab=vss}
T {long channel at full gate drive, 0.23 to 0.44 MOhm over the corners} 1860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=MR2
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
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l205 sig_type=std_logic lab=filter1}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -390 0 0 {name=l207 sig_type=std_logic lab=filter2}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l208 sig_type=std_logic lab=vss}
T {second quarter of the filter resistance} 1860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=MR3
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
C {devices/lab_pin.sym} 1820 -310 0 0 {name=l209 sig_type=std_logic lab=filter2}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l211 sig_type=std_logic lab=filter3}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l212 sig_type=std_logic lab=vss}
T {third quarter} 1860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=MR4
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
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l213 sig_type=std_logic lab=filter3}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l215 sig_type=std_logic lab=bias_filtered}
C {devices/lab_pin.sym} 1820 -140 0 0 {name=l216 sig_type=std_logic lab=vss}
T {last quarter} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 40 0 0 {name=CF model=cap_mim_m3_1 W=22 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 10 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l218 sig_type=std_logic lab=bias_filtered}
T {1.1 pF to vdd, about 3 us with the chain, so a column step on the bias line stays off out} 1860 20 0 0 0.2 0.2 {}
