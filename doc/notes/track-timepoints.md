# Tracking run CPU time

## Failure

The first tracking run (afe with the control in d_cosim, 90 µs, `tran 20n`) took 12 minutes at tt against a budget of 10 minutes at ss_cold.

## Cause

A 10 µs piece of the run was timed with ngspice's `rusage`. Without the clock the piece takes 8 s and 601 timepoints. With the clock it takes 55 s and 2807 timepoints, so each clock edge costs about 60 timepoints. The matrix load (device evaluation) is 45 s of the 55. ngspice also prints "Reducing trtol to 1 for xspice 'A' devices": with XSPICE devices present it cuts the truncation-error tolerance from 7 to 1.

## Fix

`.option xtrtol=7` restores trtol, because the bridges and the co-simulated control hold no analog state, and `tran 200n` lets the step grow between edges. The same 10 µs piece then takes 28 s and 1572 timepoints, and the DAC shift read at +32 was unchanged to 0.1 µV (0.1644649 V). The whole run of 90 µs took 6.5 minutes at tt, and 8 minutes with the added 15 µs step to +305 mV.
