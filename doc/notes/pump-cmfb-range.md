# cpump: common-mode sensor ran out of range

## Symptom

With the pump held and the filter driven differentially, vtune_p stopped near 1.30 V at tt and the common mode fell instead. At ss_hot vtune_p could not pass vcm + 0.40 V, so trk_hi never switched.

## Cause

The first sensor summed the conductance of two nfet_01v8_lvt devices in triode, gated by vtune_p and vtune_n. The sum is linear in the common mode only while both gates are above the threshold (about 0.5 V). Below it the low side adds almost nothing, and the loop then holds the high side at about 2·vcm − Vt whatever the differential voltage is.

## Fix

Each output now drives an nfet_01v8_lvt source follower (W 20, L 0.5, 4 µA), and two 460 kΩ res_high_po resistors average the follower outputs. A third follower on vcm is the reference. The common-mode error at ±0.42 V is now 25 mV at tt and 44 mV at ss_hot in PFD mode, and trk_hi switches at +0.40 V at ss_hot.
