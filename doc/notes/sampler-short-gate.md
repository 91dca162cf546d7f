# Short track gate from pulse_gen

## Symptom

While the sampler's track switches were on, each tank node carried their channel, their junctions and the hold capacitor, so the tank fell about 3.7 ps behind at every strobe (see the note "Held voltage on the injected tank"). The tracking loop balanced 5 to 7 MHz from zero drift, and the spur was −32.9, −32.1 and −36.1 dBc at tt, ss_hot and ff_cold. The short window of the note "Sampler track window" cut the delay but broke the polarity latch, because the latch's gate shared the shortened trk.

## Design

pulse_gen now has two outputs, both cut by h, the strobe chain's last node.

| port | load | rises | falls |
|---|---|---|---|
| trk | the track switches (6 µm) and the dummies' inverter | s1 (tap6 through two light inverters) into the narrow qs pair, then MPs | h through MNsc |
| pcap | the polarity gate's capture inverters only | tap6 into the qg pair, then MPt, as before | h through MNtc |

Each output is a pull-up that fights its cut device, as the single trk did before. The cut widths (14 and 20 µm) are split by load so that both outputs fall together, and the h node keeps about the gate load it had. pcap is about as long as the old trk, so the polarity capture keeps its timing. In the sampler only the capture inverters (MNt1, MPt1) move from trk to pcap.

Timing on benches/pulse.sp (stand-in tank, tank_buf's own ck_n):

| corner | trk width (ps) | trk fall after the inj_g centre (ps) | pcap fall against trk (ps) | pol, state 0 and 1 |
|---|---|---|---|---|
| tt | 58.0 | 29.6 | −4.4 | low, high |
| ss_hot | 67.5 | 37.8 | −4.9 | low, high |
| ff_cold | 45.4 | 23.9 | −3.3 | low, high |

## What failed

The runs below were made on netlists of the working tree on top of 575794a, with the change named in each row, and were not committed. The timing figures come from the first transient of benches/pulse.sp at tt, the offsets from the det bench (`signoff sim signoff/risinj.toml det --corner tt --samples 0`).

| change | trk width (ps) | trk fall after the centre (ps) | result |
|---|---|---|---|
| first split: MNsc 14, MNtc 10 µm, MPt 6 µm, MPs 8 µm | 57.7 | 6.6 | h lighter by 16 µm of gate, so it rises earlier. pulse.sp offset −14.1 ps |
| MNtc 26 µm (h load as before) | 67.5 | 16.3 | pcap fell 7.4 ps before trk |
| MNsc 24, MNtc 16 µm | 56.6 | 9.8 | a stronger cut starts to pull trk down while h still ramps |
| MPs 14, MPt 18 µm, MPh3 12 µm | 56.4 | 19.7 | det held voltages −98, −165, −231 mV, outside the pump sweep (about −10 ps) |
| the same with 10, 12 and 16 µm track switches | | | about −6.6, −6.2 and −6.0 ps (−6.0 measured with 16 µm) |
| MPs 24 µm | 69.7 | 34.5 | pulse.sp offset −1.8 ps, but pcap fell 19 ps before trk |
| trk start from four inverters after tap6 | | | trk never rose past half the supply |
| qs pair at 2 µm | 36.1 | 24.3 | trk too low to track, slope −0.9 mV/ps |
| hold MIM 1.5 µm square, dummies 4/0.5 µm | 58.0 | 29.6 | pulse.sp offset unchanged (+1.70 against +1.71 ps), det offset −1.79 ps, inj balance +0.95 and +0.72 MHz and delay 0.74 ps a strobe against +0.97, +0.71 and 0.75, so not kept |

h rises slowly, over about 60 ps, because MPh1 is starved to place it. A cut device on h starts to conduct long before h reaches mid-supply, so the trk fall is set by the fight with the pull-up rather than by h alone, and the small switch turns off well before trk's 50% point. With 6 µm switches the sampling instant sits about 36 ps ahead of trk's 50% point on pulse.sp, against about 21 ps with the old 16 µm switches. The hold capacitance does not set that lead, so the lead is the switch's turn-off on a falling gate rather than the hold's time constant. The strobe was therefore moved later by slowing the h rise (MPh3 18 to 8 µm), and the trk start was moved later by a light s1 stage and a narrow qs pair, so that the window stays under 60 ps at tt.

## Results

Every figure is schematic, from `signoff sim signoff/risinj.toml BENCH --corner CORNER --samples 0` on commit 66128ed.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| det.offset_ps | −1.81 | −0.34 | −0.19 |
| det settle_ratio | 0.81 | 0.84 | 0.82 |
| inj.balance_mhz_rise | +0.97 | +0.89 | +0.24 |
| inj.balance_mhz_fall | +0.71 | +0.42 | +0.21 |
| inj.spur_dbc | −43.9 | −44.3 | −47.2 |
| inj.beta | 0.290 | 0.246 | 0.285 |
| inj.tank_delay_ps (free-running mean) | 0.75 | 0.90 | 0.04 |
