v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -1120 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} -600 -1080 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} -600 -1040 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -600 -1000 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} -600 -960 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -600 -920 0 0 {name=p8 lab=code5}
C {devices/opin.sym} -600 -880 0 0 {name=p9 lab=vref}
C {devices/opin.sym} -600 -840 0 0 {name=p10 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINB[5:0]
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=bit_b[5:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {one inverter per code bit for the complement, the true bit comes from the pin} 80 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MINBN[5:0]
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=bit_b[5:0]}
C {devices/lab_pin.sym} 20 180 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 150 0 0 {name=l17 sig_type=std_logic lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {minimum nfet} 80 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MCOLPA[7:0]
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l28 sig_type=std_logic lab=col_b[7:0]}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 sig_type=std_logic lab=code0,bit_b[0],code0,bit_b[0],code0,bit_b[0],code0,bit_b[0]}
C {devices/lab_pin.sym} 20 500 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {col decoder nand3, speed is not needed} 80 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MCOLPB[7:0]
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
C {devices/lab_pin.sym} 520 470 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 530 0 1 {name=l32 sig_type=std_logic lab=col_b[7:0]}
C {devices/lab_pin.sym} 480 500 0 0 {name=l33 sig_type=std_logic lab=code1,code1,bit_b[1],bit_b[1],code1,code1,bit_b[1],bit_b[1]}
C {devices/lab_pin.sym} 520 500 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {minimum pull-up} 580 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MCOLPC[7:0]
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
C {devices/lab_pin.sym} 1020 470 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l36 sig_type=std_logic lab=col_b[7:0]}
C {devices/lab_pin.sym} 980 500 0 0 {name=l37 sig_type=std_logic lab=code2,code2,code2,code2,bit_b[2],bit_b[2],bit_b[2],bit_b[2]}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {minimum pull-up} 1080 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MCOLNA[7:0]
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l39 sig_type=std_logic lab=col_b[7:0]}
C {devices/lab_pin.sym} 20 680 0 1 {name=l40 sig_type=std_logic lab=col_x[7:0]}
C {devices/lab_pin.sym} -20 650 0 0 {name=l41 sig_type=std_logic lab=code0,bit_b[0],code0,bit_b[0],code0,bit_b[0],code0,bit_b[0]}
C {devices/lab_pin.sym} 20 650 0 1 {name=l42 sig_type=std_logic lab=vss}
T {double width for the series stack} 80 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCOLNB[7:0]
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 sig_type=std_logic lab=col_x[7:0]}
C {devices/lab_pin.sym} 20 830 0 1 {name=l44 sig_type=std_logic lab=col_y[7:0]}
C {devices/lab_pin.sym} -20 800 0 0 {name=l45 sig_type=std_logic lab=code1,code1,bit_b[1],bit_b[1],code1,code1,bit_b[1],bit_b[1]}
C {devices/lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=vss}
T {double width for the series stack} 80 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MCOLNC[7:0]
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
C {devices/lab_pin.sym} 20 920 0 1 {name=l47 sig_type=std_logic lab=col_y[7:0]}
C {devices/lab_pin.sym} 20 980 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 950 0 0 {name=l49 sig_type=std_logic lab=code2,code2,code2,code2,bit_b[2],bit_b[2],bit_b[2],bit_b[2]}
C {devices/lab_pin.sym} 20 950 0 1 {name=l50 sig_type=std_logic lab=vss}
T {double width for the series stack} 80 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=MTP[63:0]
W=1
L=0.35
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
C {devices/lab_pin.sym} 2020 170 0 1 {name=l95 sig_type=std_logic lab=tap[63:0]}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l96 sig_type=std_logic lab=line[7],line[7],line[7],line[7],line[7],line[7],line[7],line[7],line[6],line[6],line[6],line[6],line[6],line[6],line[6],line[6],line[5],line[5],line[5],line[5],line[5],line[5],line[5],line[5],line[4],line[4],line[4],line[4],line[4],line[4],line[4],line[4],line[3],line[3],line[3],line[3],line[3],line[3],line[3],line[3],line[2],line[2],line[2],line[2],line[2],line[2],line[2],line[2],line[1],line[1],line[1],line[1],line[1],line[1],line[1],line[1],line[0],line[0],line[0],line[0],line[0],line[0],line[0],line[0]}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l97 sig_type=std_logic lab=col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0],col_b[7],col_b[6],col_b[5],col_b[4],col_b[3],col_b[2],col_b[1],col_b[0]}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {lvt pmos alone, about 40 kOhm at the lowest tap at ss, 1.71 V, -40 C; the taps never fall below mid-rail} 2080 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=MRA[7:0]
W=1
L=0.35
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
C {devices/lab_pin.sym} 2020 670 0 1 {name=l201 sig_type=std_logic lab=line[7:0]}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l202 sig_type=std_logic lab=pair[3],pair[3],pair[2],pair[2],pair[1],pair[1],pair[0],pair[0]}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l203 sig_type=std_logic lab=bit_b[3],code3,bit_b[3],code3,bit_b[3],code3,bit_b[3],code3}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {row tree on code3, same device as the tap switch} 2080 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MRB[3:0]
W=1
L=0.35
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
C {devices/lab_pin.sym} 2020 870 0 1 {name=l205 sig_type=std_logic lab=pair[3:0]}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l206 sig_type=std_logic lab=half[1],half[1],half[0],half[0]}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l207 sig_type=std_logic lab=bit_b[4],code4,bit_b[4],code4}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {on code4} 2080 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1100 0 0 {name=MRC[1:0]
W=1
L=0.35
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
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l209 sig_type=std_logic lab=half[1:0]}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l210 sig_type=std_logic lab=vref,vref}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l211 sig_type=std_logic lab=bit_b[5],code5}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {on code5, into the filter capacitor} 2080 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 0 0 0 {name=RBOT[93:0]
L=2.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l107 sig_type=std_logic lab=bot[94:1]}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l108 sig_type=std_logic lab=bot[93:1],vss}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l109 sig_type=std_logic lab=vss}
T {1.59 kOhm unit, 189 of them draw 6 uA at 1.8 V} 3080 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 200 0 0 {name=RBOTH[1:0]
L=2.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l110 sig_type=std_logic lab=tap[0]}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l111 sig_type=std_logic lab=bot[94]}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {two units in parallel make the half unit} 3080 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 400 0 0 {name=RMID[62:0]
L=2.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 370 0 1 {name=l113 sig_type=std_logic lab=tap[63:1]}
C {devices/lab_pin.sym} 3000 430 0 1 {name=l114 sig_type=std_logic lab=tap[62:0]}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l115 sig_type=std_logic lab=vss}
T {one unit per code step} 3080 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 600 0 0 {name=RTOPH[1:0]
L=2.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l116 sig_type=std_logic lab=top[0]}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l117 sig_type=std_logic lab=tap[63]}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l118 sig_type=std_logic lab=vss}
T {half unit above the last tap} 3080 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 800 0 0 {name=RTOP[30:0]
L=2.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 770 0 1 {name=l119 sig_type=std_logic lab=vdd,top[30:1]}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l120 sig_type=std_logic lab=top[30:0]}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l121 sig_type=std_logic lab=vss}
T {31 units above the top half unit} 3080 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=CREF model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l122 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l123 sig_type=std_logic lab=vss}
T {1.5 pF, with the string's 100 kOhm it filters decoder hazards before the buffer} 3680 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4200 0 0 0 {name=RCML[4:0]
L=49.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l126 sig_type=std_logic lab=vcm,cml[4:1]}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l127 sig_type=std_logic lab=cml[4:1],vss}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l128 sig_type=std_logic lab=vss}
T {50 kOhm unit, 18 of them draw 2 uA} 4280 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4200 200 0 0 {name=RCMH[12:0]
L=49.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200 170 0 1 {name=l129 sig_type=std_logic lab=vdd,cmh[12:1]}
C {devices/lab_pin.sym} 4200 230 0 1 {name=l130 sig_type=std_logic lab=cmh[12:1],vcm}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l131 sig_type=std_logic lab=vss}
T {13 units above vcm} 4280 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 400 0 0 {name=CCM[1:0] model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 370 0 1 {name=l132 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4200 430 0 1 {name=l133 sig_type=std_logic lab=vss}
T {2 pF, sets the vcm noise bandwidth} 4280 390 0 0 0.25 0.25 {}
