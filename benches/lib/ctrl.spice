* rovtrack tracking control in co-simulation

* The calling deck must define the model rovtrack_ctrl_rtl, because a path to
* build/rtl/rovtrack_ctrl.vvp cannot be resolved inside an included file:
*   .model rovtrack_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rovtrack_ctrl.vvp"]

.subckt ctrl dvdd vss clk rst_n pd lp duty test test_short tc0 tc1 tc2 tc3 tc4 tc5 tc6 out_hi out_lo
+ afe_pd afe_lp afe_short afe_idle dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6
+ code0 code1 code2 code3 code4 code5 code6 locked valid bit_hi bit_lo
+ logic_supply=1.2

.model logic_in adc_bridge in_low={logic_supply/2} in_high={logic_supply/2} rise_delay=1e-11 fall_delay=1e-11
.model logic_out dac_bridge out_low=0 out_high={logic_supply} t_rise=5e-11 t_fall=5e-11

* INPUTS
ain [clk rst_n pd lp duty test test_short tc6 tc5 tc4 tc3 tc2 tc1 tc0 cmp_hi cmp_lo]
+ [d_clk d_rst_n d_pd d_lp d_duty d_test d_test_short d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp_hi d_cmp_lo]
+ logic_in

* COMPARATOR LOADS
xload_hi cmp_hi out_hi dvdd vss sg13g2_buf_1
xload_lo cmp_lo out_lo dvdd vss sg13g2_buf_1

* CONTROL
* Verilog ports map in declaration order with vectors most significant bit first.
artl [d_clk d_rst_n d_pd d_lp d_duty d_test d_test_short d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp_hi d_cmp_lo]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_locked d_valid d_bit_hi d_bit_lo
+ d_afe_pd d_afe_lp d_afe_short d_afe_idle
+ d_dhr6 d_dhr5 d_dhr4 d_dhr3 d_dhr2 d_dhr1 d_dhr0 d_dhf6 d_dhf5 d_dhf4 d_dhf3 d_dhf2 d_dhf1 d_dhf0
+ d_dlr6 d_dlr5 d_dlr4 d_dlr3 d_dlr2 d_dlr1 d_dlr0 d_dlf6 d_dlf5 d_dlf4 d_dlf3 d_dlf2 d_dlf1 d_dlf0]
+ rovtrack_ctrl_rtl

* MEASURED OUTPUTS
aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_locked d_valid d_bit_hi d_bit_lo]
+ [code0 code1 code2 code3 code4 code5 code6 locked valid bit_hi bit_lo] logic_out

* ANALOG CONTROLS
adrive [d_afe_pd d_afe_lp d_afe_short d_afe_idle
+ d_dhr0 d_dhr1 d_dhr2 d_dhr3 d_dhr4 d_dhr5 d_dhr6 d_dhf0 d_dhf1 d_dhf2 d_dhf3 d_dhf4 d_dhf5 d_dhf6
+ d_dlr0 d_dlr1 d_dlr2 d_dlr3 d_dlr4 d_dlr5 d_dlr6 d_dlf0 d_dlf1 d_dlf2 d_dlf3 d_dlf4 d_dlf5 d_dlf6]
+ [a_afe_pd a_afe_lp a_afe_short a_afe_idle
+ a_dhr0 a_dhr1 a_dhr2 a_dhr3 a_dhr4 a_dhr5 a_dhr6 a_dhf0 a_dhf1 a_dhf2 a_dhf3 a_dhf4 a_dhf5 a_dhf6
+ a_dlr0 a_dlr1 a_dlr2 a_dlr3 a_dlr4 a_dlr5 a_dlr6 a_dlf0 a_dlf1 a_dlf2 a_dlf3 a_dlf4 a_dlf5 a_dlf6]
+ logic_out

xafe_pd afe_pd a_afe_pd dvdd vss sg13g2_buf_1
xafe_lp afe_lp a_afe_lp dvdd vss sg13g2_buf_1
xafe_short afe_short a_afe_short dvdd vss sg13g2_buf_1
xafe_idle afe_idle a_afe_idle dvdd vss sg13g2_buf_1
xdhr0 dhr0 a_dhr0 dvdd vss sg13g2_buf_1
xdhr1 dhr1 a_dhr1 dvdd vss sg13g2_buf_1
xdhr2 dhr2 a_dhr2 dvdd vss sg13g2_buf_1
xdhr3 dhr3 a_dhr3 dvdd vss sg13g2_buf_1
xdhr4 dhr4 a_dhr4 dvdd vss sg13g2_buf_1
xdhr5 dhr5 a_dhr5 dvdd vss sg13g2_buf_1
xdhr6 dhr6 a_dhr6 dvdd vss sg13g2_buf_1
xdhf0 dhf0 a_dhf0 dvdd vss sg13g2_buf_1
xdhf1 dhf1 a_dhf1 dvdd vss sg13g2_buf_1
xdhf2 dhf2 a_dhf2 dvdd vss sg13g2_buf_1
xdhf3 dhf3 a_dhf3 dvdd vss sg13g2_buf_1
xdhf4 dhf4 a_dhf4 dvdd vss sg13g2_buf_1
xdhf5 dhf5 a_dhf5 dvdd vss sg13g2_buf_1
xdhf6 dhf6 a_dhf6 dvdd vss sg13g2_buf_1
xdlr0 dlr0 a_dlr0 dvdd vss sg13g2_buf_1
xdlr1 dlr1 a_dlr1 dvdd vss sg13g2_buf_1
xdlr2 dlr2 a_dlr2 dvdd vss sg13g2_buf_1
xdlr3 dlr3 a_dlr3 dvdd vss sg13g2_buf_1
xdlr4 dlr4 a_dlr4 dvdd vss sg13g2_buf_1
xdlr5 dlr5 a_dlr5 dvdd vss sg13g2_buf_1
xdlr6 dlr6 a_dlr6 dvdd vss sg13g2_buf_1
xdlf0 dlf0 a_dlf0 dvdd vss sg13g2_buf_1
xdlf1 dlf1 a_dlf1 dvdd vss sg13g2_buf_1
xdlf2 dlf2 a_dlf2 dvdd vss sg13g2_buf_1
xdlf3 dlf3 a_dlf3 dvdd vss sg13g2_buf_1
xdlf4 dlf4 a_dlf4 dvdd vss sg13g2_buf_1
xdlf5 dlf5 a_dlf5 dvdd vss sg13g2_buf_1
xdlf6 dlf6 a_dlf6 dvdd vss sg13g2_buf_1
.ends ctrl
