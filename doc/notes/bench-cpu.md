# Bench CPU time

The CPU table of the plan budgets about 130 CPU minutes for the whole clean-clone CI, so that a 2-core machine stays inside CI's 120 minutes. Two causes made the first cut cost 441 CPU minutes. Every analysis that starts from zero on afe, and every DC step that flips a DAC bit, falls back to dynamic gmin stepping (op-convergence.md). At -40 °C the default linear solver made every Newton iteration five to eight times dearer than at 27 °C.

## Measured runs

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

## What changed the times in this round

- dnl: the sweep runs on the DAC path of afe without the level shifters, and each gate moves in 32 points between codes (dnl-convergence.md). At tt a run fell from 352 s with 108 fallbacks to 60 s with 42.
- trim: the held offsets are found on one stepped `.dc` whose points start from the last solution, and the path moves vref with e held clear of both trips (benches/lib/held_trip.ctl). Fallbacks fell from 20 to 8 at tt and from 25 to 11 at ss_cold. The five `op`s of the trim search remain, because a code change inside a `.dc` or a transient costs the same fallback. Every other fine pass runs with e falling, so it reads each trip where its bit falls rather than where it rises. A 10 µV sweep at tt showed no hysteresis between the two, and that was not checked at the other corners.
- response and response_lp: one fine sweep takes both edges, code -40 and the outer vrefs start from a guessed window, and one transient takes both steps, so a run has 12 analyses from zero instead of 25.
- track and wake: KLU only. Taking the clock to the control's bridge without the kit buffer saved a quarter of the time steps of the track run, but the code then changed between decision edges at tt and ss_cold, so the buffer stayed.
- power: `tran 5n` let no step grow past 5 ns on a bench where nothing switches. With a maximum step of 100 ns the run fell from 45 s to 11 s at tt, with the same figures (42.7139 µW and 14.5665 µW).

## Attempts

These are CPU budgets of the plan, not locked limits. dnl has had five recorded attempts (a `.dc` sweep, an `op` a code, the `.dc` sweep with rshunt and KLU, held cascode drains in the off cells, and the DAC-path deck), trim four (a `.dc` over the trim code, the `op` bisection, the held drains, the stepped held search), response three (fewer codes at the outer vrefs, the held drains, fewer analyses), track three (xtrtol and a longer step, track-timepoints.md, then KLU, then the clock without its buffer, which was dropped), wake one (KLU) and power one (the maximum step).
