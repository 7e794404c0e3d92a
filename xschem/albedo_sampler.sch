v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=b9}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=b8}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=b7}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=b6}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=b5}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=bd}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=top}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=lsbtop}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=vcm}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=trk}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=bst}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=rtop}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=rlsb}
C {devices/iopin.sym} -600 560 0 0 {name=p15 lab=vccd}
C {devices/iopin.sym} -600 600 0 0 {name=p16 lab=vss}
T {transmission gates} -40 -42 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 78 0 0 {name=MNb9 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 48 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 78 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} 20 108 0 1 {name=l3 lab=b9}
C {devices/lab_pin.sym} 20 78 0 1 {name=l4 lab=vss}
T {16 x 1 um: 55 to 66 ohm on b9, same ron*c on every plate} -40 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 78 0 0 {name=MNb8 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 48 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} 460 78 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 500 108 0 1 {name=l7 lab=b8}
C {devices/lab_pin.sym} 500 78 0 1 {name=l8 lab=vss}
T {8 x 1 um: 55 to 66 ohm on b9, same ron*c on every plate} 440 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 78 0 0 {name=MNb7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 48 0 1 {name=l9 lab=vin}
C {devices/lab_pin.sym} 940 78 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 980 108 0 1 {name=l11 lab=b7}
C {devices/lab_pin.sym} 980 78 0 1 {name=l12 lab=vss}
T {4 x 1 um: 55 to 66 ohm on b9, same ron*c on every plate} 920 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 78 0 0 {name=MNb6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 48 0 1 {name=l13 lab=vin}
C {devices/lab_pin.sym} 1420 78 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 1460 108 0 1 {name=l15 lab=b6}
C {devices/lab_pin.sym} 1460 78 0 1 {name=l16 lab=vss}
T {2 x 1 um: 55 to 66 ohm on b9, same ron*c on every plate} 1400 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 78 0 0 {name=MNb5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 48 0 1 {name=l17 lab=vin}
C {devices/lab_pin.sym} 1900 78 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 1940 108 0 1 {name=l19 lab=b5}
C {devices/lab_pin.sym} 1940 78 0 1 {name=l20 lab=vss}
T {1 x 1 um: 55 to 66 ohm on b9, same ron*c on every plate} 1880 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 78 0 0 {name=MNbd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 48 0 1 {name=l21 lab=vin}
C {devices/lab_pin.sym} 2380 78 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 2420 108 0 1 {name=l23 lab=bd}
C {devices/lab_pin.sym} 2420 78 0 1 {name=l24 lab=vss}
T {1 x 1 um: 55 to 66 ohm on b9, same ron*c on every plate} 2360 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 338 0 0 {name=MPb9 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 368 0 1 {name=l25 lab=vin}
C {devices/lab_pin.sym} -20 338 0 0 {name=l26 lab=trkb}
C {devices/lab_pin.sym} 20 308 0 1 {name=l27 lab=b9}
C {devices/lab_pin.sym} 20 338 0 1 {name=l28 lab=vccd}
T {16 x 1 um: offsets the nmos body effect above 1 V} -40 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 338 0 0 {name=MPb8 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 368 0 1 {name=l29 lab=vin}
C {devices/lab_pin.sym} 460 338 0 0 {name=l30 lab=trkb}
C {devices/lab_pin.sym} 500 308 0 1 {name=l31 lab=b8}
C {devices/lab_pin.sym} 500 338 0 1 {name=l32 lab=vccd}
T {8 x 1 um: offsets the nmos body effect above 1 V} 440 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 338 0 0 {name=MPb7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 368 0 1 {name=l33 lab=vin}
C {devices/lab_pin.sym} 940 338 0 0 {name=l34 lab=trkb}
C {devices/lab_pin.sym} 980 308 0 1 {name=l35 lab=b7}
C {devices/lab_pin.sym} 980 338 0 1 {name=l36 lab=vccd}
T {4 x 1 um: offsets the nmos body effect above 1 V} 920 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 338 0 0 {name=MPb6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 368 0 1 {name=l37 lab=vin}
C {devices/lab_pin.sym} 1420 338 0 0 {name=l38 lab=trkb}
C {devices/lab_pin.sym} 1460 308 0 1 {name=l39 lab=b6}
C {devices/lab_pin.sym} 1460 338 0 1 {name=l40 lab=vccd}
T {2 x 1 um: offsets the nmos body effect above 1 V} 1400 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 338 0 0 {name=MPb5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 368 0 1 {name=l41 lab=vin}
C {devices/lab_pin.sym} 1900 338 0 0 {name=l42 lab=trkb}
C {devices/lab_pin.sym} 1940 308 0 1 {name=l43 lab=b5}
C {devices/lab_pin.sym} 1940 338 0 1 {name=l44 lab=vccd}
T {1 x 1 um: offsets the nmos body effect above 1 V} 1880 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 338 0 0 {name=MPbd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 368 0 1 {name=l45 lab=vin}
C {devices/lab_pin.sym} 2380 338 0 0 {name=l46 lab=trkb}
C {devices/lab_pin.sym} 2420 308 0 1 {name=l47 lab=bd}
C {devices/lab_pin.sym} 2420 338 0 1 {name=l48 lab=vccd}
T {1 x 1 um: offsets the nmos body effect above 1 V} 2360 388 0 0 0.2 0.2 {}
T {reset switches} -40 555 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 675 0 0 {name=MTOP W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 645 0 1 {name=l49 lab=top}
C {devices/lab_pin.sym} -20 675 0 0 {name=l50 lab=rtop}
C {devices/lab_pin.sym} 20 705 0 1 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 20 675 0 1 {name=l52 lab=vss}
T {lvt passes vcm at ss_cold; 540 ohm there, 8 mV at 15 uA} -40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 675 0 0 {name=MLSB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 645 0 1 {name=l53 lab=lsbtop}
C {devices/lab_pin.sym} 460 675 0 0 {name=l54 lab=rlsb}
C {devices/lab_pin.sym} 500 705 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 500 675 0 1 {name=l56 lab=vss}
T {full drive to ground; carries only the bridge current} 440 725 0 0 0.2 0.2 {}
T {control logic} -40 893 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1013 0 0 {name=MItrkbn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 983 0 1 {name=l57 lab=trkb}
C {devices/lab_pin.sym} -20 1013 0 0 {name=l58 lab=trk}
C {devices/lab_pin.sym} 20 1043 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1013 0 1 {name=l60 lab=vss}
T {drives 32 um of tg pmos gates, about 0.1 pF} -40 1063 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1013 0 0 {name=MItrkbp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1043 0 1 {name=l61 lab=trkb}
C {devices/lab_pin.sym} 460 1013 0 0 {name=l62 lab=trk}
C {devices/lab_pin.sym} 500 983 0 1 {name=l63 lab=vccd}
C {devices/lab_pin.sym} 500 1013 0 1 {name=l64 lab=vccd}
T {drives 32 um of tg pmos gates, about 0.1 pF} 440 1063 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1013 0 0 {name=MItrklmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 983 0 1 {name=l65 lab=trklm}
C {devices/lab_pin.sym} 940 1013 0 0 {name=l66 lab=trk}
C {devices/lab_pin.sym} 980 1043 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 980 1013 0 1 {name=l68 lab=vss}
T {weak, slews the delay node} 920 1063 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1013 0 0 {name=MItrklmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1043 0 1 {name=l69 lab=trklm}
C {devices/lab_pin.sym} 1420 1013 0 0 {name=l70 lab=trk}
C {devices/lab_pin.sym} 1460 983 0 1 {name=l71 lab=vccd}
C {devices/lab_pin.sym} 1460 1013 0 1 {name=l72 lab=vccd}
T {weak, slews the delay node} 1400 1063 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1013 0 0 {name=MCtrkl W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 983 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1900 1013 0 0 {name=l74 lab=trklm}
C {devices/lab_pin.sym} 1940 1043 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1940 1013 0 1 {name=l76 lab=vss}
T {gate capacitor, sets the delay near 0.5 ns} 1880 1063 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1013 0 0 {name=MItrkln W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 983 0 1 {name=l77 lab=trkl}
C {devices/lab_pin.sym} 2380 1013 0 0 {name=l78 lab=trklm}
C {devices/lab_pin.sym} 2420 1043 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2420 1013 0 1 {name=l80 lab=vss}
T {late copy of trk, longer than bstl so cb is clamped first} 2360 1063 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1273 0 0 {name=MItrklp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1303 0 1 {name=l81 lab=trkl}
C {devices/lab_pin.sym} -20 1273 0 0 {name=l82 lab=trklm}
C {devices/lab_pin.sym} 20 1243 0 1 {name=l83 lab=vccd}
C {devices/lab_pin.sym} 20 1273 0 1 {name=l84 lab=vccd}
T {late copy of trk, longer than bstl so cb is clamped first} -40 1323 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1273 0 0 {name=MNtrkna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1243 0 1 {name=l85 lab=trkn}
C {devices/lab_pin.sym} 460 1273 0 0 {name=l86 lab=trk}
C {devices/lab_pin.sym} 500 1303 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 500 1273 0 1 {name=l88 lab=vss}
T {trk stretched at its fall} 440 1323 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1273 0 0 {name=MNtrknb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1243 0 1 {name=l89 lab=trkn}
C {devices/lab_pin.sym} 940 1273 0 0 {name=l90 lab=trkl}
C {devices/lab_pin.sym} 980 1303 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 980 1273 0 1 {name=l92 lab=vss}
T {trk stretched at its fall} 920 1323 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1273 0 0 {name=MNtrknc W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1303 0 1 {name=l93 lab=trknx}
C {devices/lab_pin.sym} 1420 1273 0 0 {name=l94 lab=trk}
C {devices/lab_pin.sym} 1460 1243 0 1 {name=l95 lab=vccd}
C {devices/lab_pin.sym} 1460 1273 0 1 {name=l96 lab=vccd}
T {series pull-up, double width} 1400 1323 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1273 0 0 {name=MNtrknd W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1303 0 1 {name=l97 lab=trkn}
C {devices/lab_pin.sym} 1900 1273 0 0 {name=l98 lab=trkl}
C {devices/lab_pin.sym} 1940 1243 0 1 {name=l99 lab=trknx}
C {devices/lab_pin.sym} 1940 1273 0 1 {name=l100 lab=vccd}
T {series pull-up, double width} 1880 1323 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1273 0 0 {name=MItrkwn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1243 0 1 {name=l101 lab=trkw}
C {devices/lab_pin.sym} 2380 1273 0 0 {name=l102 lab=trkn}
C {devices/lab_pin.sym} 2420 1303 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2420 1273 0 1 {name=l104 lab=vss}
T {precharges ng to vccd - vt and discharges it through MGD} 2360 1323 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1533 0 0 {name=MItrkwp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1563 0 1 {name=l105 lab=trkw}
C {devices/lab_pin.sym} -20 1533 0 0 {name=l106 lab=trkn}
C {devices/lab_pin.sym} 20 1503 0 1 {name=l107 lab=vccd}
C {devices/lab_pin.sym} 20 1533 0 1 {name=l108 lab=vccd}
T {precharges ng to vccd - vt and discharges it through MGD} -40 1583 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1533 0 0 {name=MIbstbn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1503 0 1 {name=l109 lab=bstb}
C {devices/lab_pin.sym} 460 1533 0 0 {name=l110 lab=bst}
C {devices/lab_pin.sym} 500 1563 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 500 1533 0 1 {name=l112 lab=vss}
T {drives MCB and the bstw inverter} 440 1583 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1533 0 0 {name=MIbstbp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1563 0 1 {name=l113 lab=bstb}
C {devices/lab_pin.sym} 940 1533 0 0 {name=l114 lab=bst}
C {devices/lab_pin.sym} 980 1503 0 1 {name=l115 lab=vccd}
C {devices/lab_pin.sym} 980 1533 0 1 {name=l116 lab=vccd}
T {drives MCB and the bstw inverter} 920 1583 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1533 0 0 {name=MIbstlmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1503 0 1 {name=l117 lab=bstlm}
C {devices/lab_pin.sym} 1420 1533 0 0 {name=l118 lab=bst}
C {devices/lab_pin.sym} 1460 1563 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1460 1533 0 1 {name=l120 lab=vss}
T {weak, slews the delay node} 1400 1583 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1533 0 0 {name=MIbstlmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1563 0 1 {name=l121 lab=bstlm}
C {devices/lab_pin.sym} 1900 1533 0 0 {name=l122 lab=bst}
C {devices/lab_pin.sym} 1940 1503 0 1 {name=l123 lab=vccd}
C {devices/lab_pin.sym} 1940 1533 0 1 {name=l124 lab=vccd}
T {weak, slews the delay node} 1880 1583 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1533 0 0 {name=MCbstl W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1503 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2380 1533 0 0 {name=l126 lab=bstlm}
C {devices/lab_pin.sym} 2420 1563 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2420 1533 0 1 {name=l128 lab=vss}
T {gate capacitor, sets the delay near 0.5 ns} 2360 1583 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1793 0 0 {name=MIbstln W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1763 0 1 {name=l129 lab=bstl}
C {devices/lab_pin.sym} -20 1793 0 0 {name=l130 lab=bstlm}
C {devices/lab_pin.sym} 20 1823 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1793 0 1 {name=l132 lab=vss}
T {late copy of bst} -40 1843 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 1793 0 0 {name=MIbstlp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1823 0 1 {name=l133 lab=bstl}
C {devices/lab_pin.sym} 460 1793 0 0 {name=l134 lab=bstlm}
C {devices/lab_pin.sym} 500 1763 0 1 {name=l135 lab=vccd}
C {devices/lab_pin.sym} 500 1793 0 1 {name=l136 lab=vccd}
T {late copy of bst} 440 1843 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1793 0 0 {name=MNbstha W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1763 0 1 {name=l137 lab=bsth}
C {devices/lab_pin.sym} 940 1793 0 0 {name=l138 lab=bst}
C {devices/lab_pin.sym} 980 1823 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 980 1793 0 1 {name=l140 lab=vss}
T {falls with bst, rises after bstl} 920 1843 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1793 0 0 {name=MNbsthb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1763 0 1 {name=l141 lab=bsth}
C {devices/lab_pin.sym} 1420 1793 0 0 {name=l142 lab=bstl}
C {devices/lab_pin.sym} 1460 1823 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1460 1793 0 1 {name=l144 lab=vss}
T {falls with bst, rises after bstl} 1400 1843 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1793 0 0 {name=MNbsthc W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1823 0 1 {name=l145 lab=bsthx}
C {devices/lab_pin.sym} 1900 1793 0 0 {name=l146 lab=bst}
C {devices/lab_pin.sym} 1940 1763 0 1 {name=l147 lab=vccd}
C {devices/lab_pin.sym} 1940 1793 0 1 {name=l148 lab=vccd}
T {series pull-up, double width} 1880 1843 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1793 0 0 {name=MNbsthd W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1823 0 1 {name=l149 lab=bsth}
C {devices/lab_pin.sym} 2380 1793 0 0 {name=l150 lab=bstl}
C {devices/lab_pin.sym} 2420 1763 0 1 {name=l151 lab=bsthx}
C {devices/lab_pin.sym} 2420 1793 0 1 {name=l152 lab=vccd}
T {series pull-up, double width} 2360 1843 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2054 0 0 {name=MIbstwn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2024 0 1 {name=l153 lab=bstw}
C {devices/lab_pin.sym} -20 2054 0 0 {name=l154 lab=bstb}
C {devices/lab_pin.sym} 20 2084 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 2054 0 1 {name=l156 lab=vss}
T {drives gcv through MVD and the gates of MZP, MZN} -40 2104 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 2054 0 0 {name=MIbstwp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2084 0 1 {name=l157 lab=bstw}
C {devices/lab_pin.sym} 460 2054 0 0 {name=l158 lab=bstb}
C {devices/lab_pin.sym} 500 2024 0 1 {name=l159 lab=vccd}
C {devices/lab_pin.sym} 500 2054 0 1 {name=l160 lab=vccd}
T {drives gcv through MVD and the gates of MZP, MZN} 440 2104 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2054 0 0 {name=CB model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 2024 0 1 {name=l161 lab=ct}
C {devices/lab_pin.sym} 960 2084 0 1 {name=l162 lab=cb}
T {1.25 pF, about 15 times the ng and ct load: boosted vgs at least 92% of vccd} 920 2104 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2054 0 0 {name=MCT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 2084 0 1 {name=l163 lab=ct}
C {devices/lab_pin.sym} 1420 2054 0 0 {name=l164 lab=ng}
C {devices/lab_pin.sym} 1460 2024 0 1 {name=l165 lab=vccd}
C {devices/lab_pin.sym} 1460 2054 0 1 {name=l166 lab=ct}
T {recharges the boot cap in 12 clocks of hold} 1400 2104 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2054 0 0 {name=MCB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 2024 0 1 {name=l167 lab=cb}
C {devices/lab_pin.sym} 1900 2054 0 0 {name=l168 lab=bstb}
C {devices/lab_pin.sym} 1940 2084 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1940 2054 0 1 {name=l170 lab=vss}
T {returns cb to ground after boost, slow enough for ng to follow ct} 1880 2104 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2054 0 0 {name=MCH W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2024 0 1 {name=l171 lab=cb}
C {devices/lab_pin.sym} 2380 2054 0 0 {name=l172 lab=bsth}
C {devices/lab_pin.sym} 2420 2084 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2420 2054 0 1 {name=l174 lab=vss}
T {clamps cb while MG draws charge from ct} 2360 2104 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2313 0 0 {name=MG W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2343 0 1 {name=l175 lab=ng}
C {devices/lab_pin.sym} -20 2313 0 0 {name=l176 lab=gg}
C {devices/lab_pin.sym} 20 2283 0 1 {name=l177 lab=ct}
C {devices/lab_pin.sym} 20 2313 0 1 {name=l178 lab=ct}
T {ct to ng; ng follows ct within about 0.1 V as cb moves} -40 2363 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 2313 0 0 {name=MGP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2343 0 1 {name=l179 lab=gg}
C {devices/lab_pin.sym} 460 2313 0 0 {name=l180 lab=ng}
C {devices/lab_pin.sym} 500 2283 0 1 {name=l181 lab=ct}
C {devices/lab_pin.sym} 500 2313 0 1 {name=l182 lab=ct}
T {minimum, must lose to MGN and MGL at trk} 440 2363 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 2313 0 0 {name=MGH W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2343 0 1 {name=l183 lab=gg}
C {devices/lab_pin.sym} 940 2313 0 0 {name=l184 lab=trkl}
C {devices/lab_pin.sym} 980 2283 0 1 {name=l185 lab=vccd}
C {devices/lab_pin.sym} 980 2313 0 1 {name=l186 lab=vccd}
T {turns MG off at the fall once ct is near vccd; beats MGB} 920 2363 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2313 0 0 {name=MGN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 2283 0 1 {name=l187 lab=gg}
C {devices/lab_pin.sym} 1420 2313 0 0 {name=l188 lab=trk}
C {devices/lab_pin.sym} 1460 2343 0 1 {name=l189 lab=gn}
C {devices/lab_pin.sym} 1460 2313 0 1 {name=l190 lab=vss}
T {with MGL turns MG on late at trk, off at once at its fall} 1400 2363 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2313 0 0 {name=MGL W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 2283 0 1 {name=l191 lab=gn}
C {devices/lab_pin.sym} 1900 2313 0 0 {name=l192 lab=trkl}
C {devices/lab_pin.sym} 1940 2343 0 1 {name=l193 lab=cb}
C {devices/lab_pin.sym} 1940 2313 0 1 {name=l194 lab=vss}
T {series with MGN} 1880 2363 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2313 0 0 {name=MGB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2283 0 1 {name=l195 lab=gg}
C {devices/lab_pin.sym} 2380 2313 0 0 {name=l196 lab=ng}
C {devices/lab_pin.sym} 2420 2343 0 1 {name=l197 lab=cb}
C {devices/lab_pin.sym} 2420 2313 0 1 {name=l198 lab=vss}
T {keeps gg at cb above vccd - vt} 2360 2363 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2573 0 0 {name=MGD W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2543 0 1 {name=l199 lab=ng}
C {devices/lab_pin.sym} -20 2573 0 0 {name=l200 lab=vccd}
C {devices/lab_pin.sym} 20 2603 0 1 {name=l201 lab=trkw}
C {devices/lab_pin.sym} 20 2573 0 1 {name=l202 lab=vss}
T {4 um discharges ng in about 0.5 ns; gate at vccd limits vds to vin} -40 2623 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2573 0 0 {name=MCV W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2543 0 1 {name=l203 lab=cb}
C {devices/lab_pin.sym} 460 2573 0 0 {name=l204 lab=gcv}
C {devices/lab_pin.sym} 500 2603 0 1 {name=l205 lab=vin}
C {devices/lab_pin.sym} 500 2573 0 1 {name=l206 lab=vss}
T {lifts cb to vin in about 0.5 ns at bst} 440 2623 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2573 0 0 {name=MVD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2543 0 1 {name=l207 lab=gcv}
C {devices/lab_pin.sym} 940 2573 0 0 {name=l208 lab=vccd}
C {devices/lab_pin.sym} 980 2603 0 1 {name=l209 lab=bstw}
C {devices/lab_pin.sym} 980 2573 0 1 {name=l210 lab=vss}
T {discharges gcv; gate at vccd limits vds to vin} 920 2623 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 2573 0 0 {name=MVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 2603 0 1 {name=l211 lab=gcv}
C {devices/lab_pin.sym} 1420 2573 0 0 {name=l212 lab=z}
C {devices/lab_pin.sym} 1460 2543 0 1 {name=l213 lab=ct}
C {devices/lab_pin.sym} 1460 2573 0 1 {name=l214 lab=ct}
T {lifts gcv to ct in boost} 1400 2623 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2573 0 0 {name=MZP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 2603 0 1 {name=l215 lab=z}
C {devices/lab_pin.sym} 1900 2573 0 0 {name=l216 lab=bstw}
C {devices/lab_pin.sym} 1940 2543 0 1 {name=l217 lab=vccd}
C {devices/lab_pin.sym} 1940 2573 0 1 {name=l218 lab=vccd}
T {holds MVP off until bst} 1880 2623 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2573 0 0 {name=MZN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2543 0 1 {name=l219 lab=z}
C {devices/lab_pin.sym} 2380 2573 0 0 {name=l220 lab=bstw}
C {devices/lab_pin.sym} 2420 2603 0 1 {name=l221 lab=cb}
C {devices/lab_pin.sym} 2420 2573 0 1 {name=l222 lab=vss}
T {turns MVP on at bst} 2360 2623 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2833 0 0 {name=MZB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2803 0 1 {name=l223 lab=z}
C {devices/lab_pin.sym} -20 2833 0 0 {name=l224 lab=gcv}
C {devices/lab_pin.sym} 20 2863 0 1 {name=l225 lab=cb}
C {devices/lab_pin.sym} 20 2833 0 1 {name=l226 lab=vss}
T {keeps z at cb above vccd - vt} -40 2883 0 0 0.2 0.2 {}
T {wire loads} -40 3052 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3172 0 0 {name=CWNG value=2e-14}
C {devices/lab_pin.sym} 0 3142 0 1 {name=l227 lab=ng}
C {devices/lab_pin.sym} 0 3202 0 1 {name=l228 lab=vss}
T {wire load estimate, gate line to six gates} -40 3222 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 3172 0 0 {name=CWCT value=1.5e-14}
C {devices/lab_pin.sym} 480 3142 0 1 {name=l229 lab=ct}
C {devices/lab_pin.sym} 480 3202 0 1 {name=l230 lab=vss}
T {wire load estimate, n-well of the ct pmos} 440 3222 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} -40 2408 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} -40 1628 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} -40 1368 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} 440 1888 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} 440 2149 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} 920 2408 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} 440 2408 0 0 0.2 0.2 {}
T {hvt: off in hold and power-down with the full supply across it} 1400 2668 0 0 0.2 0.2 {}
