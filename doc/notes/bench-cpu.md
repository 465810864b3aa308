# Bench CPU time

The CPU table of the plan budgets about 130 CPU minutes for the whole clean-clone CI, so that a 2-core machine stays inside CI's 120 minutes. Two causes made the first cut cost 441 CPU minutes. Every analysis that starts from zero on afe, and every DC step that flips a DAC bit, falls back to dynamic gmin stepping (op-convergence.md). At -40 °C the default linear solver made every Newton iteration five to eight times dearer than at 27 °C.

## Measured runs

The clean-clone CI run at 47640ac (`git clone`, `bash .ci/run` with HOME unset and `/usr/bin/time` around it, on an 8-core machine with 2.0 GHz Xeon cores and nothing else running) passed in 38 min 21 s of wall time and 257.8 CPU minutes (15376 s user and 90 s system), over the budget of 150 CPU minutes and 30 minutes. cmp_core and rovtrack both ended SIGNOFF PASS, every rovtrack row met. Every bench took longer than in the run at 71be875 below, which ran on another machine: track 1360, 1018 and 1370 s at tt, ss_cold and ff_hot, response 378, 341 and 367 s, response_lp 376, 452 and 336 s, trim 51.6, 43.1 and 43.0 s mean a sample, dnl 46.0 s mean at tt, duty 508, 449 and 492 s, model 217, 261 and 195 s, and the flow 377 s, 1.7 to 1.9 times their spans at 71be875. The wake deck of 71be875, run alone with `signoff sim` on the same machine at tt, took 181 s of wall time against 98 s in that CI run, so most of the increase is this machine. The wake bench of 47640ac, with its two lp cases (wake-lp.md), took 283, 251 and 274 s, against 98, 80 and 95 s for the normal-mode bench at 71be875. Its two lp cases make each corner's transient 9 µs longer (22 µs against 13 µs), all of it with the clock running.

Two later clean-clone CI runs on the same machine, the same way under `/usr/bin/time -v`, changed no bench: at 959ab6c 41 min 28 s and 281.0 CPU minutes (16757 s user, 103 s system), and at 0bd5d18, which changed the datasheet alone, 43 min 47 s and 296.9 CPU minutes (17704 s user, 108 s system). Both ended SIGNOFF PASS for cmp_core and rovtrack. With the run at 47640ac, three runs of the same benches spread from 257.8 to 296.9 CPU minutes (15 %) on this machine, all over the budget.

The clean-clone CI run at 71be875 (`git clone`, `env HOME= bash .ci/run` on the 8-core machine, with nothing else running) passed in 20 min 41 s of wall time and 136.8 CPU minutes (8143 s user and 63 s system, from `/usr/bin/time` around the whole run), within 150 CPU minutes and 30 minutes. cmp_core and rovtrack both ended SIGNOFF PASS, every rovtrack row met. The spans of its runs add up to 124 minutes: track 787, 556 and 787 s at tt, ss_cold and ff_hot, response 201, 182 and 203 s, response_lp 197, 250 and 197 s, wake 98, 80 and 95 s, trim 29.3, 20.4 and 24.6 s mean a sample (30 a corner), dnl 22.7 s mean at tt, and the duty bench, with its clock straight from the source, 270, 237 and 274 s. trim is still over its 15 s line.

Four clean-clone CI runs came before it in the same round, each `git clone`, `env HOME= bash .ci/run` with `/usr/bin/time` around it on the 8-core machine:

| commit | result | wall | CPU (user and system) | what differed |
|---|---|---|---|---|
| c4e9519 | rovtrack SIGNOFF FAIL: the tracking run stopped at tt (time step too small at 86.0 µs) and the response operating point failed at ss_cold | 19 min 17 s | 128.4 min | duty and wake with the clock straight from its source, no node shunt outside the trim bench |
| 42c632f | rovtrack SIGNOFF FAIL: the duty run stopped at ss_cold (time step too small at 172.5 µs) | 19 min 27 s | 123.0 min | node shunt in every deck, duty with the high-code wake and the direct clock |
| ac1bf26 | both SIGNOFF PASS, every row met | 32 min 49 s | 161.4 min | buffered clock again; three duty runs of 650 to 790 s ran beside it on the same cores, so its CPU time is not a measure of the budget |
| ac1bf26 (again) | both SIGNOFF PASS, every row met | 27 min 51 s | 154.3 min | the same commit alone on the machine: over the 150-minute budget, with the duty runs at 650 to 760 s |

The duty bench with the clock straight from its source took 320 to 350 s a corner in the run at 42c632f; with the buffered clock it takes about twice that (doc/notes/duty-idle.md).

The clean-clone CI run at d63d066 (`git clone`, `env HOME= bash .ci/run` on the 8-core machine, with the model, the logic bench, the flow, the duty and noise benches and four faults) passed in 24 min 20 s of wall time and 146.6 CPU minutes (8737 s user and 58 s system, from `/usr/bin/time` around the whole run). Both are within 150 CPU minutes and 30 minutes, but the CPU margin is only 3.4 minutes. cmp_core ended SIGNOFF PASS, and rovtrack SIGNOFF OPEN with 19 of 21 rows met and the two duty power rows pending.

Each run is timed as the span from its deck (or its command) to the end of its log, with up to eight runs sharing the eight cores; the model bench runs three ngspice processes at once, so its span is below its CPU. The spans add up to 144 minutes.

| bench | runs | budget a run | CI, tt | CI, ss_cold | CI, ff_hot | CI total (min) |
|---|---|---|---|---|---|---|
| track | 3 | 8 min | 788 s | 522 s | 781 s | 34.9 |
| response | 3 | 2 min | 181 s | 166 s | 186 s | 8.9 |
| response_lp | 3 | 3 min | 194 s | 234 s | 164 s | 9.9 |
| power | 1 | 1 min | 13 s | | | 0.2 |
| wake | 3 | 1 min | 111 s | 88 s | 111 s | 5.2 |
| trim | 90 | 15 s | 24 s mean, 30 s max | 23 s mean, 36 s max | 25 s mean, 33 s max | 35.9 |
| dnl | 33 | 30 s | 26 s mean, 37 s max (31 runs) | 34 s | 31 s | 14.4 |
| model | 3 | 3 min | 103 s (about 130 s of CPU) | 129 s (about 160 s) | 105 s (about 135 s) | 5.6 (span) |
| duty | 3 | none in the plan | 548 s | 443 s | 539 s | 25.5 |
| noise | 3 | none in the plan | 14 s | 11 s | 9 s | 0.6 |
| logic, reset, flow | 1, 1, 1 | 2, 0.2, 8 min | 18 s, 0 s, 158 s | | | 2.9 |

Every existing bench took 15 to 40% longer than in the run at 9a01f44 (track at tt 788 s against 568 s), with the same decks apart from the idle pin and the bias block's idle switches. The model bench's three processes at once put up to ten runs on the eight cores for part of the run, which may explain part of the slowdown. We did not check it. The duty bench is the largest new item: one run covers 141 µs, 74 µs of it the lp period, at about 107 timepoints a microsecond in idle, where only the clock and its kit buffer switch (doc/notes/duty-idle.md). Its cause is the time step at the clock edges, and it is the next bench to bring down, together with trim.

The CPU figures of the model bench come from `time` around `signoff sim ... model --corner C` on a quieter machine with a normal-mode hold of 0.6 µs (131, 159 and 135 s at tt, ss_cold and ff_hot); the present hold of 1.2 µs adds about 8 µs of normal-mode transient a corner and has not been timed alone.

## The run at 9a01f44

The clean-clone CI run at 9a01f44 (`git clone`, `env HOME= bash .ci/run` on the 8-core machine) passed in 11 min 22 s of wall time and 84 CPU minutes (4990 s user and 31 s system, from `/usr/bin/time` around the whole run), within 150 CPU minutes and 30 minutes on 8 cores. cmp_core ended SIGNOFF PASS, and rovtrack SIGNOFF OPEN with 13 of 18 rows met and the five others pending. The run before it, at 23e23f6 (the same circuits, response_lp with 20 µV edge steps), took 11 min 37 s and 85 CPU minutes.

Each run is one ngspice thread, timed as the span from its deck to the end of its log in build/signoff, with up to eight runs sharing the eight cores; the run times add up to 82 minutes.

| bench | runs | budget a run | CI, tt | CI, ss_cold | CI, ff_hot | CI total (min) | at ss_cold beside 0 to 2 other runs |
|---|---|---|---|---|---|---|---|
| track | 3 | 8 min | 568 s | 397 s | 579 s | 25.7 | 387 s |
| response | 3 | 2 min | 153 s | 119 s | 151 s | 7.0 | 116 to 117 s |
| response_lp | 3 | 3 min | 144 s | 168 s | 124 s | 7.3 | 155 s |
| power | 1 | 1 min | 9 s | | | 0.2 | |
| wake | 3 | 1 min | 67 s | 56 s | 65 s | 3.1 | |
| trim | 90 | 15 s | 20.6 s mean, 27 s max | 17.9 s mean, 22 s max | 19.3 s mean, 25 s max | 28.9 | 15.8 s (nominal, ngspice alone) |
| dnl | 33 | 30 s | 18.4 s mean, 21 s max (31 runs) | 16 s | 17 s | 10.0 | |
| core (cmp_core) | 3 | 2 min with DRC, LVS and extraction | | | | under 1 | |

At ss_cold, track, response, response_lp, dnl, wake, power and the core are within their budgets a run. Trim is not (15.8 s alone, 17.9 s mean in CI, against 15 s) and stays under bench_cpu in signoff/pending.

## What changed the times after 0928d28

Each time below is `signoff sim signoff/rovtrack.toml BENCH --corner ss_cold` (or ngspice on the deck that it writes) on the 8-core machine beside zero to two other runs, against the CI run at 0928d28 with eight runs at once.

- trim: the held offsets take KLU at the cold corner, and the search at 27 °C takes Sparse (`option sparse` before it, benches/lib/solver.ctl after it). The nominal ss_cold run fell from 40 s to 15.8 s of ngspice time with the same figures to the last printed digit. The 90 deck files of the clean-clone CI run at d17b38c were rerun with this change: all 30 ss_cold samples gave the same trim codes, offset and untrimmed offset as Sparse, in 18.7 s mean with eight runs at once. KLU through the whole run had put 2 of 30 ss_cold samples on wrong codes, so the search at 27 °C keeps Sparse. At tt and ff_hot KLU for the held offsets saved little (18.9 s and 17.8 s mean with eight at once), and one tt sample stopped with it ("Timestep too small" at node ibias in the held search), so those corners keep Sparse. In the nominal ss_cold run the time now goes into 12 fallbacks to gmin stepping: the two operating points from zero at -40 °C, the five `op`s of the search at 27 °C (5 s of the 15.8), the two coarse crossings, two fine crossings and the change to lp.
- track: the deck runs at `reltol=3e-4` instead of 1e-4, 387 s at ss_cold with every decision the same as at 1e-4 (track-timepoints.md). 1e-3 was faster but changed decisions at tt.
- response_lp: the hold of each step is 2.6 µs, just over the 2.5 µs limit, instead of twice the limit, and the settle 500 ns instead of 1 µs, so a case's transient covers 8.3 µs instead of 16 µs. At ss_cold the run took 183 s, with the steps' times within 0.2 ns of the longer holds (571.195 ns against 571.32 ns). With the 1 µs settle, the five transients took 125 s of the run and the edge searches 58 s.
- response_lp: the fine edge search steps 40 µV instead of 20 µV (`fine_step`, set by each response deck), so an edge is found to within about 20 µV, under 0.7% of the 3 mV overdrive. At ss_cold the run fell from 183 s to 155 s, and the response moved from 571.2 ns to 572.3 ns. The normal response deck keeps 20 µV, where 40 µV took 116 s against 117 s.
- response: 117 s at ss_cold alone with no change, within its 2 min; the 126 s of the CI run came with eight runs at once.

Tried and dropped in this round:

- response_lp with KLU and a maximum step of 20 ns or 10 ns at ss_cold: both stopped with "Timestep too small" at node ibias (at 1.29 µs and 6.58 µs).
- response_lp at `reltol=1e-3`: the transient's operating point of the code +40 case failed.
- trim with a clear margin of 0.4 mV instead of 1 mV: 46 fewer analyses, one more fallback (a fine crossing in lp), the same 15.8 s.
- trim's five search steps as points of one `.dc` at 27 °C: each code change still fell back, and the search took 5.9 s instead of 5.0 s.
- response with a hold of 320 ns, just over its 300 ns limit, instead of 600 ns: 113 s at ss_cold against 117 s, but the lo step's time moved by 0.5 ns (159.586 ns against 159.105 ns in CI), since the lo comparator had less time to recover from the hi step, so the hold stays at 600 ns.
- trim at `reltol=1e-3`: 8% faster at ss_cold and 4% at tt over 60 runs, with the same figures within 11 nV, not taken after the tracking run showed that 1e-3 can change a decision.

## The run at 0928d28

The clean-clone CI run at 0928d28 (`git clone`, `env HOME= bash .ci/run` on the 8-core machine) passed in 14 min 27 s of wall time and 108 CPU minutes (6436 s user and 32 s system, from `/usr/bin/time` around the whole run). Both are within the bounds of 150 CPU minutes and 30 minutes on 8 cores.

Each run below is one ngspice thread, timed as the span from its deck to the end of its log in build/signoff, with up to eight runs sharing the eight cores. The last column is `signoff sim ... --samples 0` at ss_cold on a machine shared with two or three other runs.

| bench | runs | budget a run | CI, tt | CI, ss_cold | CI, ff_hot | CI total (min) | alone at ss_cold |
|---|---|---|---|---|---|---|---|
| track | 3 | 8 min | 740 s | 542 s | 716 s | 33.3 | 500 to 578 s |
| response | 3 | 2 min | 139 s | 126 s | 154 s | 7.0 | not run on afe in this round |
| response_lp | 3 | 3 min | 171 s | 258 s | 156 s | 9.7 | not run on afe in this round |
| power | 1 | 1 min | 11 s | | | 0.2 | |
| wake | 3 | 1 min | 67 s | 56 s | 70 s | 3.2 | 56 to 59 s |
| trim | 90 | 15 s | 21 s mean, 26 s max | 46 s mean, 60 s max | 20 s mean, 24 s max | 43.3 | 43 s |
| dnl | 33 | 30 s | 17.5 s mean, 20 s max (31 runs) | 16 s | 17 s | 9.7 | 17 to 19 s |
| core (cmp_core) | 3 | 2 min with DRC, LVS and extraction | 10 s | 11 s | 8 s | 0.5 | |

The run times add up to 107 minutes. The planted faults, DRC, LVS, the build and the short tests make up the rest.

Track, trim, response and response_lp are still over their budgets a run. The response benches met theirs on afe_signal (54 s and 59 s at tt and ss_cold for response, 68 s and 165 s for response_lp), but that deck failed at ss_cold in CI (below). Track's time goes into time steps: at tt a run takes 37459 timepoints and 140093 Newton iterations, and device evaluation is 610 s of its 766 s, so the cost is the number of steps at the clock and code edges times the whole afe with its level shifters. Trim at ss_cold spends 33 of its 40 s of analysis at -40 °C, where Sparse 1.3 makes each Newton iteration about four times dearer than at 27 °C (8.6 ms against 2.3 ms). The five `op`s of the trim search at 27 °C take only 3.7 s.

## Signal path and ordered decode

- The DC benches hold every line static, so trim now takes afe_signal, the part of afe behind the 41 level shifters, with its lines driven at vdda levels (benches/lib/gates.spice), as dnl already did. The shifters and their kit buffers were about two thirds of the devices of the deck. At tt the trim run fell from 49 s to 16 s with the same figures to the last printed digit. The response benches ran on afe_signal too, in 54 s instead of 138 s at tt with the same edges and 161.162 ns, but in the clean-clone CI run at 2fa3997 the response run at ss_cold, with KLU, fell to source stepping at the operating point of code -40 and settled with the pins stuck, so no step reached the comparators. They are back on the whole afe, as in the run at 7c455f2. The level shifters run in track, wake, response and power.
- dnl: the decode releases a changing bit's hold, crosses the switches over and then takes the holds, so the string node is never thrown (dnl-convergence.md). ss_cold fell from 170 s with 74 fallbacks to 18 s with 1, with the edges within 3 µV.
- wake: the control sits in reset with its clock stopped during the edge search, and each case ends once `valid` rises (wake-edge-search.md). ss_cold fell from 83 s to 56 s.
- KLU on trim at ss_cold took 18.5 s a sample, but sample 4 found trim codes -12 and -13 and an offset of 6.36 mV after singular-matrix warnings on the internal noise nodes (NOI) of PSP devices, and sample 28 read 3.08 mV, while Sparse gave all 30 within the row (worst 1.01 mV). Trim keeps Sparse. PSP103 gives each device an internal node NOI whose only DC element is a conductance proportional to the channel's ideal conductance, vanishingly small for an off device at -40 °C. This is the likely reason for both the singular matrices and the pivot order of Sparse at the cold corner, but we did not prove it.
- track: KLU at tt stopped with "Timestep too small" at 99 µs, so KLU stays at the cold corner only. Dropping the kit buffers of the control's static mode pins did not change the CPU beyond the load spread and was not kept.
- The KLU choice at the cold corner is one include, benches/lib/solver.ctl.

## The run at 7c455f2

The clean-clone CI run at commit 7c455f2 (`git clone`, `env HOME= bash .ci/run` on the 8-core machine) passed in 40 min 19 s of wall time and 297 CPU minutes (17756 s user and 63 s system, from `/usr/bin/time` around the whole run). Both are still over the bounds of 150 CPU minutes and 30 minutes on 8 cores. The first cut took 441 CPU minutes and 59.5 minutes. A second clean-clone run at 9a6885d, which changed only documents and the reasons in signoff/pending, took 37 min 27 s and 267 CPU minutes and printed the same figures.

Each run below is one ngspice thread. Its time is the span from its deck to the end of its log in build/signoff, with about eight runs sharing the eight cores, so a run alone is faster (the last column, `signoff sim ... --samples 0` on a quieter machine in this round). The run times add up to 296 minutes.

| bench | runs | budget a run | CI, tt | CI, ss_cold | CI, ff_hot | CI total (min) | alone at ss_cold |
|---|---|---|---|---|---|---|---|
| track | 3 | 8 min | 871 s | 640 s | 876 s | 39.8 | 577 s |
| response | 3 | 2 min | 160 s | 130 s | 167 s | 7.6 | 134 s |
| response_lp | 3 | 3 min | 196 s | 284 s | 183 s | 11.0 | 289 s |
| power | 1 | 1 min | 15 s | | | 0.3 | |
| wake | 3 | 1 min | 143 s | 109 s | 138 s | 6.5 | 70 s |
| trim | 90 | 15 s | 65 s mean, 90 s max | 241 s mean, 337 s max | 72 s mean, 97 s max | 189.6 | 179 s |
| dnl | 33 | 30 s | 72 s mean, 83 s max (31 runs) | 193 s | 42 s | 41.0 | 170 s |
| core (cmp_core) | 3 | 2 min with DRC, LVS and extraction | 10 s | 11 s | 9 s | 0.5 | |

The planted faults took 16 s (idac_hold_gate, a power run at tt) and 2 s (the layout fault), DRC 6 s and LVS 1 s, and the build with the short tests about a minute. Every bench but power and core is over its budget, track (8 min) and wake (1 min) too, and trim at ss_cold alone, which keeps the default solver (below), is 40% of the whole.

## Sparse 1.3 at -40 °C

A 10 µs piece of the track run (afe with the extracted core and the control) took the same 1325 time steps and 4030 Newton iterations at ss_cold as at tt, but 173 s against 32 s. ngspice's `rusage` showed why: at ss_cold Sparse 1.3 chose a pivot order with 58736 fill-ins against 7342 at tt, and factoring took 138 s of the 173. `pivrel` of 1e-5 and 1e-8 left the fill-in unchanged. With `.option klu` the same piece took 21 s at ss_cold and 21 s at tt with 3625 fill-ins, and out_hi and the string nodes agreed with the Sparse run to within 0.1 µV.

KLU is therefore chosen in the control section of the afe decks that run at the cold corner without mismatch samples (track, wake, response, response_lp, opcheck), when the corner temperature is below 0 °C. The dnl deck, which drives the DAC path without the level shifters, takes KLU at every corner: it ran the nominal part at tt, ss_cold and ff_hot and ten mismatch samples at tt with it, in 60 s at tt against 153 s with Sparse. KLU is not chosen elsewhere, because it failed or did not help there:

- response and response_lp at tt and ff_hot: with KLU the operating point of a transient failed ("timestep too small", after gmin and source stepping failed), with singular-matrix warnings on an internal node of an rppd segment of the extracted core. Both ran at ss_cold.
- response_lp: with KLU at tt a maximum step of 20 or 40 ns stopped at the first out_hi edge ("timestep too small", node ibias). At ss_cold it ran with KLU at 5 ns, so the cold corner takes 5 ns and the others keep 20 ns with Sparse; 20 ns with KLU at ss_cold was not tried.
- kick: with KLU at tt the transient stops at the first code move ("timestep too small", node ibias), with a 20 ns or a 5 ns step, and with 100 MΩ, 1 GΩ or 10 GΩ from ibias to ground or 2 pF on it. The decoded bit lines of benches/lib/drive.spice jump in a single time step there. With `rshunt` of 1 TΩ it ran (76 s against 94 s with Sparse at tt), but the kick bench is not part of CI and keeps Sparse rather than take the shunts.
- trim: with KLU at ss_cold one of three mismatch samples failed in the held search (a singular matrix on an rppd node, then "timestep too small" at ibias). With 1 TΩ shunts (`rshunt`) added all three passed in about 48 s each, but the shunts are a convergence aid and were not taken, so the trim bench keeps Sparse at every corner (179 s at ss_cold against 42 s with KLU).
- power: it runs at tt only, where KLU took 24 s against 13 s.

A lower pivot threshold was tried as well. With `.option pivtol=1e-18` the default solver took 4426 fill-ins at ss_cold and ran the track piece in 32 s with the same waveforms, and the trim bench ran three ss_cold mismatch samples in about 61 s each with the same figures as KLU with shunts. On the dnl deck at tt, however, it put four edges of the hi comparator about 1 mV off (a DNL of 0.19 LSB on the nominal part, against 0.0005 with KLU), a wrong answer with no error. It was therefore not taken.

## What changed the times in the round of 7c455f2

- dnl: the sweep runs on the DAC path of afe without the level shifters, and each gate moves in 32 points between codes (dnl-convergence.md). At tt a run fell from 352 s with 108 fallbacks to 60 s with 42.
- trim: the held offsets are found on one stepped `.dc` whose points start from the last solution, and the path moves vref with e held clear of both trips (benches/lib/held_trip.ctl). Fallbacks fell from 20 to 8 at tt and from 25 to 11 at ss_cold. The five `op`s of the trim search remain, because a code change inside a `.dc` or a transient costs the same fallback. Every other fine pass runs with e falling, so it reads each trip where its bit falls rather than where it rises. A 10 µV sweep at tt showed no hysteresis between the two, and that was not checked at the other corners.
- response and response_lp: one fine sweep takes both edges, code -40 and the outer vrefs start from a guessed window, and one transient takes both steps, so a run has 12 analyses from zero instead of 25.
- track and wake: KLU only. Taking the clock to the control's bridge without the kit buffer saved a quarter of the time steps of the track run, but the code then changed between decision edges at tt and ss_cold, so the buffer stayed.
- power: `tran 5n` let no step grow past 5 ns on a bench where nothing switches. With a maximum step of 100 ns the run fell from 45 s to 11 s at tt, with the same figures (42.7139 µW and 14.5665 µW).

## Attempts

These are CPU budgets of the plan, not locked limits. dnl has had six recorded attempts (a `.dc` sweep, an `op` a code, the `.dc` sweep with rshunt and KLU, held cascode drains in the off cells, the DAC-path deck, and the ordered decode, which meets the budget), trim nine (a `.dc` over the trim code, the `op` bisection, the held drains, the stepped held search, the signal path, KLU for the held offsets at the cold corner, a smaller clear margin, the search as one `.dc`, and reltol 1e-3), response seven (the fifth, afe_signal, failed at ss_cold and was dropped; then a 320 ns hold and 40 µV edge steps, both dropped; it is within its budget at 116 to 119 s), response_lp nine (those five, then KLU with a longer step, reltol 1e-3, the shorter hold, and 40 µV edge steps, which meet the budget), track six (xtrtol and a longer step, track-timepoints.md, then KLU, then the clock without its buffer, which was dropped, then KLU at every corner and unbuffered static pins, both dropped, then reltol 1e-3, dropped, and 3e-4, which meets the budget), wake two (KLU, then the stopped clock, which meets the budget) and power one (the maximum step). Trim stays over its budget a run at ss_cold and is listed as bench_cpu in signoff/pending.
