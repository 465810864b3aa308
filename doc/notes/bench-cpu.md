# Bench CPU time

Most benches of afe run over the CPU budgets planned for them, because every `op` on afe costs 1.5 to 3 s of gmin stepping (see dnl-convergence.md for the cause).

| bench | planned a run | measured a run | where measured |
|---|---|---|---|
| track | 10 min at ss_cold | 8 min at tt, 8.7 min at ff_hot | track-timepoints.md |
| response | 2 min | 5 min at tt, 7.1 min at ss_cold, 2.5 min at ff_hot | schematic runs, `--samples 0` |
| response_lp | 5 min | 5.3 min at tt, 6.8 min at ss_cold, 2.4 min at ff_hot | schematic runs, `--samples 0` |
| trim | 30 s | 55 s to 165 s, about 85 s a sample at tt | schematic runs |
| dnl | 60 s | 5.5 min | dnl-convergence.md |
| wake | 1 min | 1.3 min at tt, 3.9 min at ss_cold, 1.6 min at ff_hot | schematic runs, `--samples 0` |

## Trim search

The trim search first swept the trim code with one `.dc`. Each step that flips level shifters fell back to gmin stepping or a transient operating point, and a run took 6 minutes with errors. The search is now a sign-only bisection of five `op` runs, both comparators at once, followed by DC sweeps of e for the held offset. About 20 full solves remain a run: the five search steps and the first point of each sweep.

## Response

With nine codes (0, +40 and -40 at each of vref 0.5, 0.75 and 1.0 V) a normal-mode run took 300 s at tt and about 770 s at ss_cold by estimate. The decks now take vref 0.5 V and 1.0 V at code 0 only, five codes in all.

## Attempts

These are CPU budgets of the plan, not locked limits, and every row they serve is met. dnl had three recorded attempts (a `.dc` sweep, an `op` a code, the `.dc` sweep with rshunt and KLU). trim had two (a `.dc` over the trim code, the `op` bisection), track one (xtrtol and a longer step, track-timepoints.md), and response one (fewer codes at the outer vrefs). wake has had none.
