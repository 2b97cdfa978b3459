v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=bias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Mbias
W=5
L=2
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=bias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=bias}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vdd}
T {lvt unit like the loads, keeps bias near 0.95 V at ss cold so the column_bias leg stays saturated} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=Mbias_copy
W=5
L=2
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=bias}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 lab=bias_n}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 lab=vdd}
T {matches Mbias, 1 uA into the nmos diode} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mbias_n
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 lab=bias_n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 lab=bias_n}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 lab=vss}
T {4 by 2 um unit at 1 uA, shared by the tail and the sink} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mtail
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 lab=bias_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16 lab=vss}
T {one unit, about 0.55 uA a side, first stage gm near 13 uS} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mpair_out
W=5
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 lab=mirror}
C {devices/lab_pin.sym} -20 700 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 20 730 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 700 0 1 {name=l20 lab=vss}
T {plain nfet, whose body effect raises vgs at the upper taps, so the pair stays saturated at 1.425 V in at ss cold} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Mpair_in
W=5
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
C {devices/lab_pin.sym} 420 670 0 1 {name=l21 lab=stage1}
C {devices/lab_pin.sym} 380 700 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 420 730 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 420 700 0 1 {name=l24 lab=vss}
T {matches Mpair_out, 10 um2 each for offset} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=Mload_diode
W=5
L=2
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
C {devices/lab_pin.sym} 820 670 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l26 lab=mirror}
C {devices/lab_pin.sym} 820 730 0 1 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 820 700 0 1 {name=l28 lab=vdd}
T {lvt, 0.76 V at 1 uA at ss cold, so the mirror sits near 0.95 V there} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=Mload
W=5
L=2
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
C {devices/lab_pin.sym} 1220 670 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l31 lab=stage1}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l32 lab=vdd}
T {matches Mload_diode} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=Moutput[4:0]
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l36 lab=vdd}
T {five lvt units at L 1, gate near the mirror level for a systematic offset under 0.4 mV} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Msink[4:0]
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
C {devices/lab_pin.sym} 420 970 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l38 lab=bias_n}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l40 lab=vss}
T {five units sink about 6 uA, more than the miller slew of a falling trial needs} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Ccomp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l41 lab=stage1}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l42 lab=zero}
T {about 0.85 pF, unity gain near 2.3 MHz with 13 uS in the pair} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=Rzero
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l43 lab=zero}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l44 lab=out}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l45 lab=vss}
T {about 19 kOhm, above 1/gm of the output stage, which moves the zero into the left half plane near the output pole} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=Cdecouple model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l47 lab=vss}
T {1.5 pF unit moved from the dac, holds vref through a pixel reset and sets the output pole} 840 1240 0 0 0.2 0.2 {}
