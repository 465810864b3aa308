# Bench CPU time

The CPU table of the plan budgets about 130 CPU minutes for the whole clean-clone CI, so that a 2-core machine stays inside CI's 120 minutes. We are far over it. Most of the cost is operating points: every `op` on afe and every DC step that switches a DAC bit falls back to dynamic gmin stepping at 400 to 1100 Newton iterations (op-convergence.md), and the dnl, trim and response benches are built of such steps.

## Measured runs

RUN_TABLE

## What changed the times in this round

- power: the deck's `tran 5n` let no step grow past 5 ns on a bench where nothing switches. With a maximum step of 100 ns the run fell from 45 s to 11 s at tt, with the same figures (42.7139 µW and 14.5665 µW).
- track: the run grew from 105 to 120 µs for the two full-span moves of the kick rows.
- response, response_lp and track now run on the extracted core, whose wiring capacitance makes each transient and each fallback slower. The ss_cold response runs took over 30 minutes, so their limits were raised.
- trim and dnl: the held cascode drains of the off DAC and trim cells did not remove the fallbacks (op-convergence.md).

## Attempts

These are CPU budgets of the plan, not locked limits. dnl has had four recorded attempts (a `.dc` sweep, an `op` a code, the `.dc` sweep with rshunt and KLU, held cascode drains in the off cells). trim has had three (a `.dc` over the trim code, the `op` bisection, the held drains). response has had two (fewer codes at the outer vrefs, the held drains), track one (xtrtol and a longer step, track-timepoints.md) and power one (the maximum step). wake has had none. KLU on afe gave 44.6 s against 42 s for the power deck, so it was not taken.
