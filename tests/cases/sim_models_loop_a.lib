* ------------------------------------------------------------------------------
* sim_models_loop_a.lib  First of two libraries that include each other
* ------------------------------------------------------------------------------

.lib mos_tt
.include 'sim_models_loop_b.lib'
.endl mos_tt
