* RESET
* The deck makes the 2 MHz clock on node clk. rst_n is released between clock edges.
vrst a_rst 0 pwl(0 0 1.1u 0 1.1001u {dvdd})
xbrst rst_n a_rst dvdd 0 sg13g2_buf_1

* MODE PINS
* sources named for alter; a deck turns them into pwl where it moves them
vmpd a_mpd 0 dc {dvdd*pd_on}
xbmpd mpd a_mpd dvdd 0 sg13g2_buf_1
vmlp a_mlp 0 dc {dvdd*lp_on}
xbmlp mlp a_mlp dvdd 0 sg13g2_buf_1
vmduty a_mduty 0 dc 0
xbmduty mduty a_mduty dvdd 0 sg13g2_buf_1
vmtest a_mtest 0 dc 0
xbmtest mtest a_mtest dvdd 0 sg13g2_buf_1
vmtshort a_mtshort 0 dc 0
xbmtshort mtshort a_mtshort dvdd 0 sg13g2_buf_1
vtc0 a_tc0 0 dc 0
xbtc0 tc0 a_tc0 dvdd 0 sg13g2_buf_1
vtc1 a_tc1 0 dc 0
xbtc1 tc1 a_tc1 dvdd 0 sg13g2_buf_1
vtc2 a_tc2 0 dc 0
xbtc2 tc2 a_tc2 dvdd 0 sg13g2_buf_1
vtc3 a_tc3 0 dc 0
xbtc3 tc3 a_tc3 dvdd 0 sg13g2_buf_1
vtc4 a_tc4 0 dc 0
xbtc4 tc4 a_tc4 dvdd 0 sg13g2_buf_1
vtc5 a_tc5 0 dc 0
xbtc5 tc5 a_tc5 dvdd 0 sg13g2_buf_1
vtc6 a_tc6 0 dc 0
xbtc6 tc6 a_tc6 dvdd 0 sg13g2_buf_1

* TRIM LINES
* static, straight from the pins to the analog side
.param mth={abs(trim_hi)} mtl={abs(trim_lo)}
vt0h a_th0 0 dc {dvdd*(floor(mth/1) - 2*floor(mth/2))}
xbth0 th0 a_th0 dvdd 0 sg13g2_buf_1
vt1h a_th1 0 dc {dvdd*(floor(mth/2) - 2*floor(mth/4))}
xbth1 th1 a_th1 dvdd 0 sg13g2_buf_1
vt2h a_th2 0 dc {dvdd*(floor(mth/4) - 2*floor(mth/8))}
xbth2 th2 a_th2 dvdd 0 sg13g2_buf_1
vt3h a_th3 0 dc {dvdd*(floor(mth/8) - 2*floor(mth/16))}
xbth3 th3 a_th3 dvdd 0 sg13g2_buf_1
vt4h a_th4 0 dc {dvdd*(trim_hi < -0.5)}
xbth4 th4 a_th4 dvdd 0 sg13g2_buf_1
vt0l a_tl0 0 dc {dvdd*(floor(mtl/1) - 2*floor(mtl/2))}
xbtl0 tl0 a_tl0 dvdd 0 sg13g2_buf_1
vt1l a_tl1 0 dc {dvdd*(floor(mtl/2) - 2*floor(mtl/4))}
xbtl1 tl1 a_tl1 dvdd 0 sg13g2_buf_1
vt2l a_tl2 0 dc {dvdd*(floor(mtl/4) - 2*floor(mtl/8))}
xbtl2 tl2 a_tl2 dvdd 0 sg13g2_buf_1
vt3l a_tl3 0 dc {dvdd*(floor(mtl/8) - 2*floor(mtl/16))}
xbtl3 tl3 a_tl3 dvdd 0 sg13g2_buf_1
vt4l a_tl4 0 dc {dvdd*(trim_lo < -0.5)}
xbtl4 tl4 a_tl4 dvdd 0 sg13g2_buf_1

* TRACKING CONTROL
* reads out_hi and out_lo through stdcell inputs and drives every afe line through a stdcell buffer
xctrl dvdd 0 clk rst_n mpd mlp mduty mtest mtshort tc0 tc1 tc2 tc3 tc4 tc5 tc6 out_hi out_lo
+ pd lp short idle dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6
+ code0 code1 code2 code3 code4 code5 code6 locked valid bit_hi bit_lo ctrl logic_supply={dvdd}
