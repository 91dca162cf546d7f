# Short track gate from pulse_gen

## Symptom

While the sampler's track switches were on, each tank node carried their channel, their junctions and the hold capacitor, so the tank fell about 3.7 ps behind at every strobe (see the note "Held voltage on the injected tank"). The tracking loop balanced 5 to 7 MHz from zero drift, and the spur was −32.9, −32.1 and −36.1 dBc at tt, ss_hot and ff_cold. The short window of the note "Sampler track window" cut the delay but broke the polarity latch, because the latch's gate shared the shortened trk.

## Design

pulse_gen now has two outputs, both cut by h, the strobe chain's last node.

| port | load | rises | falls |
|---|---|---|---|
| trk | the track switches (6 µm) and the dummies' inverter | s1 (tap6 through two light inverters) into the narrow qs pair, then MPs | h through MNsc |
| pcap | the polarity gate's capture inverters only | tap6 into the qg pair, then MPt, as before | h through MNtc |

| device | before | now | reason |
|---|---|---|---|
| MSp, MSn (sampler) | 16 µm | 6 µm | small track switches load the tank little |
| MNb1, MPb1 (sampler) | 3/7.5 µm | 1/2.5 µm | light on trk |
| MNt1, MPt1 (sampler) | gate on trk | gate on pcap | the polarity capture keeps its window |
| MPt, MNtc | 24, 40 µm on trk | 18, 20 µm on pcap | sized for the capture inverters' load |
| MNs0, MPs0, MNs1, MPs1 | | 1/2.5 µm each | light stages from tap6, so trk starts later |
| MNr1, MNr2, MPr1, MPr2 | | 3, 3, 4, 2 µm | narrow qs pair delays the trk start |
| MPs, MNsh, MNsc | | 14, 1, 14 µm | trk pull-up, holder and cut device |
| MPh3 | 18 µm | 7.6 µm | slower h rise places the strobe for the small switch's lead |

The hold MIM (2.1 µm square), the dummies (8 µm) and MPh1 (4.80 µm) are unchanged.

Each output is a pull-up that fights its cut device, as the single trk did before. The cut widths (14 and 20 µm) are split by load so that both outputs fall together, and h carries 34 µm of cut gate against 40 µm before. pcap is about as long as the old trk, so the polarity capture keeps its timing. In the sampler only the capture inverters (MNt1, MPt1) move from trk to pcap.

Timing from benches/pulse.sp (stand-in tank, tank_buf's own ck_n, schematic netlists of commit 60f15cc, each deck run with `ngspice -b` on the corner's header from a det bench run folder):

| corner | trk width (ps) | pcap width (ps) | trk fall after the inj_g centre (ps) | pcap fall against trk (ps) | pol, state 0 and 1 |
|---|---|---|---|---|---|
| tt | 60.1 | 154.9 | 31.7 | −4.6 | low, high |
| ss_hot | 70.0 | 196.0 | 40.3 | −5.3 | low, high (1.63 V at the lead point) |
| ff_cold | 46.9 | 124.9 | 25.4 | −3.5 | low, high |

## What failed

The runs below were made on netlists of the working tree on top of 575794a, with the change named in each row, and were not committed. The timing figures come from the first transient of benches/pulse.sp at tt, the offsets from the det bench (`signoff sim signoff/risinj.toml det --corner tt --samples 0`).

| change | trk width (ps) | trk fall after the centre (ps) | result |
|---|---|---|---|
| first split: MNsc 14, MNtc 10 µm, MPt 6 µm, MPs 8 µm | 57.7 | 6.6 | h lighter by 16 µm of gate, so it rises earlier. pulse.sp offset −14.1 ps |
| MNtc 26 µm (h load as before) | 67.5 | 16.3 | pcap fell 7.4 ps before trk |
| MNsc 24, MNtc 16 µm | 56.6 | 9.8 | a stronger cut starts to pull trk down while h still ramps |
| MPs 14, MPt 18 µm, MPh3 12 µm | 56.4 | 19.7 | det held voltages −98, −165, −231 mV, outside the pump sweep (about −10 ps by hand) |
| the same with 10, 12 and 16 µm track switches | | | about −6.6 and −6.2 ps read by hand from the three held voltages, and −6.0 ps measured with 16 µm |
| MPs 24 µm | 69.7 | 34.5 | pulse.sp offset −1.8 ps, but pcap fell 19 ps before trk |
| trk start from four inverters after tap6 | | | trk never rose past half the supply |
| qs pair at 2 µm | 36.1 | 24.3 | trk too low to track, slope −0.9 mV/ps |
| hold MIM 1.5 µm square, dummies 4/0.5 µm | 58.0 | 29.6 | pulse.sp offset unchanged (+1.70 against +1.71 ps), det offset −1.79 ps, inj balance +0.95 and +0.72 MHz and delay 0.74 ps a strobe against +0.97, +0.71 and 0.75, so not kept |

h rises slowly, over about 60 ps, because MPh1 is starved to place it. A cut device on h starts to conduct long before h reaches mid-supply, so the trk fall is set by the fight with the pull-up rather than by h alone, and the small switch turns off well before trk's 50% point. With 6 µm switches the sampling instant sits about 36 ps ahead of trk's 50% point on pulse.sp, against about 21 ps with the old 16 µm switches. The hold capacitance does not set that lead, so the lead is the switch's turn-off on a falling gate rather than the hold's time constant. The strobe was therefore moved later by slowing the h rise (MPh3 18 to 7.6 µm), and the trk start was moved later by a light s1 stage and a narrow qs pair, so that the window stays under 60 ps at tt.

## Results

Every figure is schematic, from `signoff sim signoff/risinj.toml BENCH --corner CORNER --samples 0 -j 1`. The det figures and inj at tt come from commit cb166d3, inj at ss_hot and ff_cold from 60f15cc (the same cells and the same bench arithmetic), and osc from 66128ed at tt and ss_hot and cb166d3 at ff_cold (the osc bench drives trk and pcap from sources, and the sampler has not changed since 66128ed).

| figure | tt | ss_hot | ff_cold | before (575794a) |
|---|---|---|---|---|
| det.offset_ps | −0.56 | +1.00 | +0.51 | −1.51, −2.74, −0.95 |
| det settle_ratio | 0.81 | 0.80 | 0.82 | |
| inj.balance_mhz_rise | +0.55 | +0.51 | −0.07 | |
| inj.balance_mhz_fall | +0.34 | +0.10 | −0.09 | |
| inj.spur_dbc | −45.8 | −45.8 | −45.9 | −32.9, −32.1, −36.1 |
| inj.beta | 0.291 | 0.248 | 0.287 | |
| inj.tank_delay_ps, free-running mean (range) | 0.93 (0.72 to 1.15) | 0.82 (0.59 to 1.08) | 0.04 (−0.20 to 0.43) | |
| inj CPU (s) | 322 | 290 | 335 | 351, 384, 343 |
| osc.cover_low_ghz | 3.747 | 3.677 | 3.828 | 3.726, 3.654, 3.808 |
| osc.cover_high_ghz | 4.255 | 4.235 | 4.289 | 4.225, 4.199, 4.265 |
| osc.overlap_min_pct | 20.3 | 15.0 | 46.6 | 20.3, 14.3, 46.3 |

The free-running delay a strobe is still 0.8 to 0.9 ps at tt and ss_hot, against 0.16 ps for the 55 ps window of 3a3ea33. That window ended about 20 ps after the pulse centre and this one ends about 30 ps after it, and which part of the difference that explains was not measured. The delay is a diagnostic only. The balance in lock is what the rows judge, and the strobe (MPh3) was placed so that the sampling instant sits near the tank's zero-drift crossing, which lay 1.96 ps after the pulse centre at tt on 66128ed (the inj bench's point at zero detuning).

The planted fault (MPh1 at 4.30 µm, tests/faults/strobe_pmos_width.patch applied to commit cb166d3) moves det.offset_ps to +3.02, +5.58 and +3.60 ps at tt, ss_hot and ff_cold, so the offset row fails at every corner. MPh1 still moves the offset by about 0.7 ps per 0.1 µm at tt.

Under mismatch, `signoff sim signoff/risinj.toml det --corner tt --samples 30 -j 3 --out build/det_mc` on commit 3a85dda (cells of cb166d3) gave a mean of −0.65 ps and σ 0.86 ps over 29 samples, against a mean of −1.40 ps and σ 1.50 ps before. The sampler's share has σ 0.70 ps and the pump's 0.41 ps, correlated at 0.14. Sample 15 gave no value: the pump's DC sweep stopped with "Transient op failed, timestep too small" at vdf = −0.16, the same part of the bench where sample 27 hung on the old cells.

## Fix

Two gates from pulse_gen, both cut by h: trk for 6 µm track switches and pcap for the polarity capture, with the strobe placed by MPh3 rather than by a second starving of MPh1. The hold capacitor and the dummies were kept, because neither sets the tank's delay nor the lead.
