* ------------------------------------------------------------------------------
* sim_models_missing.lib  Model library that includes an absent file
* ------------------------------------------------------------------------------

.lib mos_tt
.include sim_models_leaf.lib
.include sim_absent.lib
.endl mos_tt
