* ------------------------------------------------------------------------------
* sim_models_leaf.lib  Model library that includes nothing
* ------------------------------------------------------------------------------

.param sim_leaf = 1
