* supplies and references ramp from zero over tramp, vref and vcm through 50 ohm
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vccd vccd 0 pwl(0 0 {tramp} {vccd})
vrefsrc vref_src 0 pwl(0 0 {tramp} {vref})
rref vref_src vref 50
vcmsrc vcm_src 0 pwl(0 0 {tramp} {vcm})
rcm vcm_src vcm 50

* clock with 1 ns edges, reset released as the supplies arrive
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vccd})
rrst rst_src rst_n 50

* input through 50 ohm
rin vin_src vin 50

xadc vin vref vcm clk rst_n start test_dac
+ test_code9 test_code8 test_code7 test_code6 test_code5 test_code4 test_code3 test_code2 test_code1 test_code0 pd fast
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc ready trim4 trim3 trim2 trim1 trim0
+ vdda vccd 0 albedo_adc
