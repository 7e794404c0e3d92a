albedo split dac: carry step, trim range and msb settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_cdac.spice
.include ../build/xschem/albedo_drv.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vccd=vdd vref=1.5 vcm=0.75
.param cu=206.045f

* ideal array for the accuracy check: cb = 32/31 cu, no trim bank, no parasitics
.subckt albedo_cdac_ideal top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th
c9 top b9 {16*cu}
c8 top b8 {8*cu}
c7 top b7 {4*cu}
c6 top b6 {2*cu}
c5 top b5 {cu}
cd top bd {cu}
cl4 lsbtop l4 {16*cu}
cl3 lsbtop l3 {8*cu}
cl2 lsbtop l2 {4*cu}
cl1 lsbtop l1 {2*cu}
cl0 lsbtop l0 {cu}
clt lsbtop lt {cu}
cb top lsbtop {32*cu/31}
.ends

* dac with its drivers, reference and reset switches, loaded as in the converter
.subckt dut top lsbtop pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt
+ tg4 tg3 tg2 tg1 tg0 tgh rst vdda vss
xdac top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th albedo_cdac
xdrv pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vref vss albedo_drv
xload top lsbtop b9 b8 b7 b6 b5 bd vref rst vdda vss loads
.ends

.subckt dut_ideal top lsbtop pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt
+ tg4 tg3 tg2 tg1 tg0 tgh rst vdda vss
xdac top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th albedo_cdac_ideal
xdrv pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vref vss albedo_drv
xload top lsbtop b9 b8 b7 b6 b5 bd vref rst vdda vss loads
.ends

* neighbours of the dac at estimated sizes
.subckt loads top lsbtop b9 b8 b7 b6 b5 bd vref rst vdda vss
vref vref_src vss {vref}
rref vref_src vref 50
vcm vcm_src vss {vcm}
rcm vcm_src vcm 50
vin vin_src vss {vcm}
rin vin_src vin 50

* reset switches, and the sampler's gates held off
xrtop top rst vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlsb lsbtop rst vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn9 b9 vss vin vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xtp9 b9 vdda vin vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xtn8 b8 vss vin vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xtp8 b8 vdda vin vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xtn7 b7 vss vin vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xtp7 b7 vdda vin vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xtn6 b6 vss vin vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp6 b6 vdda vin vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn5 b5 vss vin vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp5 b5 vdda vin vdda sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtnd bd vss vin vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtpd bd vdda vin vdda sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* comparator input and the route to it
xcmp vss top vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire top vss 25f
.ends

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
von von 0 {vccd}

* controller outputs: 512 while reset, then 0, 512, 511, 512, 511 one a 40 ns step
* (pg = ng = not bit for the msb drivers, lb = not bit for the lsb drivers)
vrst rst 0 pwl(0 {vccd} 50n {vccd} 50.1n 0)
v9 c9 0 pwl(0 0 60n 0 60.1n {vccd} 100n {vccd} 100.1n 0 140n 0 140.1n {vccd}
+ 180n {vccd} 180.1n 0 220n 0 220.1n {vccd})
vlow clow 0 pwl(0 {vccd} 140n {vccd} 140.1n 0 180n 0 180.1n {vccd} 220n {vccd} 220.1n 0)

* trim code, and the half step grounded (1) or floating (0)
.param trim=16 half=0
vtg4 tg4 0 {vccd*(floor(trim/16) - 2*floor(trim/32))}
vtg3 tg3 0 {vccd*(floor(trim/8) - 2*floor(trim/16))}
vtg2 tg2 0 {vccd*(floor(trim/4) - 2*floor(trim/8))}
vtg1 tg1 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
vtg0 tg0 0 {vccd*(trim - 2*floor(trim/2))}
vtgh tgh 0 {vccd*half}

* gates through kit buffers
xb_pg9 c9 0 0 vccd vccd pg9 sky130_fd_sc_hd__buf_2
xb_ng9 c9 0 0 vccd vccd ng9 sky130_fd_sc_hd__buf_2
xb_pg8 clow 0 0 vccd vccd pg8 sky130_fd_sc_hd__buf_2
xb_ng8 clow 0 0 vccd vccd ng8 sky130_fd_sc_hd__buf_2
xb_pg7 clow 0 0 vccd vccd pg7 sky130_fd_sc_hd__buf_2
xb_ng7 clow 0 0 vccd vccd ng7 sky130_fd_sc_hd__buf_2
xb_pg6 clow 0 0 vccd vccd pg6 sky130_fd_sc_hd__buf_2
xb_ng6 clow 0 0 vccd vccd ng6 sky130_fd_sc_hd__buf_2
xb_pg5 clow 0 0 vccd vccd pg5 sky130_fd_sc_hd__buf_2
xb_ng5 clow 0 0 vccd vccd ng5 sky130_fd_sc_hd__buf_2
xb_pgd von 0 0 vccd vccd pgd sky130_fd_sc_hd__buf_2
xb_ngd von 0 0 vccd vccd ngd sky130_fd_sc_hd__buf_2
xb_lb4 clow 0 0 vccd vccd lb4 sky130_fd_sc_hd__buf_2
xb_lb3 clow 0 0 vccd vccd lb3 sky130_fd_sc_hd__buf_2
xb_lb2 clow 0 0 vccd vccd lb2 sky130_fd_sc_hd__buf_2
xb_lb1 clow 0 0 vccd vccd lb1 sky130_fd_sc_hd__buf_2
xb_lb0 clow 0 0 vccd vccd lb0 sky130_fd_sc_hd__buf_2
xb_lbt von 0 0 vccd vccd lbt sky130_fd_sc_hd__buf_2

xdut top lsbtop pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt
+ tg4 tg3 tg2 tg1 tg0 tgh rst vdda 0 dut
xideal topid lsbid c9 clow clow clow clow von c9 clow clow clow clow von clow clow clow clow clow von
+ 0 0 0 0 0 0 rst vdda 0 dut_ideal

.control
set num_threads=1
option reltol=1e-5
save top topid pg9 von

* one array, one mismatch sample: the trim code changes between runs.
* top is read 1 ns before each step ends (codes 0, 512, 511, 512, 511), and
* the reads of 511 on both sides of the middle 512 cancel a linear drift
let carry = vector(5)
let settle = vector(2)
let reference = vector(1)
let i0 = floor(99n/50p + 0.5)
let i1 = floor(139n/50p + 0.5)
let i2 = floor(179n/50p + 0.5)
let i3 = floor(219n/50p + 0.5)
let i4 = floor(259n/50p + 0.5)
let k = 0
foreach code 16 17 0 31 16
  alterparam trim=$code
  if k = 4
    alterparam half=1
  end
  reset
  tran 50p 260n
  linearize top topid pg9 von
  let carry[k] = (top[i3] - (top[i2] + top[i4])/2)/((top[i1] - top[i0])/512) - 1

  if k = 0
    let reference[0] = (topid[i3] - (topid[i2] + topid[i4])/2)/((topid[i1] - topid[i0])/512) - 1

    * msb settling, 512 to 0 and 0 to 512, from the buffered gate at half supply
    let index = vector(length(time))
    let vhalf = von[0]/2
    let band = 0.1*(top[i1] - top[i0])/512
    let window = (time ge 60n) & (time le 98n)
    let late = window*(abs(top - top[i0]) gt band)*index
    let gate = window*(pg9 lt vhalf)*index
    let settle[0] = (time[vecmax(late) + 1] - time[vecmax(gate) + 1])*1e9
    let window = (time ge 100n) & (time le 138n)
    let late = window*(abs(top - top[i1]) gt band)*index
    let gate = window*(pg9 gt vhalf)*index
    let settle[1] = (time[vecmax(late) + 1] - time[vecmax(gate) + 1])*1e9
  end
  let k = k + 1
end

let trim_step_lsb = carry[1] - carry[0]
let trim_range_lo_lsb = carry[2]
let trim_range_hi_lsb = carry[3]
let carry_err_trim16_lsb = carry[0]
let half_step_lsb = carry[4] - carry[0]
let settle_ns = vecmax(settle)
let carry_ideal_check_lsb = reference
echo "trim_step_lsb = $&trim_step_lsb"
echo "trim_range_lo_lsb = $&trim_range_lo_lsb"
echo "trim_range_hi_lsb = $&trim_range_hi_lsb"
echo "carry_err_trim16_lsb = $&carry_err_trim16_lsb"
echo "half_step_lsb = $&half_step_lsb"
echo "settle_ns = $&settle_ns"
echo "carry_ideal_check_lsb = $&carry_ideal_check_lsb"
.endc
.end
