.subckt albedo_afe vin vref vcm trk bst rtop rlsb oos clk_cmp bias_pd cmp_en cmp_fast
+ pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd
+ lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ dcmp top lsbtop vdda vss

* sampler on the analog supply, so the bootstrap counts as analog power
xsampler vin b9 b8 b7 b6 b5 bd top lsbtop vcm trk bst rtop rlsb vdda vss albedo_sampler

* split array and its drivers
xcdac top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vss albedo_cdac
xdrv pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vref vss albedo_drv

* comparator
xcmp top vcm oos clk_cmp bias_pd cmp_en cmp_fast dcmp vdda vss albedo_cmp

* wire loads
* estimates for the routes between the array, the sampler and the comparator
cw_top top vss 25f
cw_vcm vcm vss 40f
.ends
