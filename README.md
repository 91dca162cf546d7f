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

Every figure in the first table comes from `signoff run signoff/risinj.toml` on commit 8827886, in a clone beside the shared documents (tank_tune drawn and extracted, every other cell from its schematic), except the lock rows, which come from `signoff sim signoff/risinj.toml lock --corner tt,ss_hot,ff_cold --samples 0 -j 3` on commit 1c11969, whose decks retry on Sparse where KLU gives up. LOCKRUN Later tables name their own runs.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| coverage, low end (osc.cover_low_ghz) | at most 3.90 GHz | 3.732 | 3.700 | 3.767 | oscillator bench |
| coverage, high end (osc.cover_high_ghz) | at least 4.10 GHz | 4.251 | 4.272 | 4.229 | oscillator bench |
| band overlap at the search window (osc.overlap_min_pct) | at least 10% | 52.0 | 36.1 | 88.2 | oscillator bench |
| detector and pump offset, the null of the pump against the centre of inj_g at vdd/2, on a sinusoidal tank without injection (det.offset_ps) | within ±3 ps | −0.59 | +0.72 | +0.52 | detector bench |
| the same under mismatch, mean ±3σ of 30 samples | within ±3 ps | −3.30 to +2.54 | | | detector bench |
| reference spur (inj.spur_dbc) | at most −40 dBc | −47.5 | −48.1 | −46.3 | injection bench |
| tracking balance, rising state (inj.balance_mhz_rise, project row) | within ±1 MHz | +0.21 | −0.13 | −0.12 | injection bench |
| tracking balance, falling state (inj.balance_mhz_fall, project row) | within ±1 MHz | +0.16 | −0.65 | −0.39 | injection bench |
| whole loop locked (lock.locked) | 1 | LOCK_TT | LOCK_SS | LOCK_FF | lock bench, two-run method |
| integrated jitter, injected, 10 kHz to 100 MHz (model.jitter_fs) | at most 1200 fs | 234.8 | 239.5 | 207.2 | model, estimate from simulated sensitivities and device noise |
| tracking crossover, worst of the balance and both tracking limits (model.track_bw_khz) | 140 to 260 kHz | 209.1 | 145.5 | 281.4 | model |
| tracking phase margin, lowest (model.track_pm_deg) | at least 60° | 100.8 | 101.9 | 100.3 | model |
| slips in the −40 to 125 °C ramp and back, band fixed (model.ramp_slips) | 0 | 0 | 0 | 0 | model |
| handover settling (model.handover_settle_us) | at most 5 µs | 1.51 | 2.49 | 1.05 | model |
| shortest output phase in the handover (model.handover_min_pulse_pct) | at least 80% | 94.1 | 95.0 | 93.8 | model |
| power at typical, buffer and logic included (pwr.total_mw) | at most 20 mW | 13.72 | | | power bench |
| model against transistors, phase step (lock.agree_pct) | at most 20% | no value | no value | no value | lock bench against the model |
| logic bench failures (logic.failures) | 0 | 0 | | | logic bench, RTL and synthesised netlist |
| unknown outputs after reset (logic.reset_unknowns) | 0 | 0 | | | reset test, RTL and synthesised netlist |

pulse_gen drives the sampler's 6 µm track switches with a short gate of 47 to 70 ps and its polarity latch with a long one, both cut by the strobe's last node, so the sampler no longer holds the tank back at each strobe and the tracking loop balances within 0.6 MHz of zero drift in both lock states at every corner (design note on the short track gate). The chopper's sense was reversed, because the tracking loop had fed back positively in both lock states (design note on the tracking loop's sign). At tt the two-run lock bench passes every part, and `make lock` on the whole transistor deck locks in both runs (lock runs manual). At ss_hot every part passes but the settling injection, whose tracking leaves a drift of 1.77 ps over the last 50 reference cycles against the lock rule's 1 ps. At ff_cold the settling acquisition and injection miss the same rule (drift 1.13 and 1.20 ps), and both ten-cycle injection runs correct the wrong way, with the control rising at 9.7 and 13.9 mV/µs while the held voltage is −57 and −56 mV. The agreement's precondition (the divided edge on one side of the reference edge) does not hold at any corner, so it prints no figure. Over the whole settling the model and the whole deck differ by 8.2% of the initial error at tt (make lock-settling on b356382). The lock runs are described and recorded in doc/lock_runs.rst.

The model rows come from the loop model (doc/model.rst), whose parameters the model bench measures on the same netlists at each corner. The jitter is an estimate from simulated sensitivities and device noise, because ngspice is noiseless in transient (design note on the jitter budget). The drawn tank raised Kvco at the tracking balance to 155.2, 147.7 and 157.7 MHz/V at tt, ss_hot and ff_cold, and the tracking transconductor's mirror now divides by 30 instead of 24. That puts the crossover inside 140 to 260 kHz at tt and ss_hot, but G is 1.14 and 1.25 times its tt value at ss_hot and ff_cold, so ff_cold stays above the band (design note on the tracking bandwidth). The phase noise by source at tt is drawn from the model bench's own spectra (loop model manual). The power bench's shares by block are in the design note on power against the budget. The logic and its bench are described in doc/logic.rst.

Further figures from the same run:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kvco at 4 GHz, oscillator bench (MHz/V, differential) | 149.3 | 151.8 | 163.3 |
| band holding 4 GHz at zero control | 4 | 4 | 4 |
| drift room below and above the search window (MHz) | 57.2 and 51.5 | 51.9 and 43.2 | 55.9 and 46.9 |
| tail current (mA) | 0.95 | 0.97 | 0.94 |
| tank swing, differential peak (V) | 0.80 | 0.75 | 0.84 |
| β, share of a timing error removed by one pulse (inj bench) | 0.284 | 0.243 | 0.290 |
| held voltage per ps on the injected tank (mV/ps) | 15.6 | 14.0 | 16.3 |
| detector slope on the detector bench (mV/ps) | 14.8 | 13.4 | 15.4 |
| tank common mode read by the detector bench (V) | 0.535 | 0.583 | 0.503 |

The pump bench is not part of the sign-off run, because no row of the specification reads it. `signoff sim signoff/risinj.toml pump --corner tt,ss_hot,ff_cold --samples 0` on commit 4a56940, whose pump and bias cells are those of 45773af, gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| PFD current at 250 ps lag, zero control (µA) | 6.20 | 6.47 | 6.35 |
| PFD current over ±0.84 V, worst deviation | +6.2% | −6.4% | +7.5% |
| tracking transconductance (nS) | 992 | 628 | 1438 |
| tracking leakage as a timing offset (ps) | +0.11 | −0.35 | +0.07 |

The tracking gain goes as the detector slope times Kvco times the transconductance over β. From the injected tank's slope, Kvco and β above and this transconductance, it is 0.76 and 1.48 times its tt value at ss_hot and ff_cold, against 0.75 to 1.33 (figures from two runs). The transconductor has since moved to a constant-gm cell on a res_high_po, and the model bench on 8822d6b gives G of 0.96 and 1.28 of its tt value at ss_hot and ff_cold. With the oscillator bench's ideal 20 µA bias, and the band and control fixed, the frequency moves by 3.5 MHz from −40 to 125 °C at tt (design note on drift room). The bias cell's own drift is not included.

ngspice is noiseless in transient, so none of these runs says anything about random jitter. The lock bench's timing errors are deterministic phase errors of the loop.

## Benches

| bench | what it runs | figures |
|---|---|---|
| osc | the oscillator with every load on its tank (tank_buf, cml_buf into 150 fF per side, the sampler tracking on a stand-in strobe), all eight bands over the control range | coverage, band overlap at the search window, Kvco, drift room, tail current, swing |
| pump | bias, pfd, cpump, lpf and vt_window, the control held across the filter | PFD current and its flatness over the control range, PFD gain near zero phase, tracking transconductance and leakage |
| det | ref_rx, pulse_gen, sampler and cpump at the corner's temperature, the tank a 4 GHz sinusoid from a resistive source at the swing and common mode of short free-running runs of the real oscillator (two or three, walking from band 4), null from three phase points. The main run holds cpump's input stage alone and starts the polarity latch low, and the pump's DC sweep runs on the whole deck | offset, slope, gain, the tank's band, swing and common mode; 30 mismatch samples at tt |
| inj | the oscillator, pulse_gen, injection switch and sampler on the real tank, the control held, and the pump's tracking transconductor at the held common mode | β from reference steps of both signs, held voltage per ps, the tracking balance in each lock state and the loop's sense, spur at the held voltages of ±3 ps, the free-running tank delay a strobe |
| lock | the specification's two-run method: settling runs with a behavioural oscillator and divider fitted at that corner to the bench's own whole-deck runs (the acquisition on one block in phase, with the supply's kick after the reference's falling edge fitted at the corner), then ten reference cycles on the whole transistor deck in acquisition and in both injection states, compared with the loop model started from the same state | locked, agreement with the model, and the figures of each run |
| model | short runs of the blocks at the corner (the oscillator with the bias cell at −40, 27 and 125 °C, the injected tank, the detector, the pump, the filter), the noise budget from .noise and the oscillator's impulse sensitivity, then the loop model | jitter, tracking crossover and margin, ramp slips, handover settling and shortest pulse, the PLL's crossover and margin, G, Kvco, A and β |
| pwr | the whole deck in injection lock with tracking at tt, an ammeter on every block, and the logic's synthesised netlist in a run of its own clocked through a ref_div4 | total power and each block's share |
| tune | tank_tune's extracted layout resonated with the coil model and the rest of the tank (small-signal), every band at the search-window edges and the tracking limits; in signoff/tank_tune.toml | band overlap, the band step and fine range it came from |
| logic | risinj_ctrl in Icarus, RTL and synthesised netlist, closed around the loop model by cocotb, and the reset test | failures, unknown outputs after reset |

doc/lock_runs.rst describes the lock bench's runs and records each run made, failures too. The block benches at the crossings of the ranges are recorded in doc/crossings.rst.

## Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| command | what it does |
|---|---|
| `make lock` | builds every netlist and runs the whole transistor deck from a phase error at the typical corner (acquisition and injection with tracking, side by side), printing each run as it starts, advances and ends, and leaving its figure in build/run/lock_deck/tt/lock.png |
| `make test` | builds every netlist and runs the tests of the project's measurement code |
| `make logic` | runs the logic's cocotb bench and reset test |

`make lock-deck CORNER=ss_hot` runs the same whole-deck runs at another corner (`LOCK_WIDTH=1` runs one ngspice at a time), `make lock-settling` compares the last typical run's acquisition with the loop model over the whole settling, `make lock-figure` draws doc/figures/lock_tt.png and doc/figures/lock_settling_tt.png again from those two, and `make lock-bench CORNER=tt` runs the sign-off's lock bench at one corner. `make osc` runs the oscillator bench at the typical corner, `make crossings` the block benches at the crossings, and `make signoff` the whole sign-off. The whole-deck runs take 41 to 51 CPU minutes a corner and are kept out of CI.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`). It needs that tool. `signoff run signoff/risinj.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met and every part of the specification not yet built. The sign-off also plants three faults and requires a row to fail on each: a strobe inverter drawn 0.5 µm narrow in pulse_gen (tests/faults/strobe_pmos_width.patch, the detector bench's offset row), the tracking transconductor's mirror at half its ratio in cpump (tests/faults/track_mirror_ratio.patch, the model's tracking crossover, which the sign-off can judge only once that row holds at every corner), and the band search stepping to the wrong neighbour in risinj_ctrl (tests/faults/logic_neighbour_step.patch, the logic bench).

`signoff run signoff/tank_tune.toml` judges the drawn tuning network on its own (doc/layout.rst, doc/tune.rst): DRC, LVS and extraction of build/layout/tank_tune.gds, which `make layout` draws with Magic from layout/tank_tune.tcl, the tune bench's band overlap on the extracted block, and a planted missing via in the bank (tests/faults/bank_via.patch). Every macro bench simulates the extracted tank_tune, through its layout key in signoff/risinj.toml. .ci/run prints its CPU and wall time at the end.

## Tools

ngspice 45, xschem and the sky130A PDK under $PDK_ROOT, Magic with the kit's magicrc and the klayout Python module (layout and its figure), Icarus Verilog 13, Yosys with read_slang, the `signoff` command, Python 3 with the packages in requirements.txt (installed by the make targets, cocotb among them).

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells, one block a file |
| spice | hand-written upper levels (osc, div16, risinj) and the coil's pi model |
| benches | ngspice decks and bench scripts, and the behavioural loop in benches/behav |
| model | Python measurement code, the loop model and its noise budget |
| layout | the Magic script that draws tank_tune, and the script that plots it |
| rtl | risinj_ctrl in SystemVerilog, its synthesis script and the netlist writer |
| tb | the logic's cocotb bench and reset test |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | tests of the measurement code and the model, with inputs in tests/cases, and the planted faults in tests/faults |
| doc | ports of the cells, the design review, design notes and figures |
