* capacitor weights of the split dac, seen through its drivers, with top and lsbtop held
.param tstep=25n dv=0.1
.param tmsb={tstep} tlsb={7*tstep} ttop={13*tstep+10n} ttrim={15*tstep} tend={29*tstep}
.csparam tstep={tstep} dv={dv} vref={vref} vcm={vcm}
.csparam tmsb={tmsb} ttrim={ttrim} ttop={ttop} tend={tend}

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vcmp_en cmp_en 0 {vccd}
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvin vin_src 0 {vcm}
rvin vin_src vin 50

* top and lsbtop held, with a charge meter on each (1 V per pC)
vtsrc top_src 0 pwl(0 {vcm} {ttop} {vcm} {ttop+0.1n} {vcm+dv})
rthold top_src top 1
ftq 0 qtop vtsrc 1
ctq qtop 0 1p
rtq qtop 0 1e12
vlsrc lsb_src 0 pulse(0 {dv} {ttrim+0.5*tstep} 0.1n 0.1n {0.8*tstep} {2*tstep})
rlhold lsb_src lsbtop 1
flq 0 qlsb vlsrc 1
clq qlsb 0 1p
rlq qlsb 0 1e12

xafe vin vref vcm trk bst rtop rlsb oos clk_cmp 0 cmp_en 0
+ pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd
+ lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ dcmp top lsbtop vdda 0 albedo_afe
cdcmp dcmp 0 5f

* controls through kit buffers: sampler off, every plate low, trim floating;
* then each plate to vref in turn, and one trim switch at a time closed
vlow low 0 0
vhigh high 0 {vccd}
vstore stores 0 {vccd}
vc9 c9 0 pwl(0 {vccd} {tmsb} {vccd} {tmsb+0.1n} 0)
vc8 c8 0 pwl(0 {vccd} {tmsb+tstep} {vccd} {tmsb+tstep+0.1n} 0)
vc7 c7 0 pwl(0 {vccd} {tmsb+2*tstep} {vccd} {tmsb+2*tstep+0.1n} 0)
vc6 c6 0 pwl(0 {vccd} {tmsb+3*tstep} {vccd} {tmsb+3*tstep+0.1n} 0)
vc5 c5 0 pwl(0 {vccd} {tmsb+4*tstep} {vccd} {tmsb+4*tstep+0.1n} 0)
vcd cd 0 pwl(0 {vccd} {tmsb+5*tstep} {vccd} {tmsb+5*tstep+0.1n} 0)
vl4 cl4 0 pwl(0 {vccd} {tlsb} {vccd} {tlsb+0.1n} 0)
vl3 cl3 0 pwl(0 {vccd} {tlsb+tstep} {vccd} {tlsb+tstep+0.1n} 0)
vl2 cl2 0 pwl(0 {vccd} {tlsb+2*tstep} {vccd} {tlsb+2*tstep+0.1n} 0)
vl1 cl1 0 pwl(0 {vccd} {tlsb+3*tstep} {vccd} {tlsb+3*tstep+0.1n} 0)
vl0 cl0 0 pwl(0 {vccd} {tlsb+4*tstep} {vccd} {tlsb+4*tstep+0.1n} 0)
vlt clt 0 pwl(0 {vccd} {tlsb+5*tstep} {vccd} {tlsb+5*tstep+0.1n} 0)
vt4 ct4 0 pulse(0 {vccd} {ttrim+2*tstep} 0.1n 0.1n {1.5*tstep} 1)
vt3 ct3 0 pulse(0 {vccd} {ttrim+4*tstep} 0.1n 0.1n {1.5*tstep} 1)
vt2 ct2 0 pulse(0 {vccd} {ttrim+6*tstep} 0.1n 0.1n {1.5*tstep} 1)
vt1 ct1 0 pulse(0 {vccd} {ttrim+8*tstep} 0.1n 0.1n {1.5*tstep} 1)
vt0 ct0 0 pulse(0 {vccd} {ttrim+10*tstep} 0.1n 0.1n {1.5*tstep} 1)
vth cth 0 pulse(0 {vccd} {ttrim+12*tstep} 0.1n 0.1n {1.5*tstep} 1)
xbtrk low 0 0 vccd vccd trk sky130_fd_sc_hd__buf_2
xbbst low 0 0 vccd vccd bst sky130_fd_sc_hd__buf_2
xbrtop low 0 0 vccd vccd rtop sky130_fd_sc_hd__buf_2
xbrlsb low 0 0 vccd vccd rlsb sky130_fd_sc_hd__buf_2
xboos stores 0 0 vccd vccd oos sky130_fd_sc_hd__buf_2
xbclk low 0 0 vccd vccd clk_cmp sky130_fd_sc_hd__buf_2
xbpg9 c9 0 0 vccd vccd pg9 sky130_fd_sc_hd__buf_2
xbng9 c9 0 0 vccd vccd ng9 sky130_fd_sc_hd__buf_2
xbpg8 c8 0 0 vccd vccd pg8 sky130_fd_sc_hd__buf_2
xbng8 c8 0 0 vccd vccd ng8 sky130_fd_sc_hd__buf_2
xbpg7 c7 0 0 vccd vccd pg7 sky130_fd_sc_hd__buf_2
xbng7 c7 0 0 vccd vccd ng7 sky130_fd_sc_hd__buf_2
xbpg6 c6 0 0 vccd vccd pg6 sky130_fd_sc_hd__buf_2
xbng6 c6 0 0 vccd vccd ng6 sky130_fd_sc_hd__buf_2
xbpg5 c5 0 0 vccd vccd pg5 sky130_fd_sc_hd__buf_2
xbng5 c5 0 0 vccd vccd ng5 sky130_fd_sc_hd__buf_2
xbpgd cd 0 0 vccd vccd pgd sky130_fd_sc_hd__buf_2
xbngd cd 0 0 vccd vccd ngd sky130_fd_sc_hd__buf_2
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

.control
set num_threads=1
save v(qtop) v(qlsb) v(vref) v(top) v(lsbtop)
tran 0.1n $&tend

* charge that a held node gives up when its neighbour moves, per volt
meas tran vref_held find v(vref) at=$&tmsb
let k = 0
foreach plate b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt
  let before = tstep*(1 + k) - 1n
  let after = tstep*(2 + k) - 1n
  meas tran qt0 find v(qtop) at=$&before > /dev/null
  meas tran qt1 find v(qtop) at=$&after > /dev/null
  meas tran ql0 find v(qlsb) at=$&before > /dev/null
  meas tran ql1 find v(qlsb) at=$&after > /dev/null
  let ctop = (qt1 - qt0)*1e-12/vref_held
  let clsbtop = (ql1 - ql0)*1e-12/vref_held
  echo "c_top_$plate = $&ctop"
  echo "c_lsbtop_$plate = $&clsbtop"
  let k = k + 1
end

* lsbtop steps by dv with no trim plate grounded, then with each in turn
let window = 0
foreach name none t4 t3 t2 t1 t0 th
  let before = ttrim + 2*tstep*window + 0.4*tstep
  let after = ttrim + 2*tstep*window + 1.2*tstep
  meas tran qt0 find v(qtop) at=$&before > /dev/null
  meas tran qt1 find v(qtop) at=$&after > /dev/null
  meas tran ql0 find v(qlsb) at=$&before > /dev/null
  meas tran ql1 find v(qlsb) at=$&after > /dev/null
  let cll_$name = -(ql1 - ql0)*1e-12/dv
  let clt_$name = (qt1 - qt0)*1e-12/dv
  let window = window + 1
end
let c_lsbtop_total = cll_none
let c_bridge_from_lsbtop = clt_none
echo "c_lsbtop_total = $&c_lsbtop_total"
echo "c_bridge_from_lsbtop = $&c_bridge_from_lsbtop"
foreach name t4 t3 t2 t1 t0 th
  let step = cll_$name - cll_none
  echo "c_trim_$name = $&step"
end

let before = ttop - 2n
let after = ttop + 0.9*tstep
meas tran qt0 find v(qtop) at=$&before > /dev/null
meas tran qt1 find v(qtop) at=$&after > /dev/null
meas tran ql0 find v(qlsb) at=$&before > /dev/null
meas tran ql1 find v(qlsb) at=$&after > /dev/null
let c_top_total = -(qt1 - qt0)*1e-12/dv
let c_bridge = (ql1 - ql0)*1e-12/dv
echo "c_top_total = $&c_top_total"
echo "c_bridge = $&c_bridge"
.endc
