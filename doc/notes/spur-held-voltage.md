# Held voltage on the injected tank

## Symptom

On the injected tank the tracking loop's balance point, where the held voltage vs_p − vs_n is zero, lies 4 to 6 MHz away from the detuning at which the tank drifts neither way between pulses. The reference spur there is −31 to −33 dBc at tt and ss_hot, against −50 dBc at zero drift. The first inj bench placed its four points around zero drift only, so the held voltage never reached the ±3 ps targets and the spur could not be placed at any corner.

## Cause

The sampler's track window delays the tank by about 4 ps in every reference cycle. While trk is high, each tank node carries the track switch's channel, its junctions and the hold capacitor, about 35 fF against about 440 fF, for about 130 ps. The injection has to win that delay back in every cycle, so at zero drift the tank crossing sits kick/β after the pulse centre (12 to 16 ps). The sampler reads that error, and the tracking loop would null it by detuning the oscillator by the kick, about 4 ps a cycle or 4 MHz.

The runs that show it are listed below. All are schematic, at tt, in band 4 or 5.

| run | zero-drift error (ps) | spur at zero drift (dBc) |
|---|---|---|
| point lock1 of the inj bench, commit 0836ab9 with a 7 µm switch | 12.96 | −52.1 |
| the same deck with the sampler's trk input tied to vss | 1.72 | −65.3 |

A free-running deck (inj_en low, reference running, 40 ns) gives the delay directly. The tank's zero crossings are fitted by a straight line on each side of every strobe, and the jump between the two lines at the strobe is the delay. It reads 3.3 to 6.9 ps a strobe, depending on where the crossing falls against the strobe, and 0.00 ± 0.02 ps with trk tied to vss. Removing the hold capacitors lowers it by 5 to 15%, halving the track switch and its dummies by about 30%. The instantaneous phase against the run with trk tied low steps during the track window itself, so the delay is the window's load on the tank rather than a charge kick at either edge.

The held voltage is also compressed by the switch's pull on the tank (a slope of −4.7 to −13 mV/ps against −15.4 on the det bench), and pol reads the other lock state once the crossing is more than about 15 ps after the pulse centre. Neither moves the balance point at tt. At ff_cold the held voltage carries a further offset of about −110 mV on the injected tank (zero at a crossing 15 ps before the pulse centre, against +0.5 ps on the det bench), which was not traced.

## Attempts

Every run is `signoff sim signoff/risinj.toml inj --corner CORNER --samples 0 --out build/sim_inj_...` on the schematic netlists. "Balance" is the detuning between pulses where the held voltage crosses zero.

| attempt | commit | corner | β | balance (MHz) | spur at +3 / −3 ps (dBc) |
|---|---|---|---|---|---|
| 14 µm switch with same-phase dummies, first bench | 0836ab9 | tt | 0.50 | about +6, outside the points | not placed (points −43.9, −50.0, −40.5, −35.8) |
| 7 µm switch, no dummies, first bench | 0836ab9, inj_switch netlist edited | tt | 0.29 | about +4.2, outside the points | not placed (points −43.2, −52.1, −41.1, −35.9) |
| 7 µm switch, track switch of the sampler halved (8 µm, dummies 4 µm) | 0836ab9, both netlists edited | tt | 0.36 | +1.7 | −48.6 / −37.5 |
| 20 µm switch between two 110 Ω res_high_po, bench extended to the targets | 7a03516 | tt | 0.32 | +5.4 | −35.2 / −31.2 |
| as above | 7a03516 | ss_hot | 0.27 | +4.1 | −37.9 / −33.3 |
| as above | 7a03516 | ff_cold | 0.34 | +8.5 | −30.0 / −28.3 |
| 30 µm switch between two 190 Ω res_high_po, points in the lock state with negative feedback, bias start-up mended | ddd7270 | tt | 0.255 | +6.1 | −33.6 / −30.6 |
| as above | ddd7270 | ss_hot | 0.234 | +5.2 | −35.3 / −31.9 |
| as above | ddd7270 | ff_cold | 0.256 | +6.9 | −31.8 / −30.2 |
| as above, crossing ss_cold (benches/crossings.toml) | ddd7270 | ss_cold | 0.249 | +3.9 | −38.1 / −33.3 |
| as above, with 7 µm dummies on the tank nodes | 9cd3f53 | tt | 0.243 | +6.7 | −32.5 / −29.9 |
| as above | 9cd3f53 | ss_hot | 0.233 | +6.2 | −33.5 / −30.8 |
| as above | 9cd3f53 | ff_cold | 0.233 | +6.8 | −31.9 / −30.6 |

The short track window of the note "Sampler track window" was tried next. Its inj run is the same command, and the det offset comes from `signoff sim signoff/risinj.toml det --corner CORNER --samples 0`. Delay is the free-running deck's mean delay a strobe.

| attempt | commit | corner | β | delay (ps) | balance (MHz) | spur at +3 / −3 ps (dBc) | det offset (ps) |
|---|---|---|---|---|---|---|---|
| 127 ps window, 16 µm switch (the design before this attempt) | 44fc9db | tt | not run | 3.69 | not run | not run | −1.42 |
| 55 ps window from a buffered tap6, 6 µm switch, MPh1 3.42 µm | 3a3ea33 | tt | 0.29 | 0.16 | about −0.1, by hand | not placed, about −49 / −55 by hand | −0.51 |
| as above | 3a3ea33 | ss_hot | not run | 0.51 | not run | not run | about −0.4 by hand, the bench stopped |
| as above | 3a3ea33 | ff_cold | not run | 0.14 | not run | not run | +4.58 |

At tt the oscillator locked with a falling crossing on the pulse centre and pol read 0 at all four points, which is the wrong state for that crossing. The held voltage therefore rose as the crossing moved later (+77.7, −9.3, −141 and −290 mV at +6.6, +1.5, −6.0 and −16.0 ps), so the bench found no usable pair of points and placed no spur. The balance and the spur in the table come from a linear reading between those points, and the spur at the four points was −43.9, −61.1, −41.3 and −35.4 dBc. The design was returned to 44fc9db because of the polarity fault.

The four first points at tt repeat those of 3a2e45d to every printed digit, so the bias change does not move them. With the weaker switch the crossing sits 16 ps after the pulse centre at zero drift at tt, where pol reads the other lock state, so the two points nearest zero drift are left out there.

The halved track switch moved the balance from about +4 to +1.7 MHz, partly by a smaller delay (3.0 against 3.8 ps a cycle) and partly by sampling later, which would move the det bench's offset by the same amount.

## Fix

Not fixed. The switch alone cannot move the balance, because the delay does not depend on it and the injection's zero-correction point stays within 2 ps of the pulse centre. The row needs the sampler's delay cut to well under 1 ps a cycle, with the strobe left where the det bench wants it. A track window of about 40 ps and a smaller switch and hold capacitor together give roughly that (0.5 ps by the scaling above). Both are in the sampler and pulse_gen. A trk start moved from tap6 to a or tap8 of pulse_gen was tried in the free-running deck, and trk then never rises, because its cut device (gate h) is already on. A window of 55 ps with 6 µm switches cut the delay to 0.16 ps a strobe and put the balance within about 0.1 MHz of zero drift at tt, but it broke the polarity latch in the second lock state (see the note "Sampler track window").

The inj bench now adds points toward a target that its four points do not reach (2 MHz steps, at most three), stops at loss of lock or at the tracking limits, and leaves out points where pol reads the other lock state, so the spur is placed wherever the balance lies inside the lock range.
