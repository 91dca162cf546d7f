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

Every figure in the first table comes from `signoff sim signoff/risinj.toml BENCH --corner C --samples 0 -j 1` at each corner on the netlists of commit bb9d7d6 (tank_tune drawn and extracted, every other cell from its schematic), and the mismatch and lock rows from `signoff run signoff/risinj.toml` on the same netlists. Later tables name their own runs.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| coverage, low end (osc.cover_low_ghz) | at most 3.90 GHz | 3.737 | 3.702 | 3.775 | oscillator bench |
| coverage, high end (osc.cover_high_ghz) | at least 4.10 GHz | 4.253 | 4.272 | 4.236 | oscillator bench |
| band overlap at the search window (osc.overlap_min_pct) | at least 10% | 48.8 | 33.7 | 83.2 | oscillator bench |
| detector and pump offset, the null of the pump against the centre of inj_g at vdd/2, on a sinusoidal tank without injection (det.offset_ps) | within ±3 ps | −0.58 | +0.74 | +0.53 | detector bench |
| the same under mismatch, mean ±3σ of 30 samples | within ±3 ps | −3.28 to +2.55 | | | detector bench |
| reference spur (inj.spur_dbc) | at most −40 dBc | −46.8 | −48.2 | −46.0 | injection bench |
| tracking balance, rising state (inj.balance_mhz_rise, project row) | within ±1 MHz | +0.32 | −0.00 | −0.17 | injection bench |
| tracking balance, falling state (inj.balance_mhz_fall, project row) | within ±1 MHz | +0.21 | −0.50 | −0.13 | injection bench |
| whole loop locked (lock.locked) | 1 | 0 | 0 | 0 | lock bench, two-run method |
| integrated jitter, injected, 10 kHz to 100 MHz (model.jitter_fs) | at most 1200 fs | 231.4 | 231.7 | 195.4 | model, estimate from simulated sensitivities and device noise |
| tracking crossover, worst of the balance and both tracking limits (model.track_bw_khz) | 140 to 260 kHz | 173.1 | 142.8 | 287.8 | model |
| tracking phase margin, lowest (model.track_pm_deg) | at least 60° | 100.6 | 101.8 | 100.4 | model |
| slips in the −40 to 125 °C ramp and back, band fixed (model.ramp_slips) | 0 | 0 | 0 | 0 | model |
| handover settling (model.handover_settle_us) | at most 5 µs | 1.56 | 2.49 | 1.07 | model |
| shortest output phase in the handover (model.handover_min_pulse_pct) | at least 80% | 94.2 | 95.0 | 93.5 | model |
| power at typical, buffer and logic included (pwr.total_mw) | at most 20 mW | 13.68 | | | power bench |
| model against transistors, phase step (lock.agree_pct) | at most 20% | no value | no value | no value | lock bench against the model |
| logic bench failures (logic.failures) | 0 | 0 | | | logic bench, RTL and synthesised netlist |
| unknown outputs after reset (logic.reset_unknowns) | 0 | 0 | | | reset test, RTL and synthesised netlist |

pulse_gen drives the sampler's 6 µm track switches with a short gate of 47 to 70 ps and its polarity latch with a long one, both cut by the strobe's last node, so the sampler no longer holds the tank back at each strobe and the tracking loop balances within 0.5 MHz of zero drift in both lock states at every corner (design note on the short track gate). The chopper's sense was reversed, because the tracking loop had fed back positively in both lock states (design note on the tracking loop's sign). With the drawn tank in the loop the two-run lock bench no longer locks at any corner. At tt every part passes but the settling injection, whose tracking leaves a drift of 1.13 ps over the last 50 reference cycles against the lock rule's 1 ps. At ss_hot every part passes but the settling tank's β, 11.9% above the whole deck's against the bench's 10%. At ff_cold the settling injection (drift 1.09 ps) and both ten-cycle injection runs miss. The agreement's precondition (the divided edge on one side of the reference edge) does not hold at any corner, so it prints no figure. The lock runs are described and recorded in doc/lock_runs.rst, whose whole-deck runs were made on the schematic tank_tune.

The model rows come from the loop model (doc/model.rst), whose parameters the model bench measures on the same netlists at each corner. The jitter is an estimate from simulated sensitivities and device noise, because ngspice is noiseless in transient (design note on the jitter budget). The drawn tank raised Kvco at the tracking balance to 151.1, 146.3 and 154.0 MHz/V at tt, ss_hot and ff_cold, and the tracking transconductor's mirror divides by 30 instead of 24 to bring the crossover back. It lies inside 140 to 260 kHz at tt and ss_hot, but G is 1.13 and 1.32 times its tt value at ss_hot and ff_cold, so ff_cold stays above the band (design note on the tracking bandwidth). The phase noise by source at tt is drawn from the model bench's own spectra (loop model manual). The power bench's shares by block are in the design note on power against the budget. The logic and its bench are described in doc/logic.rst.

Further figures from the same runs:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kvco at 4 GHz, oscillator bench (MHz/V, differential) | 146.6 | 149.1 | 160.7 |
| band holding 4 GHz at zero control | 4 | 4 | 4 |
| drift room below and above the search window (MHz) | 55.8 and 50.1 | 50.9 and 42.9 | 53.4 and 46.6 |
| tail current (mA) | 0.95 | 0.97 | 0.94 |
| tank swing, differential peak (V) | 0.81 | 0.75 | 0.85 |
| β, share of a timing error removed by one pulse (inj bench) | 0.286 | 0.244 | 0.289 |
| held voltage per ps on the injected tank (mV/ps) | 15.6 | 14.2 | 16.4 |
| detector slope on the detector bench (mV/ps) | 14.9 | 13.4 | 15.6 |
| tank common mode read by the detector bench (V) | 0.536 | 0.583 | 0.503 |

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
