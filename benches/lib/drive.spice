.subckt drive dvdd vss thi tlo pd lp short dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4
+ trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0 vlogic=1.2

* THRESHOLD DECODE
* thi and tlo carry the thresholds as volts (1 V a unit), so a .dc sweep steps the DAC code
* a threshold t > 0 sits on the R DAC, t < 0 on the F DAC; 64 is binary 63 plus the extra unit
bmhr mhr vss v={max(floor(+v(thi) + 0.5), 0)}
bmhf mhf vss v={max(floor(-v(thi) + 0.5), 0)}
bmlr mlr vss v={max(floor(+v(tlo) + 0.5), 0)}
bmlf mlf vss v={max(floor(-v(tlo) + 0.5), 0)}

* STATIC LINES THROUGH KIT BUFFERS
* trim sources are named vt<bit><h|l>, so a trim search can alter one line at a time
vpd a_pd vss dc {vlogic*(pd_on)}
xbpd pd a_pd dvdd vss sg13g2_buf_1
vlp a_lp vss dc {vlogic*(lp_on)}
xblp lp a_lp dvdd vss sg13g2_buf_1
vshort a_short vss dc {vlogic*(short_on)}
xbshort short a_short dvdd vss sg13g2_buf_1
bb0hr a_dhr0 vss v={vlogic*(floor(min(v(mhr), 63)/1 + 1e-3) - 2*floor(min(v(mhr), 63)/2 + 1e-3))}
xbdhr0 dhr0 a_dhr0 dvdd vss sg13g2_buf_1
bb1hr a_dhr1 vss v={vlogic*(floor(min(v(mhr), 63)/2 + 1e-3) - 2*floor(min(v(mhr), 63)/4 + 1e-3))}
xbdhr1 dhr1 a_dhr1 dvdd vss sg13g2_buf_1
bb2hr a_dhr2 vss v={vlogic*(floor(min(v(mhr), 63)/4 + 1e-3) - 2*floor(min(v(mhr), 63)/8 + 1e-3))}
xbdhr2 dhr2 a_dhr2 dvdd vss sg13g2_buf_1
bb3hr a_dhr3 vss v={vlogic*(floor(min(v(mhr), 63)/8 + 1e-3) - 2*floor(min(v(mhr), 63)/16 + 1e-3))}
xbdhr3 dhr3 a_dhr3 dvdd vss sg13g2_buf_1
bb4hr a_dhr4 vss v={vlogic*(floor(min(v(mhr), 63)/16 + 1e-3) - 2*floor(min(v(mhr), 63)/32 + 1e-3))}
xbdhr4 dhr4 a_dhr4 dvdd vss sg13g2_buf_1
bb5hr a_dhr5 vss v={vlogic*(floor(min(v(mhr), 63)/32 + 1e-3) - 2*floor(min(v(mhr), 63)/64 + 1e-3))}
xbdhr5 dhr5 a_dhr5 dvdd vss sg13g2_buf_1
bb6hr a_dhr6 vss v={vlogic*(v(mhr) > 63.5)}
xbdhr6 dhr6 a_dhr6 dvdd vss sg13g2_buf_1
bb0hf a_dhf0 vss v={vlogic*(floor(min(v(mhf), 63)/1 + 1e-3) - 2*floor(min(v(mhf), 63)/2 + 1e-3))}
xbdhf0 dhf0 a_dhf0 dvdd vss sg13g2_buf_1
bb1hf a_dhf1 vss v={vlogic*(floor(min(v(mhf), 63)/2 + 1e-3) - 2*floor(min(v(mhf), 63)/4 + 1e-3))}
xbdhf1 dhf1 a_dhf1 dvdd vss sg13g2_buf_1
bb2hf a_dhf2 vss v={vlogic*(floor(min(v(mhf), 63)/4 + 1e-3) - 2*floor(min(v(mhf), 63)/8 + 1e-3))}
xbdhf2 dhf2 a_dhf2 dvdd vss sg13g2_buf_1
bb3hf a_dhf3 vss v={vlogic*(floor(min(v(mhf), 63)/8 + 1e-3) - 2*floor(min(v(mhf), 63)/16 + 1e-3))}
xbdhf3 dhf3 a_dhf3 dvdd vss sg13g2_buf_1
bb4hf a_dhf4 vss v={vlogic*(floor(min(v(mhf), 63)/16 + 1e-3) - 2*floor(min(v(mhf), 63)/32 + 1e-3))}
xbdhf4 dhf4 a_dhf4 dvdd vss sg13g2_buf_1
bb5hf a_dhf5 vss v={vlogic*(floor(min(v(mhf), 63)/32 + 1e-3) - 2*floor(min(v(mhf), 63)/64 + 1e-3))}
xbdhf5 dhf5 a_dhf5 dvdd vss sg13g2_buf_1
bb6hf a_dhf6 vss v={vlogic*(v(mhf) > 63.5)}
xbdhf6 dhf6 a_dhf6 dvdd vss sg13g2_buf_1
bb0lr a_dlr0 vss v={vlogic*(floor(min(v(mlr), 63)/1 + 1e-3) - 2*floor(min(v(mlr), 63)/2 + 1e-3))}
xbdlr0 dlr0 a_dlr0 dvdd vss sg13g2_buf_1
bb1lr a_dlr1 vss v={vlogic*(floor(min(v(mlr), 63)/2 + 1e-3) - 2*floor(min(v(mlr), 63)/4 + 1e-3))}
xbdlr1 dlr1 a_dlr1 dvdd vss sg13g2_buf_1
bb2lr a_dlr2 vss v={vlogic*(floor(min(v(mlr), 63)/4 + 1e-3) - 2*floor(min(v(mlr), 63)/8 + 1e-3))}
xbdlr2 dlr2 a_dlr2 dvdd vss sg13g2_buf_1
bb3lr a_dlr3 vss v={vlogic*(floor(min(v(mlr), 63)/8 + 1e-3) - 2*floor(min(v(mlr), 63)/16 + 1e-3))}
xbdlr3 dlr3 a_dlr3 dvdd vss sg13g2_buf_1
bb4lr a_dlr4 vss v={vlogic*(floor(min(v(mlr), 63)/16 + 1e-3) - 2*floor(min(v(mlr), 63)/32 + 1e-3))}
xbdlr4 dlr4 a_dlr4 dvdd vss sg13g2_buf_1
bb5lr a_dlr5 vss v={vlogic*(floor(min(v(mlr), 63)/32 + 1e-3) - 2*floor(min(v(mlr), 63)/64 + 1e-3))}
xbdlr5 dlr5 a_dlr5 dvdd vss sg13g2_buf_1
bb6lr a_dlr6 vss v={vlogic*(v(mlr) > 63.5)}
xbdlr6 dlr6 a_dlr6 dvdd vss sg13g2_buf_1
bb0lf a_dlf0 vss v={vlogic*(floor(min(v(mlf), 63)/1 + 1e-3) - 2*floor(min(v(mlf), 63)/2 + 1e-3))}
xbdlf0 dlf0 a_dlf0 dvdd vss sg13g2_buf_1
bb1lf a_dlf1 vss v={vlogic*(floor(min(v(mlf), 63)/2 + 1e-3) - 2*floor(min(v(mlf), 63)/4 + 1e-3))}
xbdlf1 dlf1 a_dlf1 dvdd vss sg13g2_buf_1
bb2lf a_dlf2 vss v={vlogic*(floor(min(v(mlf), 63)/4 + 1e-3) - 2*floor(min(v(mlf), 63)/8 + 1e-3))}
xbdlf2 dlf2 a_dlf2 dvdd vss sg13g2_buf_1
bb3lf a_dlf3 vss v={vlogic*(floor(min(v(mlf), 63)/8 + 1e-3) - 2*floor(min(v(mlf), 63)/16 + 1e-3))}
xbdlf3 dlf3 a_dlf3 dvdd vss sg13g2_buf_1
bb4lf a_dlf4 vss v={vlogic*(floor(min(v(mlf), 63)/16 + 1e-3) - 2*floor(min(v(mlf), 63)/32 + 1e-3))}
xbdlf4 dlf4 a_dlf4 dvdd vss sg13g2_buf_1
bb5lf a_dlf5 vss v={vlogic*(floor(min(v(mlf), 63)/32 + 1e-3) - 2*floor(min(v(mlf), 63)/64 + 1e-3))}
xbdlf5 dlf5 a_dlf5 dvdd vss sg13g2_buf_1
bb6lf a_dlf6 vss v={vlogic*(v(mlf) > 63.5)}
xbdlf6 dlf6 a_dlf6 dvdd vss sg13g2_buf_1
.param mth={abs(trim_hi)} mtl={abs(trim_lo)}
vt0h a_th0 vss dc {vlogic*(floor(mth/1) - 2*floor(mth/2))}
xbth0 th0 a_th0 dvdd vss sg13g2_buf_1
vt1h a_th1 vss dc {vlogic*(floor(mth/2) - 2*floor(mth/4))}
xbth1 th1 a_th1 dvdd vss sg13g2_buf_1
vt2h a_th2 vss dc {vlogic*(floor(mth/4) - 2*floor(mth/8))}
xbth2 th2 a_th2 dvdd vss sg13g2_buf_1
vt3h a_th3 vss dc {vlogic*(floor(mth/8) - 2*floor(mth/16))}
xbth3 th3 a_th3 dvdd vss sg13g2_buf_1
vt4h a_th4 vss dc {vlogic*(trim_hi < -0.5)}
xbth4 th4 a_th4 dvdd vss sg13g2_buf_1
vt0l a_tl0 vss dc {vlogic*(floor(mtl/1) - 2*floor(mtl/2))}
xbtl0 tl0 a_tl0 dvdd vss sg13g2_buf_1
vt1l a_tl1 vss dc {vlogic*(floor(mtl/2) - 2*floor(mtl/4))}
xbtl1 tl1 a_tl1 dvdd vss sg13g2_buf_1
vt2l a_tl2 vss dc {vlogic*(floor(mtl/4) - 2*floor(mtl/8))}
xbtl2 tl2 a_tl2 dvdd vss sg13g2_buf_1
vt3l a_tl3 vss dc {vlogic*(floor(mtl/8) - 2*floor(mtl/16))}
xbtl3 tl3 a_tl3 dvdd vss sg13g2_buf_1
vt4l a_tl4 vss dc {vlogic*(trim_lo < -0.5)}
xbtl4 tl4 a_tl4 dvdd vss sg13g2_buf_1
rmhr mhr vss 1meg
rmhf mhf vss 1meg
rmlr mlr vss 1meg
rmlf mlf vss 1meg

.ends drive
