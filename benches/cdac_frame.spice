* split dac with its drivers, the sampler's switches and the comparator's input pair
.param topen=100n tcode=140n tper=40n
.param mode=0 trim=16
.include cdac_controls.spice

* supplies, and the references through 50 ohm
vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvin vin_src 0 0
rvin vin_src vin 50

xdac top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th 0 albedo_cdac
xdrv pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vref 0 albedo_drv

* sampler: reset switches, and the input switches held off
xmtop top rtop vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlsb lsbtop rlsb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn9 vin 0 b9 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn8 vin 0 b8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn7 vin 0 b7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6 vin 0 b6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 vin 0 b5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd vin 0 bd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp9 vin vdda b9 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp8 vin vdda b8 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp7 vin vdda b7 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 vin vdda b6 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 vin vdda b5 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd vin vdda bd vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator input pair and the route to it
xmin1 vdda top tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmin2 vdda vcm tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
itail tail 0 20u
cwire top 0 25f

* controller outputs through kit buffers: pg = ng = lb = not bit, trim
* switches on for the trim code, half step grounded in the carry run only
vcrst crst 0 pwl(0 {vccd} {topen} {vccd} {topen+100p} 0)
vct4 ct4 0 {vccd*(floor(trim/16) - 2*floor(trim/32))}
vct3 ct3 0 {vccd*(floor(trim/8) - 2*floor(trim/16))}
vct2 ct2 0 {vccd*(floor(trim/4) - 2*floor(trim/8))}
vct1 ct1 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
vct0 ct0 0 {vccd*(trim - 2*floor(trim/2))}
vcth cth 0 {vccd*mode}
xbrtop crst 0 0 vccd vccd rtop sky130_fd_sc_hd__buf_2
xbrlsb crst 0 0 vccd vccd rlsb sky130_fd_sc_hd__buf_2
xbpg9 cb9 0 0 vccd vccd pg9 sky130_fd_sc_hd__buf_2
xbng9 cb9 0 0 vccd vccd ng9 sky130_fd_sc_hd__buf_2
xbpg8 cb8 0 0 vccd vccd pg8 sky130_fd_sc_hd__buf_2
xbng8 cb8 0 0 vccd vccd ng8 sky130_fd_sc_hd__buf_2
xbpg7 cb7 0 0 vccd vccd pg7 sky130_fd_sc_hd__buf_2
xbng7 cb7 0 0 vccd vccd ng7 sky130_fd_sc_hd__buf_2
xbpg6 cb6 0 0 vccd vccd pg6 sky130_fd_sc_hd__buf_2
xbng6 cb6 0 0 vccd vccd ng6 sky130_fd_sc_hd__buf_2
xbpg5 cb5 0 0 vccd vccd pg5 sky130_fd_sc_hd__buf_2
xbng5 cb5 0 0 vccd vccd ng5 sky130_fd_sc_hd__buf_2
xbpgd cbd 0 0 vccd vccd pgd sky130_fd_sc_hd__buf_2
xbngd cbd 0 0 vccd vccd ngd sky130_fd_sc_hd__buf_2
xblb4 cl4 0 0 vccd vccd lb4 sky130_fd_sc_hd__buf_2
xblb3 cl3 0 0 vccd vccd lb3 sky130_fd_sc_hd__buf_2
xblb2 cl2 0 0 vccd vccd lb2 sky130_fd_sc_hd__buf_2
xblb1 cl1 0 0 vccd vccd lb1 sky130_fd_sc_hd__buf_2
xblb0 cl0 0 0 vccd vccd lb0 sky130_fd_sc_hd__buf_2
xblbt clt 0 0 vccd vccd lbt sky130_fd_sc_hd__buf_2
xbtg4 ct4 0 0 vccd vccd tg4 sky130_fd_sc_hd__buf_2
xbtg3 ct3 0 0 vccd vccd tg3 sky130_fd_sc_hd__buf_2
xbtg2 ct2 0 0 vccd vccd tg2 sky130_fd_sc_hd__buf_2
xbtg1 ct1 0 0 vccd vccd tg1 sky130_fd_sc_hd__buf_2
xbtg0 ct0 0 0 vccd vccd tg0 sky130_fd_sc_hd__buf_2
xbtgh cth 0 0 vccd vccd tgh sky130_fd_sc_hd__buf_2
