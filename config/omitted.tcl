# ------------------------------------------------------------------------------
# omitted.tcl  Arcs, slew ranges and grid corners after a measured miss
# ------------------------------------------------------------------------------

# Each arc row gives the corner, the cell, the related pin, the pin, the
# timing type and the when of a timing group that the corner's library
# leaves out, and the miss that `signoff` measured. Each stands in
# signoff/pending under its dropped key, which `omniarc-scan dropped` checks.
set arcs {
    {tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational !A1&A2
        {signoff arcs between points at commit 632ce54: cell_fall -5.9 %, 37.71 ps against 40.08 ps at slew 2.041 ns and load 2.4 fF, against 2 ps}}
}

# Each row gives a grid corner whose model misses and the miss that
# `signoff` measured. `omniarc-scan grid` leaves these corners out of
# signoff/omniarc-grid.toml, and each stands in signoff/pending.
set corners {
    {tt_1p50V_m40C {1 of 305 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 delay/TE_B-Z~neg/rise at +6.5 %}}
    {tt_0p60V_m40C {2 of 305 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 slew/TE_B-Z~neg/rise at -7.3 %}}
    {tt_0p55V_m40C {1 of 318 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 slew/TE_B-Z~neg/rise/between at -6.7 %}}
    {tt_0p50V_m40C {2 of 305 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 slew/TE_B-Z~neg/rise at -5.8 %}}
    {tt_0p45V_m40C {1 of 305 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_buf_8 slew/A-X/rise/between at +5.8 %}}
    {tt_0p30V_m40C {2 of 306 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 slew/TE_B-Z~neg/rise/between at -7.0 %}}
    {tt_0p45V_25C {1 of 304 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_mux2_1 slew/A0-X@!A1&!S/rise/between at +5.0 %}}
    {tt_0p40V_25C {1 of 311 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_buf_8 slew/A-X/rise/between at +5.6 %}}
    {tt_0p35V_25C {5 of 305 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 slew/TE_B-Z~neg/rise at -7.1 %}}
    {tt_0p50V_125C {1 of 310 arcs items fail in the signoff run of signoff/omniarc-grid.toml on the libraries of commit cb62b0c; the worst is sg13g2_ebufn_2 slew/TE_B-Z~neg/rise at -7.1 %}}
}

# Each range row gives the corner, the cell and the input pin whose slews a
# library bounds, the last slew in ns at a slew factor of 1 that the pin's
# timing groups keep, and the miss beyond it. The slew must be a point of
# the corner's combinational axis. The library cuts every timing group from
# the pin there and writes the slew as the pin's max_transition.
set ranges {
    {tt_0p26V_m40C sg13g2_inv_1 A 1.263
        {axis study of tt_0p26V_m40C: holds within 0.8 of the bound to 1.263 ns at a slew factor of 1; beyond, cell_rise between points at slew 351.8 us and 1.7 fF interpolates -567.1 ns against -188.1 ns in the direct run, 40.3 times the bound of 5 % or 2 ps, where the delay changes sign}}
    {tt_0p26V_m40C sg13g2_nand2_1 A 1.8852
        {axis study of tt_0p26V_m40C: holds within 0.8 of the bound to 1.8852 ns at a slew factor of 1; beyond, cell_rise between points at slew 401.7 us and 1.7 fF interpolates 391.9 ns against 585.3 ns in the direct run (-33.0 %), 6.61 times the bound of 5 % or 2 ps, where the delay changes sign}}
    {tt_0p26V_m40C sg13g2_a21oi_1 B1 1.8852
        {axis study of tt_0p26V_m40C: every group from B1 holds within 0.8 of the bound to 1.8852 ns at a slew factor of 1; beyond, cell_rise of the group when "!A1&!A2" between points at slew 351.8 us and 1.0 fF interpolates 504.4 ns against 623.2 ns in the direct run (-19.1 %), 3.81 times the bound of 5 % or 2 ps, where the delay changes sign}}
    {tt_0p26V_m40C sg13g2_ebufn_2 TE_B 0.0381
        {axis study of tt_0p26V_m40C: the three_state_disable group holds within 0.8 of the bound to 0.06735 ns at a slew factor of 1, past the enable range of TE_B at 0.0381 ns; beyond, cell_fall between points at slew 13.13 us and 2.0 fF interpolates 15.07 ns against -4.00 ns in the direct run, 95.3 times the bound of 5 % or 2 ps, where the delay changes sign}}
}
