rovtrack wake edge search on a behavioural window with known edges and delays
.param edge_hi=5.4m edge_lo=0.3m delay_hi=160n delay_lo=90n pin_shift=0.4m

* The sign-off runs use these options. In the wake bench the fast output edges of the comparators
* keep the time step short at every crossing. The RC outputs here are slow, so vtick does the same,
* and the crossings are read to a few uV.
.option reltol=1e-4 method=gear
vtick tick 0 pulse(0 1 0 1n 1n 9n 20n)
rtick tick 0 1k

* SOURCES
* e at the pins sits pin_shift above the step source, as the source shift does in the harness
vvdvdd dvdd 0 1.2
vstep estep 0 dc 0 pulse(0 0 1u 2n 2n 100u 200u)
bpin epin 0 v=v(estep) + {pin_shift}
bhalf half 0 v=v(dvdd)/2

* WINDOW
bcmp_hi chi 0 v=0.6*(1 + tanh((v(epin) - {edge_hi})/10u))
bcmp_lo clo 0 v=0.6*(1 + tanh((v(epin) - {edge_lo})/10u))

* OUTPUT DELAYS
* The 50 % point of an RC step response lies ln 2 time constants after the step.
rdelay_hi chi out_hi 1k
cdelay_hi out_hi 0 {delay_hi/(1000*0.69314718056)}
rdelay_lo clo out_lo 1k
cdelay_lo out_lo 0 {delay_lo/(1000*0.69314718056)}

.control
set num_threads=1
save epin estep half out_hi out_lo

* TIMING
set t_search = 4.55e-6
set t_end = 5e-6
set overdrive = 3e-3
.include "$ROOT/benches/lib/wake_edge.ctl"

* STEP LEVELS FOR THE WAKE SEQUENCE
if found
  let step_centre_mv = step_centre*1e3
  let step_above_mv = step_above*1e3
  echo "step_centre_mv = $&step_centre_mv"
  echo "step_above_mv = $&step_above_mv"
end
.endc
.end
