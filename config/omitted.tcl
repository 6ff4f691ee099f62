# ------------------------------------------------------------------------------
# omitted.tcl  Arcs and grid corners left out after a measured miss
# ------------------------------------------------------------------------------

# Each arc row gives the corner, the cell, the related pin, the pin and the
# timing type of the groups that the corner's library leaves out, and the
# miss that `signoff` measured, with its run. Each stands in signoff/pending
# under its dropped key, which `omniarc-scan dropped` checks.
set arcs {
}

# Grid corners whose model misses. signoff/omniarc-grid.toml leaves them
# out, and each stands in signoff/pending with its measured miss.
set corners {
}
