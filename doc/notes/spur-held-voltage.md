# Held voltage on the injected tank

## Symptom

On the real tank under injection the sampler's held voltage is not a monotonic function of the timing error, so the spur cannot be placed at the held voltage of a ±3 ps detector offset and the inj bench exits with an error at tt. The four points of the inj bench (schematic, tt, band 4, `signoff sim signoff/risinj.toml inj --corner tt --samples 0`) read:

| point | drift between pulses (MHz) | tank crossing after the pulse centre (ps) | held voltage (mV) | reference spur (dBc) |
|---|---|---|---|---|
| −1.5 MHz | −1.72 | +18.0 | −136 | −44.9 |
| centre | −0.43 | +10.8 | −46 | −63.7 |
| +2 MHz | +1.33 | +1.6 | −59 | −43.1 |
| +4 MHz | +3.20 | −10.0 | −173 | −36.2 |

The held voltage is most positive near the centre and falls on both sides. At ss_hot (band 6) the same bench reads a monotonic held voltage of −14.3 mV/ps and places the spur at −45.5 dBc for +3 ps and −42.3 dBc for −3 ps, so the fault shows at tt and not at the slow corner. At ff_cold (band 1) the held voltage is monotonic but offset, −6.5 mV/ps with its zero near −6.6 ps, where the drift between pulses is about +3.4 MHz. The points span −122 to +3 mV, so the −3 ps target (+19.4 mV) is not reached and the bench exits with an error. Read by hand from its printed points, the +3 ps target falls between the +2 and +4 MHz points at about −39 dBc, over the −40 dBc limit. A straight line through the points gives a slope of only a few mV/ps, and a held voltage of ±3 ps at that slope is not reached anywhere. The det bench, whose tank is an undisturbed sinusoid, reads −14.9 mV/ps at tt.

## Cause

Not isolated yet. The likely cause is that the sampler strobes at the centre of inj_g, while the injection switch shorts the tank. The differential tank voltage at the strobe is then pulled toward zero whatever the phase, so the sample carries little of the timing error, and what remains is dominated by terms that grow with the error's magnitude (the tank's amplitude dip and the switch's charge). A flip of the polarity latch between points has not been ruled out. The reference spur itself rises steeply off the centre, from −63.7 dBc to −43 dBc within 2 MHz of drift and to −36 dBc at 3.2 MHz.

## Fix

Not fixed yet. The tracking loop needs a detector that reads the tank's phase outside the injection pulse (for example a sample just before the pulse, or two samples on either side of it), so that the held voltage is odd in the timing error on the injected tank. The det bench's sinusoidal tank cannot show this, so the inj bench's held voltage is the figure to design against.
