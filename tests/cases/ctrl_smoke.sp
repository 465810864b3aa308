rovtrack control co-simulation smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/lib/ctrl.spice

.model rovtrack_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rovtrack_ctrl.vvp"]

.param dvdd=1.2
.param lsb=5m

* SUPPLIES AND CLOCK
vdvdd dvdd 0 {dvdd}
vclock clock_source 0 pulse(0 {dvdd} 0 100p 100p 249.9n 500n)
xclock clk clock_source dvdd 0 sg13g2_buf_1
vreset rst_n 0 pwl(0 0 2.25u 0 2.2501u {dvdd})
vlow low 0 0

* INPUT RAMP
* e sits 20 windows below code 0 at reset, then ramps up through 44 windows.
vvref vref 0 0.75
vvfb vfb 0 pwl(0 0.652 25u 0.652 65u 0.8715 75u 0.8715)

* IDEAL WINDOW
* The comparators are behavioural here: this deck checks the wrapper, not the AFE.
bthreshold_hi t_hi 0 v = (v(dhr0) + 2*v(dhr1) + 4*v(dhr2) + 8*v(dhr3) + 16*v(dhr4) + 32*v(dhr5) + v(dhr6)
+ - v(dhf0) - 2*v(dhf1) - 4*v(dhf2) - 8*v(dhf3) - 16*v(dhf4) - 32*v(dhf5) - v(dhf6)) / {dvdd}
bthreshold_lo t_lo 0 v = (v(dlr0) + 2*v(dlr1) + 4*v(dlr2) + 8*v(dlr3) + 16*v(dlr4) + 32*v(dlr5) + v(dlr6)
+ - v(dlf0) - 2*v(dlf1) - 4*v(dlf2) - 8*v(dlf3) - 16*v(dlf4) - 32*v(dlf5) - v(dlf6)) / {dvdd}
bcompare_hi out_hi 0 v = {dvdd} / 2 * (1 + tanh((v(vfb) - v(vref) - v(t_hi) * {lsb}) / 0.2m))
bcompare_lo out_lo 0 v = {dvdd} / 2 * (1 + tanh((v(vfb) - v(vref) - v(t_lo) * {lsb}) / 0.2m))

* CONTROL
xctrl dvdd 0 clk rst_n low low low low low low low low low low low low out_hi out_lo
+ afe_pd afe_lp afe_short afe_idle dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6
+ code0 code1 code2 code3 code4 code5 code6 locked valid bit_hi bit_lo ctrl logic_supply={dvdd}

bcode code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) - 64*v(code6)) / {dvdd}
bwindow window 0 v = (v(vfb) - v(vref)) / {lsb}

.control
set num_threads=1
save code window t_lo t_hi locked valid clk
tran 10n 75u
let error = abs(code + 0.5 - window)
meas tran valid_at when v(valid)=0.6 rise=1
meas tran code_start find code at=24.9u
meas tran locked_start find locked at=24.9u
meas tran error_ramp max error from=26u to=65u
meas tran code_end find code at=74.9u
meas tran threshold_end find t_lo at=74.9u
meas tran locked_end find locked at=74.9u
echo "valid_at = $&valid_at"
echo "code_start = $&code_start"
echo "locked_start = $&locked_start"
echo "error_ramp = $&error_ramp"
echo "code_end = $&code_end"
echo "threshold_end = $&threshold_end"
echo "locked_end = $&locked_end"
.endc

.end
