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
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mpair_out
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=bias}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {plain nfet, whose body effect raises vgs at the upper taps, so the pair stays saturated at 1.425 V in at ss cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mpair_in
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 lab=stage1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 lab=bias}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 lab=vss}
T {matches Mpair_out, 10 um2 each for offset, 0.5 uA each from the column_bias leg on bias} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=Mload_diode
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 lab=mirror}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 lab=vdd}
T {lvt, so the mirror sits near 0.95 V at ss cold and the pair stays saturated} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=Mload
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l15 lab=stage1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16 lab=vdd}
T {matches Mload_diode} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=Moutput[4:0]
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l18 lab=stage1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 20 700 0 1 {name=l20 lab=vdd}
T {five lvt units at L 1 carry 4 to 10 uA with their gate near the mirror level, so the systematic offset stays under 0.3 mV} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 700 0 0 {name=Rsink[3:0]
L=49.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 670 0 1 {name=l21 lab=out,sink[3],sink[2],sink[1]}
C {devices/lab_pin.sym} 400 730 0 1 {name=l22 lab=sink[3],sink[2],sink[1],vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l23 lab=vss}
T {four 50 kOhm units sink about 6 uA at 1.2 V, with far less noise than a mirrored nfet} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Ccomp model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l24 lab=stage1}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l25 lab=zero}
T {about 2.5 pF, keeps the buffer noise near sqrt(kT/C) and the unity gain near 0.7 MHz} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=Rzero
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l26 lab=zero}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l28 lab=vss}
T {about 19 kOhm, above 1/gm of the output stage (13 kOhm), so the zero lies in the left half plane} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=Cdecouple[1:0] model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l30 lab=vss}
T {two 1.5 pF units, one moved from the dac, hold vref through a pixel reset and set the output pole} 840 940 0 0 0.2 0.2 {}
