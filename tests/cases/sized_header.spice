* a corner header in the kit's form, for the sized-model tests
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option scale=1.0u
.param
+ sw_vth0_nfet = 0.01
+ sw_mm_vth0_nfet = 0.005
.include sized_fet.spice
