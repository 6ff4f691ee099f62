# ------------------------------------------------------------------------------
# omitted.tcl  Grid corners left out after a measured miss
# ------------------------------------------------------------------------------

# Each row gives a grid corner whose model misses and the miss that
# `signoff` measured. `omniarc-scan grid` leaves these corners out of
# signoff/omniarc-grid.toml, and each stands in signoff/pending.
set corners {
}
