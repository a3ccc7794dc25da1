* Converter bench body, shared by the double and single-conversion decks

* frame timing: CLK rises at 62.5 ns + n*125 ns, and cycle 0 of the warm-up frame starts at t0
.param tclk = 125n
.param tframe = {32*tclk}
.param t0 = 437.5n
.param nframes = 9
.param tstop = {t0 + nframes*tframe}

* differential inputs, one a frame after the warm-up at 0 V; the last two are over range
.param vd1 = -1.05  vd2 = -0.62  vd3 = -0.19  vd4 = 0.23  vd5 = 0.66  vd6 = 1.04
.param vd7 = 1.25  vd8 = -1.25
.param vcm = 0.6

* each input moves mid-conversion of the frame before its own, while the switches are open
.param tm = {t0 + 2u}
.func tc(f) {tm + (f - 1)*tframe}

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
ibias ibias 0 0.25u

* clock and reset through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n {tclk})
rclk clk_src clk_in 1k
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst 1k

* cal_en held low freezes the weights at their nominal reset values, so the post can
* check DOUT against its own decoding of the raw codes with the nominal weights
vcal cal_src 0 0
rcal cal_src cal_en 1k

* SINGLE from each deck's parameter single
vsingle single_src 0 {single*vdd}
rsingle single_src single 1k

* inputs through 1 kOhm per side
vinp inp_src 0 pwl(0 {vcm}
+ {tc(1)} {vcm} {tc(1)+1n} {vcm+vd1/2} {tc(2)} {vcm+vd1/2} {tc(2)+1n} {vcm+vd2/2}
+ {tc(3)} {vcm+vd2/2} {tc(3)+1n} {vcm+vd3/2} {tc(4)} {vcm+vd3/2} {tc(4)+1n} {vcm+vd4/2}
+ {tc(5)} {vcm+vd4/2} {tc(5)+1n} {vcm+vd5/2} {tc(6)} {vcm+vd5/2} {tc(6)+1n} {vcm+vd6/2}
+ {tc(7)} {vcm+vd6/2} {tc(7)+1n} {vcm+vd7/2} {tc(8)} {vcm+vd7/2} {tc(8)+1n} {vcm+vd8/2})
vinn inn_src 0 pwl(0 {vcm}
+ {tc(1)} {vcm} {tc(1)+1n} {vcm-vd1/2} {tc(2)} {vcm-vd1/2} {tc(2)+1n} {vcm-vd2/2}
+ {tc(3)} {vcm-vd2/2} {tc(3)+1n} {vcm-vd3/2} {tc(4)} {vcm-vd3/2} {tc(4)+1n} {vcm-vd4/2}
+ {tc(5)} {vcm-vd4/2} {tc(5)+1n} {vcm-vd5/2} {tc(6)} {vcm-vd5/2} {tc(6)+1n} {vcm-vd6/2}
+ {tc(7)} {vcm-vd6/2} {tc(7)+1n} {vcm-vd7/2} {tc(8)} {vcm-vd7/2} {tc(8)+1n} {vcm-vd8/2})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* converter
xadc vinp vinn vref ibias clk_in clk
+ sample_d preamp_en_d cmp_en_d inj_p_d inj_n_d
+ dac_p_d1 dac_p_d2 dac_p_d3 dac_p_d4 dac_p_d5 dac_p_d6 dac_p_d7 dac_p_d8 dac_p_d9 dac_p_d10 dac_p_d11
+ dac_n_d1 dac_n_d2 dac_n_d3 dac_n_d4 dac_n_d5 dac_n_d6 dac_n_d7 dac_n_d8 dac_n_d9 dac_n_d10 dac_n_d11
+ cmp_p cmp_n vdda 0 vddd 0 sar_adc

* controller: analog to digital at the flops' inputs, the RTL, digital to analog at its output pins
* d_cosim maps the lists onto the wrapper's vectors in port order, most significant bit first
abridge_in [clk rst cmp_p cmp_n cal_en single] [clk_dig rst_dig cmp_p_dig cmp_n_dig cal_en_dig single_dig] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
acontroller [single_dig cal_en_dig cmp_n_dig cmp_p_dig rst_dig clk_dig]
+ [o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+  valid_dig inj_n_dig inj_p_dig
+  dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+  dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+  cmp_en_dig preamp_en_dig sample_dig
+  b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+  a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] null controller
* The d_cosim model line is in each deck, because it names the library under $ROOT.

* the flops' clock-to-output delay is in the bridge
abridge_out
+ [sample_dig preamp_en_dig cmp_en_dig inj_p_dig inj_n_dig
+  dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11
+  dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11]
+ [sample_d preamp_en_d cmp_en_d inj_p_d inj_n_d
+  dac_p_d1 dac_p_d2 dac_p_d3 dac_p_d4 dac_p_d5 dac_p_d6 dac_p_d7 dac_p_d8 dac_p_d9 dac_p_d10 dac_p_d11
+  dac_n_d1 dac_n_d2 dac_n_d3 dac_n_d4 dac_n_d5 dac_n_d6 dac_n_d7 dac_n_d8 dac_n_d9 dac_n_d10 dac_n_d11]
+ to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f

* raw codes, DOUT and VALID for the post script
abridge_codes
+ [valid_dig a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+  o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [valid code_a11 code_a10 code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+  code_b11 code_b10 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ to_observe
.model to_observe dac_bridge out_low=0 out_high=1 t_rise=200p t_fall=200p

.tran 25n {tstop}
.save i(vdda) i(vref) v(valid)
+ v(code_a11) v(code_a10) v(code_a9) v(code_a8) v(code_a7) v(code_a6)
+ v(code_a5) v(code_a4) v(code_a3) v(code_a2) v(code_a1) v(code_a0)
+ v(code_b11) v(code_b10) v(code_b9) v(code_b8) v(code_b7) v(code_b6)
+ v(code_b5) v(code_b4) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.csparam vd1 = {vd1}
.csparam vd2 = {vd2}
.csparam vd3 = {vd3}
.csparam vd4 = {vd4}
.csparam vd5 = {vd5}
.csparam vd6 = {vd6}
.csparam vd7 = {vd7}
.csparam vd8 = {vd8}
.csparam tstart = {t0 + tframe}
.csparam tend = {t0 + 7*tframe}
.csparam vdd_value = {vdd}
.csparam vref_value = {vref}
.csparam single_value = {single}

.control
set num_threads=1
run

* power of VDDA (IBIAS included) and VREF over the six DC frames
meas tran ivdda avg i(vdda) from=$&tstart to=$&tend
meas tran ivref avg i(vref) from=$&tstart to=$&tend
let power_uw = -(ivdda*vdd_value + ivref*vref_value)*1e6
echo "power_uw = $&power_uw"

* inputs, codes and DOUT on the 25 ns print grid for the post script
echo "dc $&vd1 $&vd2 $&vd3 $&vd4 $&vd5 $&vd6" > converter_inputs.txt
echo "overrange $&vd7 $&vd8" >> converter_inputs.txt
echo "single $&single_value" >> converter_inputs.txt
linearize valid code_a11 code_a10 code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 code_b11 code_b10 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
set wr_singlescale
set wr_vecnames
wrdata converter_codes.txt valid code_a11 code_a10 code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 code_b11 code_b10 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
