# risinj

risinj is a 4.0 GHz injection-locked clock multiplier for the sampling clock of a high-speed ADC on SKY130. It multiplies a 250 MHz reference by 16 and runs from 1.8 V ±5% over −40 to 125 °C. An NMOS cross-coupled LC oscillator is shorted by a 40 ps pulse on every rising reference edge, so it locks to the 16th harmonic of the reference. A plain charge-pump PLL chooses the band and pulls the oscillator to 4 GHz with injection off. With injection on, a frequency-tracking loop samples the tank at the injection instant and keeps the free-running frequency at the centre of the lock range.

```
 ref ─► ref_rx ─┬─► pulse_gen ─ inj_g ─► inj_switch ──┐
                │        └─ trk ─► sampler ◄──────────┤  (pol ─► logic)
                ├─► pfd ◄─ fb_i ◄─ div16 ◄─ tank_buf ◄┤
                ├─► lock_smp ◄─ fb_q                  │  tank_p/tank_n
                └─► ref_div4 ─► clk_ctrl ─► logic     │
 pfd up/dn ──┐                                        │
 sampler vs ─┴─► cpump ─► lpf ─ vtune_p/n ─► tank_tune┤
 logic band[2:0] ───────────────────────────► tank_tune
 vco_core + coil ─────────────────────────────────────┤
                                   cml_buf ◄──────────┘ ─► out_p/out_n (150 fF each)
 bias ─► every block      vt_window ◄─ vtune_p, vcm ─► vt_hi, vt_lo, trk_hi, trk_lo
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated in ngspice 45 by `signoff run signoff/risinj.toml` at the corners of the specification, the run of .ci/run on commit 7b711eb in a fresh clone. Rows that are not met yet, and the parts that are not built yet, are listed in signoff/pending with their best figure.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| coverage, low end (osc.cover_low_ghz) | at most 3.90 GHz | 3.740 | 3.600 | 3.898 | schematic, oscillator bench |
| coverage, high end (osc.cover_high_ghz) | at least 4.10 GHz | 4.294 | 4.120 | 4.457 | schematic, oscillator bench |
| band overlap at the search window (osc.overlap_min_pct) | at least 10% | 63.4 | 17.8 | 67.0 | schematic, oscillator bench |
| whole deck locked (lock.locked) | 1 | 1 | 0 | 0 | schematic, lock bench |

Further figures of the same run:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kvco at 4 GHz, oscillator bench (MHz/V, differential) | 157.5 | 128.5 | 140.5 |
| band holding 4 GHz at zero control | 4 | 6 | 1 |
| tail current (mA) | 2.48 | 2.53 | 2.45 |
| tank swing, differential peak (V) | 0.84 | 0.81 | 0.88 |

Lock bench at tt, the same run:

| figure | acquisition | injection with tracking |
|---|---|---|
| locked by the rule | 1 | 1 |
| starting error | -0.45 ns at the PFD | 9.6 ps at the tank |
| settling time (ns) | 456 | 12 |
| tank crossing after the reference pad edge, settled (ps) | 16.7 | 87.6 |
| spread over the last 50 cycles (ps) | 0.17 | 0.55 |
| mean moved between the two halves (ps) | 0.14 | 0.49 |
| free-running detuning, start and end (MHz) | | 1.40 to 0.24 |
| ngspice CPU per simulated ns (s) | 1.28 | 1.38 |

The free-running runs of the whole deck at tt gave 4.0000 GHz at zero control and 147 MHz/V. The acquisition run (1 µs) and the injection run (0.6 µs) together took about 35 CPU minutes at tt, each under 30 minutes, so the whole deck is used directly and the two-run method is not needed. doc/figures/lock_tt.png shows both runs (schematic, tt, the run of .ci/run on commit 7b711eb in a fresh clone), and doc/figures/tuning_tt.png the oscillator bench (schematic, tt, same run).

The other rows of the specification (jitter, spur, tracking bandwidth and margin, detector offset, temperature ramp, handover, power, model agreement, logic and flow) have no bench yet and are listed in signoff/pending.

ngspice is noiseless in transient, so none of these runs says anything about random jitter. The lock bench's timing errors are deterministic phase errors of the loop.

## Benches

| bench | what it runs | figures |
|---|---|---|
| osc | the oscillator with every load on its tank (tank_buf, cml_buf into 150 fF per side, the sampler tracking on a stand-in strobe), all eight bands over the control range | coverage, band overlap at the search window, Kvco, tail current, swing |
| lock | the whole transistor deck: first three 40 ns free-running runs that place the preset control, then acquisition and injection with tracking side by side | locked, settling time, timing error, CPU time per simulated nanosecond |

Both runs of the lock bench start from a preset band and a preset differential control voltage with no logic acting. The control for each run comes from three free-running runs of the whole deck. Acquisition is preset 1 MHz above 4 GHz, with the reference source placed from the free-running divider phase so that the divider is about 0.4 ns ahead of the reference at the PFD. Injection with tracking is preset 2 MHz above 4 GHz (1.4 MHz at its start at tt, once the held control has settled) with a fixed reference delay, which at tt gives a timing error of about 10 ps at the first injection, and holds the pump for 40 ns after injection starts. A start 50 ps from the lock point does not lock with that hold (design note "Injection run from a 50 ps error"). A run is locked when, over its last 50 reference cycles, every cycle holds exactly 16 output cycles, the timing error stays within ±5 ps of its mean, and that mean moves by less than 1 ps between the two halves. The injection run must also end with a smaller free-running detuning than it started with, which fails a tracking loop of the wrong sign.

## Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| command | what it does |
|---|---|
| `make lock` | builds every netlist and runs the closed loop on transistors at the typical corner (acquisition and injection with tracking, side by side), leaving the lock transient in doc/figures/lock_tt.png |
| `make test` | builds every netlist and runs the tests of the project's measurement code |

`make osc` runs the oscillator bench at the typical corner, and `make signoff` runs the whole sign-off.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`). It needs that tool. `signoff run signoff/risinj.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met and every part of the specification not yet built.

## Tools

ngspice 45, xschem and the sky130A PDK under $PDK_ROOT, the `signoff` command, Python 3 with the packages in requirements.txt (installed by the make targets).

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells, one block a file |
| spice | hand-written upper levels (osc, div16, risinj) and the coil's pi model |
| benches | ngspice decks and bench scripts, and the behavioural loop in benches/behav |
| model | Python measurement code |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | tests of the measurement code, with inputs in tests/cases |
| doc | ports of the cells, the design review, design notes and figures |
