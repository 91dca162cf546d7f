# β of the whole deck read from its start-up drift

## Symptom

The lock bench gave a whole-deck β of 0.213 at tt on the 7.5 nH tank, while the inj bench gave 0.50 on the same cells, and the settling deck's β (0.644) was 202% above the whole deck's.

## Cause

β was read from a pull-in that started at the pulse centre. The real tank's first measured crossing already sat within 2 ps of its lock point, so the fit saw only what came after: a drift of about 0.2 ps a cycle as the oscillator's bias and amplitude settle after start-up, which decays over some 20 cycles. That drift was read as a β of 0.21. The behavioural tank has no such drift and gave its real pull-in.

## Fix

Both β runs now settle in injection lock for 12 cycles, then step the reference 20 ps late for five cycles and back. β is the mean of the decays after the two steps, and the timing error is read as the inj bench reads it, from the tank crossings in the nanosecond before each pulse. At tt (`python3 benches/lock.py --corner tt --beta-only`, schematic) the whole deck gives 0.542 and 0.520 after the two steps, 0.531 in all, and the settling deck 0.602 and 0.570, 0.586 in all (+10.4% against the 10% allowed).
