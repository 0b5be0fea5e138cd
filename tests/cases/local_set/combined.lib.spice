.lib mm_mobility
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include models_mobility.spice
.endl mm_mobility

.lib mm_mobility_commented
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include models_mobility_commented.spice
.endl mm_mobility_commented

.lib mm_switched_off
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include models_mobility.spice
.endl mm_switched_off

.lib mm_oxide
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include models_oxide.spice
.endl mm_oxide
