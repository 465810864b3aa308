# Wake bench edge search

## Failure

The wake bench first found the window edges with a `dc vsfb` sweep before its transient, as the other benches do. With the control in d_cosim the DC analysis drove every DAC line to 0, and the transient after it stopped with "This VVP simulation has already run and can not be reused".

## Cause

The co-simulated Icarus image runs once a deck. A DC analysis starts it, and the transient cannot start it again.

## Fix

The edges are found in the first 4.5 µs of the same transient. The control is held in reset, which keeps the DAC lines at code 0, while e ramps from -4 to +10 mV and back, and each edge is the mean of its rising and falling crossings, which cancels the comparator's lag on the ramp (about 1.1 mV). A slower ramp in an earlier trial moved the edges by less than 20 µV. At tt the hi edge read 5.421 mV and the lo edge 0.307 mV, against 5.429 and 0.349 mV from the DC sweeps of the response bench.

## Clock held during the search

The clock starts only after the search, at 5.5 µs, and a check that every DAC line stayed at its code 0 level through the search stands before any figure is printed (with the reset pulse removed it printed "the DAC lines left code 0" and no figure). Running from zero, the clock's edges had made up half the time steps of the search. Each case now ends 3 ns after `valid` rises or at the end of its window, and the above case is released at the first slot after the same 1.96 µs pd hold. The wake figure stayed at 1990.0 ns at tt and 1989.8 ns at ss_cold, and the edges moved by at most 4 µV. A pd hold of 0.96 µs shortened the analog part of the inside case from 131.7 to 125.5 ns at ss_cold, because the pd-state nodes are still moving after 2 µs, so the figure holds for a 1.96 µs pd and not for a longer one.
