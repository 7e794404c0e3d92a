v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -90 0 0 {name=p5 lab=bias_pd}
C {devices/opin.sym} -500 -60 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -500 -30 0 0 {name=p2 lab=vcmi}
C {devices/iopin.sym} -500 0 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -500 30 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=2
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {lvt so the core runs from about 1.1 v at ss_cold, long for matching} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=2
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {diode of the mirror} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3
L=2
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l13 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {copies ib into the vcmi stack} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4
L=1
W=3
nf=1
ad=0.87 as=0.87
pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit of the preamp tails (1/10), same l} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M5
L=1
W=24
nf=1
ad=6.96 as=6.96
pd=48.58 ps=48.58
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 280 0 1 {name=l23 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 420 250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {k = 8 against m4} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R1
W=0.69
L=66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 470 0 1 {name=l25 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 400 530 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 500 0 0 {name=l27 sig_type=std_logic lab=vss}
T {about 31.5k sets gm, same poly and width as the loads} 490 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M6
L=0.35
W=8
nf=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 220 0 1 {name=l28 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 780 250 0 0 {name=l29 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 820 280 0 1 {name=l30 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 250 0 1 {name=l31 sig_type=std_logic lab=vss}
T {replica of a pair device at low density} 890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M7
L=1
W=8
nf=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l32 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 780 500 0 0 {name=l33 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 530 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l35 sig_type=std_logic lab=vss}
T {lifts vcmi about 0.55 v for tail headroom} 890 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 250 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l36 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l37 sig_type=std_logic lab=vss}
T {holds vcmi while the storage nodes are reset} 1190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8
L=20
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l38 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l39 sig_type=std_logic lab=pdv}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l41 sig_type=std_logic lab=vdda}
T {weak keeper, about 0.5 ua, holds start high in the zero state; its gate goes to vdda in power-down, where it drew 0.31 ua at ss_cold} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l42 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l43 sig_type=std_logic lab=start}
T {start follows vdda as it ramps, and pdb as power-down ends, which kicks the core awake; pdb stays low while vdda ramps in power-down} 1790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M9
L=0.5
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l44 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l47 sig_type=std_logic lab=vss}
T {sinks far more than m8 once vbn is up} 1490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=M10
L=1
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
C {devices/lab_pin.sym} 1720 220 0 1 {name=l48 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l49 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l51 sig_type=std_logic lab=vss}
T {pulls the mirror gate low to kick the core} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M11
L=0.5
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l53 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l55 sig_type=std_logic lab=vss}
T {follower that lifts vbn at start} 2090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l56 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l57 sig_type=std_logic lab=bias_pd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l59 sig_type=std_logic lab=vss}
T {power-down: holds vbn, so every tail and the start-up stay off} 2490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M13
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
C {devices/lab_pin.sym} 2420 220 0 1 {name=l60 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l61 sig_type=std_logic lab=bias_pd}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l63 sig_type=std_logic lab=vss}
T {power-down: clamps start, which a vdda ramp would otherwise lift through c2 into a fight with m12 and m14} 2490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M14
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l65 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l66 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {power-down: holds nb at vdda, so m1 to m3 are off} 2490 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M15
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
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l68 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l69 sig_type=std_logic lab=bias_pd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l71 sig_type=std_logic lab=vss}
T {bias_pd from vccd inverted on vdda, minimum} 2890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 250 0 0 {name=M16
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
C {devices/lab_pin.sym} 2820 220 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l73 sig_type=std_logic lab=bias_pd}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l74 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l75 sig_type=std_logic lab=vdda}
T {twice m15 for equal edges} 2890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l76 sig_type=std_logic lab=pdv}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l77 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l79 sig_type=std_logic lab=vss}
T {bias_pd at vdda level for the keeper gate, minimum} 3290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 250 0 0 {name=M18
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
C {devices/lab_pin.sym} 3220 220 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l81 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3220 280 0 1 {name=l82 sig_type=std_logic lab=pdv}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l83 sig_type=std_logic lab=vdda}
T {twice m17} 3290 240 0 0 0.2 0.2 {}
