v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -60 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 0 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -500 15 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -500 20 0 0 {name=p8 lab=cmp_en}
C {devices/ipin.sym} -500 25 0 0 {name=p9 lab=cmp_fast}
C {devices/opin.sym} -500 30 0 0 {name=p4 lab=dcmp}
C {devices/iopin.sym} -500 60 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -500 90 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=M1
L=0.15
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
C {devices/lab_pin.sym} 220 720 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 750 0 0 {name=l8 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 780 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 750 0 1 {name=l10 sig_type=std_logic lab=vss}
T {short tail, so the pair integrates in about a nanosecond; the regenerative pairs still add little offset} 290 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M2
L=1
W=12
nf=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l12 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 530 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 500 0 1 {name=l14 sig_type=std_logic lab=vss}
T {12 um2, about 3.4 mv of offset, light enough for the followers to slew} 90 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M3
L=1
W=12
nf=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l15 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 500 0 0 {name=l16 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 420 530 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 500 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matches m2} 490 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4
L=0.15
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 sig_type=std_logic lab=vss}
T {regenerative pair at least length, regeneration tau near 0.3 ns at ss_cold} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M5
L=0.15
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l23 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 380 250 0 0 {name=l24 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 280 0 1 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 420 250 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matches m4} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M6
L=0.35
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -20 0 0 0 {name=l28 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {lvt at its least length, so it helps at 1.62 v} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M7
L=0.35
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 380 0 0 0 {name=l32 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 0 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {matches m6} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M8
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
C {devices/lab_pin.sym} -280 30 0 1 {name=l35 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -320 0 0 0 {name=l36 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 0 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {reset, well within the 15.6 ns low phase of the 32 mhz clock} -210 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M9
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
C {devices/lab_pin.sym} 720 30 0 1 {name=l39 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 680 0 0 0 {name=l40 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 720 0 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {reset} 790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 250 0 0 {name=M10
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
C {devices/lab_pin.sym} -280 280 0 1 {name=l43 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -320 250 0 0 {name=l44 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 220 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 250 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {reset of the pair drain} -210 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=M11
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
C {devices/lab_pin.sym} 720 280 0 1 {name=l47 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 680 250 0 0 {name=l48 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 220 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 720 250 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {reset of the pair drain} 790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 1120 30 0 1 {name=l51 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l52 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {sr latch, minimum size} 1190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M13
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
C {devices/lab_pin.sym} 1420 30 0 1 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l56 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {sr latch, minimum size} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M14
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l59 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l60 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l61 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l62 sig_type=std_logic lab=vss}
T {sr latch, minimum size} 1190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=M15
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l63 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l64 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l66 sig_type=std_logic lab=vss}
T {sr latch, minimum size} 1190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M16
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
C {devices/lab_pin.sym} 1720 30 0 1 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l68 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {sr latch, minimum size} 1790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 2020 30 0 1 {name=l71 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l72 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {sr latch, minimum size} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=M18
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l76 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l78 sig_type=std_logic lab=vss}
T {sr latch, minimum size} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M19
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l79 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l80 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l82 sig_type=std_logic lab=vss}
T {sr latch, minimum size} 1790 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M20
L=0.15
W=1.68
nf=1
ad=0.4872 as=0.4872
pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l83 sig_type=std_logic lab=dcmp}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l84 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {output inverter, drives dcmp} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=M21
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l87 sig_type=std_logic lab=dcmp}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l90 sig_type=std_logic lab=vss}
T {output inverter, minimum} 2390 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 750 0 0 {name=M22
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
C {devices/lab_pin.sym} 1120 780 0 1 {name=l91 sig_type=std_logic lab=oni}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l92 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l94 sig_type=std_logic lab=vdda}
T {buffer, so the sr state does not load the latch outputs} 1190 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M23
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
C {devices/lab_pin.sym} 1120 970 0 1 {name=l95 sig_type=std_logic lab=oni}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l96 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l98 sig_type=std_logic lab=vss}
T {buffer, minimum size} 1190 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=M24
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
C {devices/lab_pin.sym} 1420 780 0 1 {name=l99 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l100 sig_type=std_logic lab=oni}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {buffer, minimum size} 1490 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M25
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
C {devices/lab_pin.sym} 1420 970 0 1 {name=l103 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l104 sig_type=std_logic lab=oni}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l106 sig_type=std_logic lab=vss}
T {buffer, minimum size} 1490 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 750 0 0 {name=M26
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
C {devices/lab_pin.sym} 1720 780 0 1 {name=l107 sig_type=std_logic lab=opi}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l108 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l109 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l110 sig_type=std_logic lab=vdda}
T {matches m22} 1790 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=M27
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
C {devices/lab_pin.sym} 1720 970 0 1 {name=l111 sig_type=std_logic lab=opi}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l112 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l114 sig_type=std_logic lab=vss}
T {matches m23} 1790 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=M28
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
C {devices/lab_pin.sym} 2020 780 0 1 {name=l115 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l116 sig_type=std_logic lab=opi}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l117 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l118 sig_type=std_logic lab=vdda}
T {matches m24} 2090 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M29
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
C {devices/lab_pin.sym} 2020 970 0 1 {name=l119 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l120 sig_type=std_logic lab=opi}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {matches m25} 2090 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M30
L=2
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l201 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l202 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l203 sig_type=std_logic lab=vss}
T {follower isolates the stored input from latch kickback, which otherwise left 100 mv on the storage caps; its mismatch is most of the latch offset; its lower vgs lifts the pair gates, which sets the latch speed; 16 um2 for its offset, long and narrow so that it loads the storage capacitor little} 2490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M31
L=2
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
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l210 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l211 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l212 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l213 sig_type=std_logic lab=vss}
T {matches m30} 2890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M32
L=1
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
C {devices/lab_pin.sym} 2420 220 0 1 {name=l220 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l221 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l223 sig_type=std_logic lab=vss}
T {about 4 ua from the tail mirror; the latch input still settles with the chain at 16 mhz} 2490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=M33
L=1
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
C {devices/lab_pin.sym} 2820 220 0 1 {name=l230 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l231 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l233 sig_type=std_logic lab=vss}
T {matches m32} 2890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=M34
L=0.15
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
C {devices/lab_pin.sym} 2520 470 0 1 {name=l234 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l235 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l236 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l237 sig_type=std_logic lab=vss}
T {enable at the sink drain, so the sink gate stays on vbn} 2590 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 500 0 0 {name=M35
L=0.15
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
C {devices/lab_pin.sym} 2920 470 0 1 {name=l238 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l239 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 2920 530 0 1 {name=l240 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2920 500 0 1 {name=l241 sig_type=std_logic lab=vss}
T {matches m34} 2990 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 750 0 0 {name=M36
L=0.15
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
C {devices/lab_pin.sym} 2520 720 0 1 {name=l242 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l243 sig_type=std_logic lab=cmp_fast}
C {devices/lab_pin.sym} 2520 780 0 1 {name=l244 sig_type=std_logic lab=spf}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l245 sig_type=std_logic lab=vss}
T {adds the fast sink, in series with m34} 2590 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 750 0 0 {name=M37
L=0.15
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
C {devices/lab_pin.sym} 2920 720 0 1 {name=l246 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2880 750 0 0 {name=l247 sig_type=std_logic lab=cmp_fast}
C {devices/lab_pin.sym} 2920 780 0 1 {name=l248 sig_type=std_logic lab=snf}
C {devices/lab_pin.sym} 2920 750 0 1 {name=l249 sig_type=std_logic lab=vss}
T {matches m36} 2990 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1000 0 0 {name=M38
L=1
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
C {devices/lab_pin.sym} 2520 970 0 1 {name=l250 sig_type=std_logic lab=spf}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l251 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l253 sig_type=std_logic lab=vss}
T {fast sink equal to m32, for the slew at 32 mhz} 2590 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1000 0 0 {name=M39
L=1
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
C {devices/lab_pin.sym} 2920 970 0 1 {name=l254 sig_type=std_logic lab=snf}
C {devices/lab_pin.sym} 2880 1000 0 0 {name=l255 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2920 1030 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 1000 0 1 {name=l257 sig_type=std_logic lab=vss}
T {matches m38} 2990 990 0 0 0.2 0.2 {}
