* ------------------------------------------------------------------------------
* sim_models_loop_b.lib  Second of two libraries that include each other
* ------------------------------------------------------------------------------

.LIB "sim_models_loop_a.lib" mos_tt
.inc sim_models_leaf.lib
