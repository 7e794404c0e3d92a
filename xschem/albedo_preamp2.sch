v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -60 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 0 0 0 {name=p3 lab=oos}
C {devices/ipin.sym} -500 30 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -500 60 0 0 {name=p5 lab=vcmi}
C {devices/ipin.sym} -500 75 0 0 {name=p10 lab=cmp_en}
C {devices/ipin.sym} -500 80 0 0 {name=p11 lab=cmp_fast}
C {devices/opin.sym} -500 90 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -500 120 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -500 150 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -500 180 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.69
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l10 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l11 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {with r3 about 67k, a stage gain near 6.5 at 6 ua a side; same poly and width as the bias resistor, so the gain tracks it} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2
W=0.69
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {matches r1} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1
L=0.35
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l16 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 280 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vss}
T {small, since its input capacitance loads stage 1 through the storage capacitors; its offset is stored} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M2
L=0.35
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 1 {name=l20 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 250 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 280 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 250 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches m1} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M3
L=1
W=12
nf=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 1 {name=l24 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 180 500 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 530 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 500 0 1 {name=l27 sig_type=std_logic lab=vss}
T {about 11 ua, 4x the bias unit} 290 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l29 sig_type=std_logic lab=dn}
T {about 130 ff, 80 % of the gain across the follower input, a light load at half the current} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l31 sig_type=std_logic lab=dp}
T {matches c1} 1190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M4
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 220 0 1 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 250 0 0 {name=l33 sig_type=std_logic lab=oos}
C {devices/lab_pin.sym} 820 280 0 1 {name=l34 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 820 250 0 1 {name=l35 sig_type=std_logic lab=vss}
T {small lvt reset switch, passes vcmi at ss_cold, little charge} 890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 250 0 0 {name=M5
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l37 sig_type=std_logic lab=oos}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l38 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l39 sig_type=std_logic lab=vss}
T {matches m4} 1190 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=C3
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l40 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l41 sig_type=std_logic lab=vss}
T {estimated bottom plate and wire load} 1490 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 0 0 0 {name=C4
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l42 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l43 sig_type=std_logic lab=vss}
T {estimated bottom plate and wire load} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 500 0 0 {name=M6
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l100 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 780 500 0 0 {name=l101 sig_type=std_logic lab=oosb}
C {devices/lab_pin.sym} 820 530 0 1 {name=l102 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 500 0 1 {name=l103 sig_type=std_logic lab=vdda}
T {pmos half of the reset, since body effect leaves m4 nearly off at 1.18 v; hvt, because the output rises above vdda in overdriven bit cycles and at each latch reset, where an lvt device with its gate at vdda conducts; 4/0.15 resets as fast as an lvt 2/0.35} 890 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 500 0 0 {name=M7
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l110 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l111 sig_type=std_logic lab=oosb}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l112 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l113 sig_type=std_logic lab=vdda}
T {matches m6} 1190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M8
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 720 0 1 {name=l120 sig_type=std_logic lab=oosb}
C {devices/lab_pin.sym} 780 750 0 0 {name=l121 sig_type=std_logic lab=oos}
C {devices/lab_pin.sym} 820 780 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 750 0 1 {name=l123 sig_type=std_logic lab=vss}
T {minimum inverter for the pmos reset gates} 890 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 750 0 0 {name=M9
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l131 sig_type=std_logic lab=oos}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l132 sig_type=std_logic lab=oosb}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l133 sig_type=std_logic lab=vdda}
T {twice m8 for equal edges} 1190 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R3
W=0.69
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l134 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l135 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l136 sig_type=std_logic lab=vss}
T {upper part of the load, shorted by m13 in the fast mode} 90 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R4
W=0.69
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l138 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l139 sig_type=std_logic lab=vss}
T {matches r3} 490 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M10
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l140 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l141 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l142 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l143 sig_type=std_logic lab=vss}
T {enable at the tail drain, so the tail gate stays on vbn and its channel stays formed; about 10 mv at the fast current, ss_cold} 90 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=M11
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l144 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l145 sig_type=std_logic lab=cmp_fast}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l146 sig_type=std_logic lab=tf}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l147 sig_type=std_logic lab=vss}
T {adds the fast tail, in series with m10} 490 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=M12
L=1
W=12
nf=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l148 sig_type=std_logic lab=tf}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l149 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l151 sig_type=std_logic lab=vss}
T {fast tail equal to m3, twice the current for 32 mhz} 890 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M13
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l153 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l154 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l155 sig_type=std_logic lab=vdda}
T {shorts r3 in the fast mode: near half the load at twice the current keeps the gain and halves tau; a parallel resistor instead hung its own capacitance on the drain in the 1 ms/s mode} 90 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M14
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l157 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l158 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l159 sig_type=std_logic lab=vdda}
T {matches m13} 490 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M15
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l160 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l161 sig_type=std_logic lab=cmp_fast}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l163 sig_type=std_logic lab=vss}
T {cmp_fast from vccd inverted on vdda, minimum} 890 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M16
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l165 sig_type=std_logic lab=cmp_fast}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l166 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l167 sig_type=std_logic lab=vdda}
T {twice m15 for equal edges} 1290 1490 0 0 0.2 0.2 {}
