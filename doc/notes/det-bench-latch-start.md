# Detector bench polarity latch at the start

## Symptom

With cpump's input stage in place of the whole pump in its main run (design note on the detector bench's CPU time), the det bench read det.offset_ps +0.8043 ps at ss_hot against +0.9779 ps on commit f619767, while tt and ff_cold agreed within 0.002 ps. The held differential of the two runs differed by 29.9 mV in the first hold phase, and the difference fell by about 0.9 a cycle to 4.8 mV in the last. In the 30 mismatch samples at tt, samples 5, 13 and 16 moved by +0.111, +0.070 and +0.130 ps, and the other 27 by at most 0.009 ps.

## Cause

The operating point left the sampler's polarity latch in opposite states in the two decks. At ss_hot the whole deck put pol_s and pol at 1.71 V, and the deck with the input stage put both at 0 V. While trk is low the capture gate is closed and pol_s is held only by its keeper, so both states solve the operating point, and Newton's path picks one. The pump's devices change that path.

pol is low in the first lock state (design note on the polarity latch), and the first strobe sets it low in both decks. Before that, a latch started high chops the first hold the other way, so the held nodes start from a held voltage of the wrong sign. The held differential settles at about 0.9 a cycle (design note on the detector bench's held-voltage settling), so the ten warm-up cycles leave part of that start in the three points.

An operating point of the whole deck with the phases of each run (`op` on a copy of its pump.sp with the phases set) leaves the latch high at ss_hot and in samples 5, 13 and 16, and low at tt, ff_cold and samples 1 and 8. Every run that moved is one whose whole deck started the latch high.

## Fix

A current pulls pol_s to ground until 20 ps, as the held nodes are pulled to the tank's common mode, so the latch starts in the state that it holds in the first lock state (from the commit that adds this note). The bench stops when the sampler has no node pol_s. Only the main run carries the pull, because the pump's sweep forces the held nodes and reads the same currents with either latch state (within 2e-8 of each current's value at ss_hot).

With the latch started low, the whole deck and the deck with the input stage agree again. The table gives det.offset_ps.

| run | whole deck, latch as the operating point left it (f619767) | whole deck, latch started low | input stage, latch started low |
|---|---|---|---|
| tt | −0.4967 | | −0.4967 |
| ss_hot | +0.9779 | +0.8043 | +0.8043 |
| ff_cold | +0.5565 | | +0.5580 |
| sample 5 at tt | −0.4947 | −0.3897 | −0.3837 |

The f619767 column is the CI run of that commit. The ss_hot figure with the whole deck comes from a copy of that deck (`signoff sim signoff/risinj.toml det --corner ss_hot --samples 0 -j 1` on f619767) with the pull added, read by the bench's own analysis, and its held voltages equal those of the input-stage run within 1 nV. Sample 5 with the whole deck is the bench of f619767 with the pull added, run as `python3 benches/det.py` on signoff's sample header with the seed set to 5. That setup gives −0.4947 ps without the pull, as in CI. The last column is the bench of the commit that adds this note (`signoff sim signoff/risinj.toml det --corner C --samples 0 -j 1`, and `--corner tt --samples 30 -j 1`, schematic).

settle_ratio at ss_hot goes from 0.795 to 0.8596, below the 0.9 that the settling check accepts. The 30 samples give a mean of −0.3011 ps and σ of 0.9048 ps, so mean −3σ is −3.0155 ps and mean +3σ is +2.4133 ps, against −3.0279 and +2.4050 ps in the CI run of f619767. offset_mismatch stays missed.

The model bench builds its detector deck from det.deck, which was left without the pull, so its figures stay as they were. Whether its operating point leaves the latch high at any corner was not checked.
