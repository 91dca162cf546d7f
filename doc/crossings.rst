Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by ``make crossings`` (benches/crossings.toml adds these corners to the sign-off configuration). The run recorded here is ``make crossings JOBS=3`` on commit ddba8ed, from the schematic netlists, with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (°C)
     - res and cap
   * - ss_cold
     - ss
     - 1.71
     - −40
     - typical
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - typical
   * - tt_rc_high
     - tt
     - 1.80
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.80
     - 27
     - low
   * - ss_hot_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_cold_rc_high
     - ff
     - 1.89
     - −40
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - osc.cover_low_ghz (at most 3.90)
     - 3.747
     - 3.656
     - 3.566
     - 3.816
     - 3.860
     - 3.530
   * - osc.cover_high_ghz (at least 4.10)
     - 4.347
     - 4.248
     - 4.179
     - 4.373
     - 4.433
     - 4.110
   * - osc.overlap_min_pct (at least 10)
     - 44.5
     - 47.3
     - 30.2
     - 49.0
     - 52.8
     - 33.8
   * - osc.kvco_mhz_per_v
     - 152.1
     - 155.8
     - 151.9
     - 137.6
     - 143.2
     - 161.2
   * - osc.swing_v
     - 0.90
     - 0.71
     - 0.82
     - 0.88
     - 0.85
     - 0.81
   * - pump.pfd_ua_0 (µA at 250 ps lag)
     - 0.05
     - 7.37
     - 5.27
     - 8.21
     - 10.25
     - 4.30
   * - pump.pfd_flat_pct
     - −52700
     - +194
     - +257
     - +165
     - +214
     - +292
   * - pump.trk_gm_ns
     - 40
     - 1051
     - 833
     - 1208
     - 1253
     - 878
   * - clk.div_ok and clk.pfd_ok
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
   * - clk.delay_ps, tank to ck_p
     - 69.8
     - 48.8
     - 54.1
     - 53.6
     - 64.0
     - 44.0
   * - det.offset_ps
     - bench stopped
     - bench stopped
     - bench stopped
     - bench stopped
     - bench stopped
     - bench stopped
   * - inj.spur_dbc
     - bench stopped, no oscillation seen
     - not placed
     - not placed
     - not placed
     - not placed
     - not placed

What broke
----------

The oscillator holds the coverage and the overlap at every crossing, with the least margin at the top at ff_cold_rc_high (4.110 GHz, 0.2%) and at the bottom at ss_hot_rc_low (3.860 GHz, 1.0%). The clock path divides and the PFD resets at every crossing.

The pump failed at ss_cold: at zero control the PFD current at 250 ps lag was 0.05 µA against 5 to 10 µA elsewhere, and the tracking transconductance 40 nS against 830 to 1250 nS. The bias cell had not started there (design note on the pump at slow and cold). It is mended, and the pump is recorded again below.

The det bench stops at every crossing, because it takes the stand-in tank's swing and common mode from a table of the three sign-off corners. The inj bench reads no oscillation at ss_cold in its first free-running runs, although the oscillator bench oscillates there, and elsewhere it cannot place the spur, as at the sign-off corners. Both benches are listed in signoff/pending.

The det bench was later given its tank from free-running runs of the real oscillator, and the sampler's track switches a fixed common mode. Run alone (``signoff sim benches/crossings.toml det --samples 0``, commit 9935e52, schematic), it gives det.offset_ps of −6.67 ps at ff_hot_low, +0.09 ps at tt_rc_high, −0.06 ps at tt_rc_low, +0.63 ps at ss_hot_rc_low and +1.04 ps at ff_cold_rc_high. ff_hot_low is outside the ±3 ps of the sign-off corners. At ss_cold the oscillator does not start in the bench's free-running runs, so the bench stops there.

Pump after the redesign
-----------------------

The bias start-up, the PFD stage and the transconductor's tail bias were redrawn after the run above. ``signoff sim benches/crossings.toml pump --corner CROSSING --samples 0`` on commit 5ed67b3 (schematic) gives:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - pump.pfd_ua_0 (µA at 250 ps lag)
     - 5.17
     - 7.12
     - 5.02
     - 7.94
     - 9.55
     - 3.98
   * - pump.pfd_flat_pct
     - +11.9
     - −5.2
     - +6.9
     - +4.8
     - +18.1
     - +11.4
   * - pump.trk_gm_ns
     - 830
     - 1048
     - 980
     - 1002
     - 635
     - 1358

The PFD stage holds ±10% at three of the six crossings. It does not at ss_cold, ss_hot_rc_low and ff_cold_rc_high, where the worst point is at −0.84 V. The PFD current still follows the bias, which is referred to res_high_po, from 4.0 to 9.5 µA. Commit 8f5394c adds a full-duty common-mode trim. At ss_cold it gives 5.21 µA, +13.4% and 830 nS. The other crossings were not run again on it.


The inj bench saw no oscillation at ss_cold because the bias cell's start-up did not release there, while the oscillator bench feeds its core from a stand-in bias. With M6 of the bias cell widened to 8 µm (commit ddd7270, on the earlier pump), ``signoff sim benches/crossings.toml inj --corner ss_cold --samples 0`` runs through and reads inj.spur_dbc −33.33 dBc and inj.beta 0.249. The merged cells take the pump's start-up fix instead (start-up current from vdd, M6 at 2 µm), and the inj bench has not been run at ss_cold on them.

Oscillator on the drawn tuning network
--------------------------------------

Since the macro's benches run the extracted tank_tune, ``signoff sim benches/crossings.toml osc --corner CROSSING --samples 0 -j 1`` was run at each crossing on the netlists of commit bb9d7d6 (extracted tank_tune, the other cells from their schematics):

.. list-table::
   :header-rows: 1

   * - crossing
     - osc.cover_low_ghz
     - osc.cover_high_ghz
     - osc.overlap_min_pct
     - band holding 4 GHz
     - swing (V)
   * - ss_cold
     - 3.800
     - 4.336
     - 48.8
     - 3
     - 0.861
   * - ff_hot_low
     - 3.694
     - 4.224
     - 63.2
     - 5
     - 0.671
   * - tt_rc_high
     - 3.645
     - 4.201
     - 35.9
     - 5
     - 0.779
   * - tt_rc_low
     - 3.832
     - 4.303
     - 66.0
     - 2
     - 0.830
   * - ss_hot_rc_low
     - 3.888
     - 4.379
     - 63.5
     - 1
     - 0.795
   * - ff_cold_rc_high
     - 3.584
     - 4.125
     - 45.7
     - 7
     - 0.779

Every crossing holds the coverage and the overlap. The least margin is at the top at ff_cold_rc_high (0.6%) and at the bottom at ss_hot_rc_low (0.3%), because the MIM corner moves the whole coverage by about 3% and C5 is set to share that between the two. The oscillator starts at ss_cold from the bench's current kick, on the bench's stand-in bias (20 µA into a pfet) rather than the bias cell. The other benches were not run at the crossings on this netlist.
