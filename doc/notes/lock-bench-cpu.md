# Lock bench CPU time

## Where the time goes

Two decks of the plain run `python3 benches/lock.py --corner ss_hot --width 2 --folder build/run/before` on commit 73b697a (schematic) were run again alone with `rusage all` after the transient. Times are ngspice's own, in CPU s.

| | whole deck, free run at zero control (12 ns) | settling deck, sampler run above 4 GHz (71 ns) |
|---|---|---|
| reading the deck (loading, subcircuit and parameter expansion, parsing) | 6.7 | 4.0 |
| operating point | 1.4 | 1.6 |
| transient | 12.8 | 46.6 |
| of which device evaluation | 9.0 | 33.7 |
| time points, Newton iterations | 2441, 8450 | 15305, 50854 |
| process CPU (user) | 19.0 | 51.0 |

Both decks take almost every step at the 5 ps ceiling, with 3.3 to 3.5 Newton iterations a step, and device evaluation is 70% of the transient. The subcircuit and parameter expansion of the kit's transistors is most of the reading. A bench corner has 25 runs (more where starts fail), so reading and operating points come to about 150 to 200 s of it, and the rest is transient time over spans that the parts read. The free runs are read from 3 ns on, the deck runs to 1.25 cycles past their last judged cycle, and the settling runs over the rule's window, so no run simulates time that nothing reads.

## Change

The lock decks now set `skywaterpdk` in their .spiceinit. A whole deck stopped after one time step read in 5.07, 5.14 and 5.81 CPU s without it and 4.02, 4.27 and 4.91 s with it, so it saves about 1 s a whole deck and somewhat less on the settling decks. The waves are the same bit for bit: every wave.txt of the band, free-running, fit, β, preroll, sampler, settling acquisition and deck acquisition runs of the ss_hot run below equals that of the run before.

## Tried and not taken

| change | effect on CPU | why not taken |
|---|---|---|
| `ng_nomodcheck` | no saving beyond that of skywaterpdk that the machine's scatter lets be seen | skips the BSIM4 model check, which sets A2 to 1 and A1 to 0 in five transistors of the whole deck, so the waves change (8489 Newton iterations against 8450 on the free run) |
| `.option bypass=1` | 18.2 against 19.0 s on the free run, within the machine's scatter | changes the waves |
| the band run of the chosen band as the free run at zero control | the band runs take 12 to 13 s for 6 ns and the free runs 18 to 24 s for 12 ns, so running every band run for 12 ns with the free run's probes costs about 8 s a band run, 24 to 32 s a corner for 3 or 4 band runs, against 18 to 24 s saved | a loss |
| the Sparse starts first after KLU finds a singular matrix | at ff_cold band 5 fails its first five starts at about 11 s each, and three of them would be skipped | free0, free2 and deck_inj_held at ff_cold fail their first start on the same singular varactor node and then run on a later KLU start, so they would move onto Sparse and their waves would change |
| the runs of one control in one ngspice process (band runs of a round, both deck acquisition runs, the three deck injection runs), with only the sources altered between analyses | about 5 s of reading for each of 4 or 5 runs, some 25 s a corner | not built: the `.ic` of the control can't be altered, a failed start would have to leave the shared process, and each run's CPU would have to be split from ngspice's own times |

## Figures

CPU s printed by the bench (cpu_*), plain runs with two ngspice runs at once and other work sharing the machine. "Before" is `python3 benches/lock.py --corner C --width 2 --folder build/run/before` on commit 73b697a, "after" the same command with `--folder build/run/after` on commit 0866138, which also ran the settling injection for 200 ns more (design note on the settling injection's length). The bench has since gone back to the shorter run, so it now differs from 73b697a only in reading the decks, and its waves at every corner are those of the runs before.

| runs | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| band choice | 36.9 | 56.3 | 143.6 | 162.3 |
| free running | 63.7 | 75.6 | 153.4 | 147.2 |
| fit, prerolls and sampler runs | 203.1 | 227.9 | 229.7 | 256.5 |
| β, both runs | 191.1 | 203.4 | 240.3 | 272.7 |
| settling acquisition (phase preroll and run) | 206.5 | 232.8 | 372.5 | 417.0 |
| settling injection | 305.4 | 495.5 | 369.8 | 563.9 |
| deck free, acquisition and injection runs | 494.9 | 519.3 | 636.2 | 670.6 |
| the model's block runs | 111.9 | 99.0 | 104.3 | 99.3 |
| total | 1613.7 | 1909.6 | 2249.9 | 2589.5 |

The runs whose waves are the same before and after (every run but the settling and deck injection runs) took 924.9 CPU s before and 1014.3 s after at ss_hot, and 1381.3 and 1531.7 s at ff_cold, 10% more for the same work, because the machine was busier during the later runs (load average about 6 on 8 cores). The saving from reading the decks, about 25 s a corner, is well inside that scatter and can't be seen in the totals. The settling injection took 495.5 and 563.9 CPU s at ss_hot and ff_cold against 305.4 and 369.8 s. Its CPU time goes with its length, so at the load of the runs before the 200 ns more cost about 155 s at ss_hot and 190 s at ff_cold.

The cut of 250 s a corner was not reached. Every figure and verdict of the bench that does not follow from the settling injection's length is the same before and after, because the waves are. The kit's model cards are read the same way in every bench's decks, so `skywaterpdk` in the project's common .spiceinit would give the same saving a deck to the other benches.
