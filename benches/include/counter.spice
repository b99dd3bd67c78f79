* Orcip window counter in Icarus, with its bridges
* The mode8 input follows the net mode8_static through 100 Ohm. The including bench defines the
* parameter mode8 and the source vmode8_static on that net (conditions.spice does: 0 the 6-bit
* mode, 1 the 8-bit mode); this file defines neither.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_src clk 100
vtest test_src 0 0
rtest test_src test 100
rmode8 mode8_static mode8 100
* RST_N starts high and falls at 5 ns, so the counter sees a reset edge
vrstn rstn_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 200n 0 201n {vdd})
rrstn rstn_src rst_n 100

* the ports in the module's order: inputs clk rst_n test mode8 fire; outputs code[11:0] (MSB
* first), valid, test_en, mode8_en
acin [clk rst_n test mode8 fire] [d_clk d_rst_n d_test d_mode8 d_fire] counter_in
* one threshold, so that no input passes through unknown and makes a second edge
.model counter_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
acount [d_clk d_rst_n d_test d_mode8 d_fire]
+ [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_test_en d_mode8_en]
+ counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orcip_counter.vvp"]
acout [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_test_en d_mode8_en]
+ [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid test_en_drv mode8_en_drv] counter_out
.model counter_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* TESTEN and MODE8 of the core, each through the output's own resistance
rten test_en_drv testen 100
rm8en mode8_en_drv mode8en 100
