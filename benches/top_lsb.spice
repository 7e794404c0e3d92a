* one lsb at top, from the extracted dac with top's own loads

* The frame has its own supplies and nodes, so that it can sit beside a
* bench's circuit. top and lsbtop float on 1 Gohm, a path for the operating
* point far above their reactance at 1 MHz.
.csparam lsbm_vref={vref}
vlsbm_vdda lsbm_vdda 0 {vdd}
vlsbm_vcm lsbm_vcm 0 {vcm}

* Plate drive and charge on top at the same frequency: the plates' share of
* top comes out real and the charge's response imaginary.
vlsbm_msb lsbm_msb 0 dc 0 ac 1
ilsbm_charge 0 lsbm_top dc 0 ac 1u

* conversion state: msb plates together, lsb plates grounded, trim 16 and
* the half step grounded, the other trim plates floating
xlsbm_dac lsbm_top lsbm_lsbtop lsbm_msb lsbm_msb lsbm_msb lsbm_msb lsbm_msb lsbm_msb 0 0 0 0 0 0
+ 0 lsbm_t3 lsbm_t2 lsbm_t1 lsbm_t0 0 0 albedo_cdac
rlsbm_t3 lsbm_t3 0 1e9
rlsbm_t2 lsbm_t2 0 1e9
rlsbm_t1 lsbm_t1 0 1e9
rlsbm_t0 lsbm_t0 0 1e9

* top switch and lsbtop reset of the sampler, off
xlsbm_mtop lsbm_top 0 lsbm_vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlsbm_mlsb lsbm_lsbtop 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rlsbm_top lsbm_top lsbm_vcm 1e9
rlsbm_lsbtop lsbm_lsbtop 0 1e9

* The first preamplifier's input pair with its loads stands for the
* comparator input: within 0.01 % of the whole preamplifier and its bias on
* the attenuation, at half their simulation time.
xlsbm_in1 lsbm_dp lsbm_top lsbm_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlsbm_in2 lsbm_dn lsbm_vcm lsbm_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
rlsbm_dp lsbm_vdda lsbm_dp 52.9k
rlsbm_dn lsbm_vdda lsbm_dn 52.9k
ilsbm_tail lsbm_tail 0 15.5u
clsbm_wire lsbm_top 0 25f

.control
set num_threads=1
ac lin 1 1e6 1e6
let lsbm_response = v(lsbm_top)
let top_attenuation = real(lsbm_response)
let top_capacitance_pf = 1e12*1e-6/(2*pi*1e6*abs(imag(lsbm_response)))
let lsb_top_uv = 1e6*lsbm_vref/1024*top_attenuation
set top_attenuation = $&top_attenuation
set lsb_top = $&lsb_top_uv
set top_capacitance = $&top_capacitance_pf
echo "top_attenuation = $top_attenuation"
echo "lsb_top_uv = $lsb_top"
echo "top_capacitance_pf = $top_capacitance"
destroy all
.endc
