# Jitter budget of the injected output

The output follows the reference's timing inside the injection bandwidth and the oscillator's own timing outside it. One injection pulse leaves (1 − β) of a timing error, so the injection is a first-order loop sampled at 250 MHz. The reference and every block before the injector pass through β / (1 − (1 − β) z⁻¹), a low-pass with its −3 dB corner at 13.2 MHz for β = 0.28. The free-running oscillator passes through the complementary high-pass (1 − β)(1 − z⁻¹) / (1 − (1 − β) z⁻¹). The tracking loop's sources reach the output as control voltage through Kvco and the same high-pass, and the tracking loop's sensitivity 1 / (1 + T) shapes them and the oscillator below its crossover. model/risinj/noise.py holds these transfers and the integration, and benches/noise.py measures the sources at one corner. The integral runs from 10 kHz to 100 MHz.

ngspice is noiseless in transient, so every figure here is an estimate from simulated sensitivities and device noise. None of it comes from the jitter of a transient run.

## Sources

| source | level | transfer to the output |
|---|---|---|
| reference | the specification's floor of −150 dBc/Hz at 250 MHz, −125.9 dBc/Hz at 4 GHz | low-pass |
| ref_rx, pulse_gen | each stage held at mid-supply with its inputs where the edge finds them: noise current into the node (.noise), node capacitance (AC) and slew at the crossing (transient with a 50 ps edge through 50 Ω, each block loaded by its next stage) | low-pass |
| oscillator, white | impulse sensitivity from 12 kicks of 2 fC in one transient of the loaded oscillator at 1.25 ps steps, with the noise current into the tank held at 8 points of the cycle (.noise at the carrier) | high-pass and tracking |
| oscillator, pair | slow noise of the cross-coupled pair at the same 8 points, through the mean of the impulse sensitivity | high-pass and tracking |
| oscillator, tail | slow noise of the tail current (vco_core's mirror and the bias cell), through the frequency's pushing, read from a 50 µA tail step at the end of the same transient | high-pass and tracking |
| filter | 4kTR of the 20 kΩ in series with C1, onto the control through C2 | Kvco, high-pass and tracking |
| pump | cpump's differential noise current in tracking mode, control held at vcm (.noise) | filter impedance, Kvco, high-pass and tracking |
| sampler | kT/C of the track switch on the hold capacitors (.noise in track), one sample per reference cycle | transconductance, filter impedance, Kvco, high-pass and tracking |
| buffer | cml_buf's output noise at balance (.noise): slow noise referred to the input pair through the passband gain and timed on the tank's slew, fast noise folded at 4 GHz and timed on the output's slew | none |

The ref_rx and pulse_gen stages are read in turn in one deck. Every stage's holds are in it at once, each through a noiseless resistor of 1 mΩ while its stage is read and 1 TΩ otherwise, which gave the node capacitances and noise currents of separate decks to within 1e-5 (design note on the model bench's CPU time). The kick run keeps 1.25 ps steps, because 2.5 ps steps read the pushing 0.4 to 1.4% lower (design note on the model bench's CPU time). The Results below come from runs made before the single stage deck.

A switching stage's noise current is integrated over its charging window (half the supply over the slew), so slow noise moves the crossing by the charge over the node capacitance and slew, and fast noise is read once a reference cycle and folds below 125 MHz. The inj_g pulse centre is the injection instant, so a stage on only one of its edges counts half. The tank drives cml_buf's input pair well past its linear range, which is why the buffer's slow noise is timed on the tank. Timed on the output through the small-signal gain instead, as a linear amplifier would be, the buffer's share would be larger by about the passband gain over the gain at 4 GHz (2.6 over 1.5 at tt).

## Results

`signoff sim signoff/risinj.toml noise --corner C --samples 0 -j 1` on commit 6d81df7 (schematic netlists), with benches/noise.py run as a command bench on ref_rx, pulse_gen, inj_switch, vco_core, tank_tune, tank_buf, sampler, cpump, lpf, bias and cml_buf. The loop parameters are a stand-in built by the bench from the hand-typed tt parameter file (tests/cases/loop_hand_tt.toml), with β, the injected tank's detector slope, Kvco and the band holding 4 GHz of the CI run on 45e08f9 and the tracking transconductance of the pump bench on 4a56940.

| source (fs rms) | architecture | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| reference | 120 | 126.2 | 119.3 | 122.4 |
| ref_rx | 150 with pulse_gen | 9.7 | 12.4 | 8.8 |
| pulse_gen | | 32.7 | 44.3 | 27.5 |
| oscillator | 70 | 147.9 | 173.6 | 118.9 |
| of which white | | 46.2 | 64.3 | 41.6 |
| of which the pair's slow noise | | 1.3 | 2.1 | 2.3 |
| of which the tail's current noise | | 140.4 | 161.2 | 111.4 |
| filter resistor | 30 with pump and sampler | 19.4 | 26.8 | 18.0 |
| pump | | 11.7 | 21.9 | 7.6 |
| sampler kT/C | | 1.3 | 1.2 | 1.7 |
| buffer | 15 | 23.6 | 27.6 | 22.5 |
| total (noise.jitter_fs) | 210 | 200.1 | 220.1 | 175.6 |

The oscillator's three parts add in power to its share.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| β | 0.280 | 0.253 | 0.265 |
| injection corner (MHz) | 13.19 | 11.69 | 12.35 |
| band and control (V) | 4, 0.000 | 5, +0.013 | 3, −0.009 |
| rms impulse sensitivity (s/C) | 150.3 | 161.5 | 144.0 |
| its mean (s/C) | −4.0 | −6.2 | −8.5 |
| pushing by the tail current (MHz/mA) | −29.7 | −30.5 | −22.8 |
| free-running L at 1 MHz, every part (dBc/Hz) | −96.8 | −96.9 | −98.8 |
| the same, white noise alone (dBc/Hz) | −110.5 | −108.4 | −111.8 |
| held kT/C noise, differential (µV rms) | 513 | 577 | 459 |
| bench CPU (s) | 103 | 99 | 135 |

The same bench was run with the loop parameters that the model bench measured and saved (params.toml of its runs at tt on 44d63b3, at ss_hot on e349511 and at ff_cold on cb9475c), by `python3 benches/noise.py --params FILE` with the signoff environment of the runs above. These parameters put the oscillator in another band or at another control, and β differs.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| β | 0.295 | 0.305 | 0.245 |
| band and control (V) | 5, −0.139 | 5, +0.091 | 3, +0.132 |
| pushing by the tail current (MHz/mA) | −23.5 | −30.4 | −31.4 |
| reference (fs) | 130.1 | 132.5 | 117.3 |
| ref_rx and pulse_gen (fs, in power) | 35.0 | 50.6 | 28.0 |
| oscillator (fs) | 114.3 | 143.5 | 172.2 |
| tracking loop (fs, in power) | 21.1 | 24.4 | 22.5 |
| buffer (fs) | 23.9 | 27.4 | 22.2 |
| total (fs) | 179.5 | 205.1 | 212.6 |

The worst total of the six runs is 220 fs, against the specification's limit of 1200 fs and the stretch row's 900 fs. The pushing, and with it the oscillator's share, moves with the band and the control: from −22.8 to −31.4 MHz/mA over these runs.

doc/figures/phase_noise_tt.png shows the phase noise by source at tt. It was first drawn from the stand-in tt run above. It is now redrawn from the noise_spectra.csv that the model bench writes with its measured parameters (`make phase-noise`), and the loop model manual names the run that drew it (Phase noise). `python3 benches/noise.py` writes the same file in its own run folder.

## Shares over the architecture's allocation

The oscillator's share is 1.6 to 2.5 times its allocation of 70 fs, and the tail's current noise is nearly all of it. The tail current is mirrored from the bias cell by about 47 to 1 (XM3 to XM8 in vco_core), so the flicker noise of the bias cell and of the mirror's L = 1 µm devices reaches the tail at 3.8 nA/√Hz at 10 kHz and 0.67 nA/√Hz at 1 MHz at tt, three quarters of it from the bias cell. The frequency moves by −23 to −31 MHz/mA of tail current, so that noise becomes frequency noise, which the injection turns into timing of T_ref (1 − β) / (β f0) per hertz below its corner. The pushing is read 2 to 5 ns after the tail step. The tt deck of commit c204071, run 20 ns past the step, showed it relaxing from −29 to about −24 MHz/mA, so the tail's share may be about 20% high at the lowest offsets. A low-pass between XM7's diode and XM8's gate, or larger mirror devices, would cut the tail's noise. Neither has been tried.

The buffer's share is 22 to 28 fs against 15 fs. It is set by the flicker noise of cml_buf's first input pair (xm1p, xm1n), the largest contributor to the integrated output noise in a .noise of the same deck at tt.

## Not included

- Flicker noise of the tank's other devices (varactors' bias resistors, tank_buf, the sampler's switches) as frequency modulation. Only their noise current at the carrier is counted.
- Common-mode noise of the tank other than the tail's current noise through pushing.
- Jitter of the sampler's strobe, the hold phase's own kT/C, and the supply.
- The reference's noise above its floor, since the specification gives only the floor.
- The sampler's strobes on the tank in lock. The kick transient runs free with the reference held low, so the track switches stay open.

The budget was run at tt, ss_hot and ff_cold only, and not at the crossings.
