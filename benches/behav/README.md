# Behavioural loop

These decks close the risinj loop in ngspice with behavioural blocks. They are not the IP. Ideal sources, switches and gates are allowed here and nowhere else, because the decks stand in for the oscillator and dividers in the settling run, once fitted to the block benches at a corner.

loop.sp holds the netlist and is included by every run deck after its `.param` lines. The tank is 2.5 nH differential with a 691 Ω loss (Q 11) and a tanh limiter of 1.4 mA, which gives 1.19 V peak differential. The tuning capacitance is computed from the wanted frequency `fset + kvco·(vtune_p − vtune_n)`, so Kvco is set directly. Injection is an S element across the tank, closed for 40 ps centred on every rising edge of `ref` while `inj_en` is high. The divider is an XSPICE `d_fdiv` behind an `adc_bridge`, and the PFD is two `d_dff` with a 200 ps AND reset. Every digital model has its delay written out. The pump drives the floating filter (20 kΩ, 10 pF, 0.7 pF across) with its common mode held at vcm. With `mode_trk` high the PFD stage is off and a 1 µS transconductor takes the held tank voltage, sampled at the pulse centre and multiplied by the sign of the tank slope.

Node `ref` is the reference as seen at the injection instant, so its 50% crossing is the pulse centre and the timing error is read against it.

## Decks

| deck | run | prints or writes |
|---|---|---|
| free.sp | free-running tank at vtune 0 and 0.1 V, 200 ns each | f_vtd0, f_vtd100m, kvco_hz_per_v, amp_vtd0 |
| beta.sp | injection without tracking at +2 and −2 MHz | error_fast_ps, error_slow_ps, beta |
| acquire.sp | PLL acquisition, 1 µs | acquire.txt |
| track.sp | injection with tracking, 1 µs | track.txt |
| settle.spice | not a run deck: risinj with the oscillator and divider behavioural and every other block on transistors, included by the settling runs of benches/lock.py with the parameters fitted at its corner. risinj_settle has the oscillator at 4 GHz, risinj_phase has the oscillator and divider in phase for the acquisition | |

Each deck is run from its own folder under build/run, which gets a `.spiceinit` with `set num_threads=1`:

```
cd build/run/behav/track && ngspice -b ../../../../benches/behav/track.sp
python3 benches/behav/lock_check.py build/run/behav/track/track.txt --detune 2e6
```

The wave files hold `time`, `v(ref)`, `v(vdiff)` (tank_p − tank_n) and `v(vtd)` (vtune_p − vtune_n), interpolated to 2 ps over the whole run. lock_check.py applies the lock rule of model/risinj/lock.py to them. Given the starting detuning, it also converts vtd to the free-running detuning and fits an exponential with its own asymptote through 100, 500 and 900 ns to give the tracking bandwidth.

## Calibration

Trap integration pulls the oscillator down by an amount that depends on the step (0.66 MHz at 2 ps and 4.9 MHz at 5 ps, against a 1 ps run). `fcal` = 4.02275 GHz gives 4.000 GHz at vtune 0 with the 5 ps maximum step of these decks. A run at another step needs its own `fcal` from free.sp.

The injection strength β is set by the switch resistance `ron`:

| ron (Ω) | β |
|---|---|
| 75 | 0.71 |
| 150 | 0.36 |
| 200 | 0.26 |
| 250 | 0.21 |
| 300 | 0.17 |

## Results

Nominal behavioural parameters, trap, 5 ps maximum step, 1 µs runs. CPU time is user plus system for the whole ngspice run, two runs side by side.

| run | start | locked | settling | final timing error | CPU |
|---|---|---|---|---|---|
| acquire.sp | +5 MHz, fb 0.5 ns ahead at the PFD | yes | 593 ns | 59.1 ps | 8.1 s |
| track.sp, ron 75 Ω | +2 MHz, crossing 50 ps late | yes | 17 ns | 1.34 ps | 8.5 s |
| track.sp, ron 200 Ω | +2 MHz, crossing 50 ps late | yes | 33 ns | −1.32 ps | 7.8 s |

The acquisition error of 59 ps is the PLL's static offset from the divider and PFD delays. Two output cycles are slipped on the way in.

In tracking the phase settles within a few reference cycles, and the detuning then falls exponentially:

| time (ns) | 10 | 100 | 300 | 500 | 700 | 900 | 990 |
|---|---|---|---|---|---|---|---|
| ron 75 Ω, detuning (MHz) | 2.65 | 1.77 | 1.55 | 1.35 | 1.17 | 1.01 | 0.95 |
| ron 200 Ω, detuning (MHz) | 3.05 | 1.60 | 1.28 | 1.02 | 0.81 | 0.64 | 0.59 |

The fitted bandwidth is 84 kHz at ron 75 Ω (β 0.71) and 176 kHz at ron 200 Ω (β 0.26). The rise over the first 10 ns comes from the large held voltage while the initial 50 ps error is pulled in. The tracking gain goes as gm/β, so gm must be set from the β measured on the injection bench.

## The oscillator and divider in phase

In acquisition only fb_i reaches the PFD, so the settling acquisition of the lock bench runs on risinj_phase (with `--acq-4ghz` on risinj_settle instead), where the oscillator and the divider are one block (osc_phase) and every other block is the same transistor cell as in risinj_settle. Its state is the tank's phase φ in cycles, taken against fnom = 16/T_ref = 4 GHz, so that the tank crosses zero rising where fnom·t + φ is whole:

    dφ/dt = f(x) − fnom − (i_p − i_n)·cos 2π(fnom·t + φ) / (4π·C_d·A) + w_k(t)·k(fnom·t_k + φ) / W_k
    fb_i rises where (fnom·(t − t_fb) + φ)/16 is whole

Here x = vtune_p − vtune_n and f(x) is the deck's parabola through its three free-running points, moved by a line in x onto the frequency that the 4 GHz settling deck shows between the sampler's strobes. That frequency, between the strobes and the supply's kicks below, is measured in two runs of risinj_settle with the pump held, 15.6 MHz below and above 4 GHz, so that the strobes walk once through the tank's phase in each. The tank's phase is taken as one line with a step at every strobe, fitted to the crossings outside the strobe windows (model/risinj/behav.py, strobe_kicks).

The last term is the sampler's pull. The tank nodes carry the sine vct ± (A/2)·sin 2π(fnom·t + φ) inside a window around every strobe (from 150 ps before trk rises to 100 ps after it falls) and sit at vct between, so the time step is set by the reference. The transistor sampler and a copy of it held off (trk low) hang on those nodes, and the difference of their input currents i_p − i_n is the sampler's switching current with its static load taken off, since that load is already in f(x). The current moves the phase through the tank's impulse sensitivity: a differential charge q at tank phase θ moves the phase by q·cos 2πθ / (2π·2C_d·A) cycles, where C_d = 1/(L·(2π·fnom)²) is the differential capacitance of the 7.5 nH coil at 4 GHz and A is the settling deck's differential peak swing. Because the transistor sampler carries its own held voltages from strobe to strobe, the pull in lock differs from the pull in a beat as it does on the 4 GHz deck.

The term in w_k is the supply's kick after the reference's falling edge. While that edge runs through ref_rx and pulse_gen, the supply drops and moves the 4 GHz tank through the supply dependence of the loads hung on it. The block's tank nodes carry no sine there, so the kick is applied as a phase step k(θ), a mean and two harmonics in the tank phase θ at the centre t_k of its window, spread evenly over the window w_k of width W_k (from refc's fall to 1.1 ns after it). k is fitted from the same two free-running runs: the tank's phase is then one line with a step at every strobe and another at every window, and the steps in the windows against the tank phase at their centres give k (model/risinj/behav.py, event_kicks). In those runs the window walks through every tank phase and the kick averages out, while in lock it sits at one phase, which is why it must be carried.

t_fb is the settling deck's tank to fb_i delay, measured in its acquisition preroll, less the fb_i edge's own delay, which the preroll of the deck in phase measures and takes off. The lock rule is applied to output edges made from φ (the rising tank crossings plus the settling deck's tank to output delay, from the sampler runs).

The comparison of this deck with the 4 GHz settling acquisition is recorded in the lock runs manual, and the reasoning behind the window and the sampler copy is in the design note on the settling acquisition in phase.
