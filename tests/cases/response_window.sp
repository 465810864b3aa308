rovtrack response search on a behavioural window with known edges and delays
.param lsb=5m off_hi=1.2m off_lo=-0.8m gain_hi=2m gain_lo=-1m
.param delay_hi=40n delay_lo=70n delay_slow=130n
.param slow_hi_code=99 slow_hi_vref=0 slow_lo_code=99 slow_lo_vref=0

* the options of the sign-off runs
.option reltol=1e-4 method=gear

* SOURCES
vvdvdd dvdd 0 1.2
vsfb sfb0 0 dc 0.75
vstep sfb sfb0 dc 0 pulse(0 0 1u 2n 2n 100u 200u)
rsfb sfb vfb 1k
vsref sref 0 dc 0.75
rsref sref vref 1k
vthi thi 0 dc 1
vtlo tlo 0 dc 0

* PROBES
bpin epin 0 v=v(vfb)-v(vref)
bhalf half 0 v=v(dvdd)/2

* WINDOW EDGES
* each edge moves one lsb a threshold unit and by its gain a volt of vref
bedge_hi edge_hi 0 v={lsb}*v(thi) + {off_hi} + {gain_hi}*(v(vref) - 0.75)
bedge_lo edge_lo 0 v={lsb}*v(tlo) + {off_lo} + {gain_lo}*(v(vref) - 0.75)
bcmp_hi chi 0 v=0.6*(1 + tanh((v(epin) - v(edge_hi))/100u))
bcmp_lo clo 0 v=0.6*(1 + tanh((v(epin) - v(edge_lo))/100u))

* OUTPUT DELAYS
* The 50 % point of an RC step response lies ln 2 time constants after the step. Each side has
* a slow path that is selected at one code and vref only, so the worst can be placed.
rfast_hi chi fast_hi 1k
cfast_hi fast_hi 0 {delay_hi/(1000*0.69314718056)}
rslow_hi chi slow_hi 1k
cslow_hi slow_hi 0 {delay_slow/(1000*0.69314718056)}
rfast_lo clo fast_lo 1k
cfast_lo fast_lo 0 {delay_lo/(1000*0.69314718056)}
rslow_lo clo slow_lo 1k
cslow_lo slow_lo 0 {delay_slow/(1000*0.69314718056)}
bout_hi out_hi 0 v=((abs(v(tlo) - {slow_hi_code}) < 0.5) && (abs(v(vref) - {slow_hi_vref}) < 1m)) ? v(slow_hi) : v(fast_hi)
bout_lo out_lo 0 v=((abs(v(tlo) - {slow_lo_code}) < 0.5) && (abs(v(vref) - {slow_lo_vref}) < 1m)) ? v(slow_lo) : v(fast_lo)

.control
set num_threads=1
save sfb0 epin half out_hi out_lo

* STEP TIMING
set settle = 500e-9
set hold = 600e-9
set tstep = 5e-9
set fine_step = 20e-6
.include "$ROOT/benches/lib/response.ctl"
.endc
.end
