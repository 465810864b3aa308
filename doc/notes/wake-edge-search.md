# Wake bench edge search

## Failure

The wake bench first found the window edges with a `dc vsfb` sweep before its transient, as the other benches do. With the control in d_cosim the DC analysis drove every DAC line to 0, and the transient after it stopped with "This VVP simulation has already run and can not be reused".

## Cause

The co-simulated Icarus image runs once a deck. A DC analysis starts it, and the transient cannot start it again.

## Fix

The edges are found in the first 4.5 µs of the same transient. Test mode holds the DACs at code 0 while e ramps from -4 to +10 mV and back, and each edge is the mean of its rising and falling crossings, which cancels the comparator's lag on the ramp (about 1.1 mV). A slower ramp in an earlier trial moved the edges by less than 20 µV. At tt the hi edge read 5.421 mV and the lo edge 0.307 mV, against 5.429 and 0.349 mV from the DC sweeps of the response bench.
