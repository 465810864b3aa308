# Tracking run CPU time

## Failure

The first tracking run (afe with the control in d_cosim, 90 µs, `tran 20n`) took 12 minutes at tt against a budget of 10 minutes at ss_cold.

## Cause

A 10 µs piece of the run was timed with ngspice's `rusage`. Without the clock the piece takes 8 s and 601 timepoints. With the clock it takes 55 s and 2807 timepoints, so each clock edge costs about 60 timepoints. The matrix load (device evaluation) is 45 s of the 55. ngspice also prints "Reducing trtol to 1 for xspice 'A' devices": with XSPICE devices present it cuts the truncation-error tolerance from 7 to 1.

## Fix

`.option xtrtol=7` restores trtol, because the bridges and the co-simulated control hold no analog state, and `tran 200n` lets the step grow between edges. The same 10 µs piece then takes 28 s and 1572 timepoints, and the DAC shift read at +32 was unchanged to 0.1 µV (0.1644649 V). The whole run of 90 µs took 6.5 minutes at tt, and 8 minutes with the added 15 µs step to +305 mV.

## Where the steps go

A later round timed the whole run with `rusage` at every clock edge (the probe adds about 4 timepoints an edge):

| event | share of CPU at ss_cold | share at tt | attempted timepoints a half period |
|---|---|---|---|
| clock edges with nothing else (403 of 480) | 43% | 36% | about 39 |
| clock edges that change the DAC lines (65 at ss_cold) | 51% | 55% | 167, or 335 with a comparator flip |
| comparator flips at other edges | 1.3% | 4.3% | |
| input and test-mode steps | 4.4% | 4.3% | |
| operating point | 0.4% | 0.4% | |

A quiet edge costs about 5 steps through the source's 100 ps ramp, about 7 steps of about 10 ps while the buffer switches, then 13 doublings back to about 100 ns. Of the steps after an edge that changes the code, 57% fall between 1.1 and 40 ns after it, where the 28 lines pass their buffers, the level shifters (whose 0.3/4 µm latch pull-ups give edges of several ns), the DAC switches with their kick dummies and the strings. A fifth of all attempted steps are rejected. Device evaluation is 80% (tt) to 87% (ss_cold) of the CPU, so the cost is the step count times the whole afe. At ss_cold the run does 113600 Newton iterations over 24308 accepted timepoints.

Tried and dropped in that round: KLU at tt (15% faster on a 20 µs piece with identical decisions, but the whole run stopped at 99.08 µs with "Timestep too small"), source edges of 1 ns (8.5% more timepoints), a control output delay of 100 ps (1% fewer timepoints), and no kit buffers on the control's eight static mode pins (3% less CPU at ss_cold with byte-identical outputs, not kept, so that every pin keeps its buffer). Stopping the clock through the two test-mode holds, as the wake bench does through its search, would remove about 32 quiet edges and was not tried; by the split above that is about 3% of the run.

A later round took the kit buffer off the clock, as the duty and wake benches also tried (doc/notes/duty-idle.md), each run `signoff sim signoff/rovtrack.toml track --corner C --samples 0` on the schematic core beside up to seven other runs:

- A digital clock from an XSPICE d_source, read from a file the deck writes: ngspice processes an event before it solves the analog step that ends there, and when that step is rejected it backs the event state up, which the co-simulated control cannot do. The run stopped with "time reversal" errors from the Icarus shim and then a time step too small.
- The clock source driving the control's input bridge directly with 2 ns ramps: ss_cold in 389 s and ff_hot in 505 s with the rows as before (0.4095 and 0.2288 LSB), but tt stopped with a time step too small at 61.017 µs, 1 µs after the -489 mV step. With 1 ns ramps tt stopped at 60.008 µs.
- With 3 ns ramps tt ran through (482 s against 626 s for the buffered clock beside the same runs), but the code changed later than the post reads it at the µs grid, and the post stopped.

The tracking run keeps the buffered clock.

## Relative tolerance

The project runs every bench at `reltol=1e-4`. The tracking run reads its decisions from the control and its e at the pins, so its tolerance was tried looser, each time against the clean-clone CI run at d17b38c (1e-4, extracted core), with `signoff sim signoff/rovtrack.toml track` on this machine beside one or two other runs:

| reltol | corner | run time | against 1e-4 |
|---|---|---|---|
| 1e-3 | ss_cold | 277 s | code and `locked` the same at every decision edge, e within 2 µV, LSB read within 1 µV |
| 1e-3 | tt | 352 s | 28 decision edges differ, from 24 to 39.5 µs (below) |
| 3e-4 | tt | 555 s | every decision edge the same, e within 1 µV |
| 3e-4 | ss_cold | 387 s | every decision edge the same (with the NMOS trim steering pair) |
| 3e-4 | tt | 531 s | every decision edge the same, e within 1 µV (with the NMOS trim steering pair) |
| 1e-3 | ff_hot | not timed | rows met, 0.2291 LSB (with the NMOS trim steering pair); its edges were not kept |

At the +37 mV step e ends 0.6 mV past the edge between codes 6 and 7. At 1e-4 the control locks on 6, the hi comparator fires again about 1 µs later, and the code goes 7, 6 and locks again every 3 µs until the next step. At 1e-3 it stayed locked on 6, so the slow drive of a comparator 0.6 mV past its edge is not resolved there. The rows still held (0.5953 LSB against 0.6154), but a tolerance that changes a decision is too loose, and the deck takes 3e-4. At 1e-4 the runs took 740 s at tt and 542 s at ss_cold in the CI run at 0928d28, on a machine with eight runs at once.
