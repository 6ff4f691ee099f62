Design review table
===================

1 Purpose
---------

This table follows each finding of the design review of the architecture, each case of the second review of the plan, each finding of the second round of the design review and each finding of the project's benches, to the part of omniarc-scan that answers it. A finding whose part is not built yet says so, and its case stands in signoff/pending under the key given in the last column.

2 Findings of the design review
-------------------------------

The first review listed fourteen findings, R1 to R14. The table gives the failing case in short, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test, run or pending key
   * - R1
     - high
     - Scaled libraries for all eight cells at three off-grid points need about 30 grid corners, far beyond the CI budget.
     - Scaling gets its own configuration with sg13g2_nand2_1 at two points. Not built yet. CI at one corner took 23.7 minutes on two cores (reports/performance.md, run B).
     - spec:config:omniarc-scaled
   * - R2
     - high
     - One slew axis for every corner would need about 26 points to cover 850 us transitions at 0.22 V.
     - Each corner's slew axis is the template times a slew factor, 1 at the kit's corners. At other corners `omniarc-scan vmin` measures it against the library of tt_1p20V_25C and records it in config/grid.tcl (the omniarc-scan method, section 11). The grid's bottom at -40 C, tt_0p26V_m40C since the three-state repair, is built in CI and judged by `signoff` through signoff/omniarc.toml on its scaled slew axis.
     - tests/factor.test (factor and hand calculation at tt_1p20V_m40C, tt_1p20V_125C and tt_0p26V_m40C), tests/corner.test, `signoff` arcs at tt_0p26V_m40C in signoff/omniarc.toml
   * - R3
     - high
     - Logarithmic interpolation met negative delays, and a stop time was taken from a negative delay.
     - The window of the next point counts a negative delay as zero (templates/point.sp). Interpolation is not built yet.
     - spec:step:scale
   * - R4
     - high
     - A quadratic in temperature missed 75 C at 0.30 V by 8 %.
     - Monotone cubic in 1/T and a 75 C row at 0.45 V and below. Not built yet.
     - spec:step:scale
   * - R5
     - medium
     - A relative-window bisection put the lowest supply near 0.38 V where cells work to 0.22 V.
     - Steps of 50 mV with windows grown five times from the last passing step, then bisection to 10 mV (the omniarc-scan method, section 16). The search finds 0.15 V at -40 C, 0.17 V at 25 C and 0.22 V at 125 C.
     - tests/vmin.test, `make vmin` in CI at -40 C
   * - R6
     - high
     - sg13g2_ebufn_2 came out non_unate with a "when A" enable group and no TE_B capacitance.
     - The arc finder gives one three_state_enable and one three_state_disable group from TE_B, and an enable counts as sensitising. A disable point confirms by a move towards the opposite rail.
     - tests/arcs.test (arcs-3.2), tests/three_state.test, `signoff` liberty and arcs on sg13g2_ebufn_2 in signoff/omniarc.toml
   * - R7
     - high
     - A doubled B1 PMOS length planted in the reader never reached ngspice.
     - The reader writes build/netlists/CORNER/CELL.sp, decks include it, and the cache key hashes it.
     - tests/spice.test (written netlist equals the kit's), fault a21oi_b1_length in signoff/omniarc.toml
   * - R8
     - high
     - A flipped xnor2 sense was dropped as a pending cell, so CI passed without catching it.
     - At a kit corner a failed confirmation stops the build (omniarc::build::library). The xnor2 fault and the dropped-list check come with sg13g2_xnor2_1.
     - tests/build.test (confirmation refusals), spec:fault:xnor2-sense, spec:check:dropped-list
   * - R9
     - high
     - A 1 MOhm pull on Z set the enabled ebufn_2 level to 0.80 VDD at 0.45 V and -40 C.
     - Z is precharged with the driver off and no pull for an enable arc. The precharge is an ideal switch that opens before the edge, because .ic sets one level for a whole session and the enable point needs both.
     - tests/three_state.test (enabled DC level within 1 % at tt_1p20V_25C and tt_0p45V_m40C)
   * - R10
     - medium
     - The iso chain was to be simulated on unshifted netlists.
     - The chain deck includes the written netlists of the corner, from which its library was built. The iso chain comes with the iso library.
     - `omniarc-scan chain` in `make test`, spec:step:iso
   * - R11
     - medium
     - OpenSTA keeps default arcs beside conditional ones.
     - sta/chain.tcl sets sta_cond_default_arcs_enabled to 0 and holds the side inputs by set_case_analysis, so the path is timed through the when groups that its side values allow.
     - `omniarc-scan chain` in `make test` (the omniarc-scan method, section 14)
   * - R12
     - low
     - A 0 V series source moved a delay in the sixth digit between two decks.
     - Both instances in one deck. Not built yet.
     - spec:step:iso
   * - R13
     - low
     - The cache key left out the .spiceinit and the OSDI binaries.
     - Both are hashed into the key (omniarc::ngspice::cache_key).
     - tests/ngspice.test (a changed .spiceinit misses the cache)
   * - R14
     - low
     - The rise and fall gap of sg13g2_buf_8 is 7.2 % at the middle point and 1.3 % elsewhere, so a swap is caught only where the checked point has a gap.
     - The fault names the check that fails on a measured value.
     - fault buf8_rise_fall_swap in signoff/omniarc.toml

3 Cases of the second review
----------------------------

The second review of the plan gave four cases, found by reading. Each is entered here with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - rule now in force
     - state
   * - 1
     - Taking cell_rise of a three_state_disable group from the data value that drives 1 writes the 1-to-Z delay where Liberty expects 0 to Z.
     - For three_state_disable, cell_rise and rise_transition come from the data value that drives 0, and cell_fall and fall_transition from the value that drives 1. The enable group keeps the rule of the architecture.
     - Fixed in the arc finder (omniarc::arcs::find) and held by tests/arcs.test (arcs-3.2) and tests/three_state.test.
   * - 2
     - A lowest supply found with ideal input levels can pass cells that fail when driven by the degraded levels of other cells.
     - The DC test of the lowest-supply search drives inputs with the worst high and low output levels of the library at that supply, repeated until the levels converge, and every output must stay within 10 % of its rail.
     - Built in `omniarc-scan vmin` (the omniarc-scan method, section 16). The case exists in the kit. At 0.217 V and 125 C sg13g2_a21oi_1 and sg13g2_nand3b_1 pass with ideal levels and fail with the degraded levels of the second round, which tests/vmin.test holds.
   * - 3
     - No single pull resistor times the disable arc from 1.20 V down to 0.20 V.
     - The pull is sized for each corner and data value from the driver's measured on-current, the driven output must be within 1 % of its rail before the disable edge, and the pull used is recorded.
     - Fixed in templates/disable.sp, which sizes the pull at 100 times the supply over the driver's short-circuit current. The pulls are written into each library's header comment, and tests/three_state.test compares one disable point with an independent deck.
   * - 4
     - Scaled delays near zero cannot meet 5 % or 2 ps when half the ramp is far larger than the delay.
     - `scale` simulates directly every entry whose interpolated delay is small against the input ramp, and interpolates the others under the same bound.
     - Not built yet. The rule stands in the omniarc-scan method, section 18, and the case is listed as spec:review2:scale-small-delays.

4 Findings of the second round
------------------------------

The second round of the design review, after the first release, gave six findings, R15 to R20. The table gives each with what was built, and the test, run or pending key that covers it. A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test, run or pending key
   * - R15
     - high
     - Axes studied at tt_1p20V_25C alone can miss at the grid's bottom, where the 2 ps floor vanishes and delays cross zero inside a slew interval, and points added at every corner alike had no limit.
     - The study takes any list of corners, each on its own slew factor, with the cap of 20 points an axis, and a study that needs more fails and names the group and corner. Over tt_0p40V_m40C and the bottoms it fails, at tt_0p22V_125C and, without that corner, at tt_0p22V_m40C (the omniarc-scan method, section 7). tt_0p26V_m40C has axes of its own (P2), and every other library keeps the axes studied at tt_1p20V_25C and tt_1p50V_25C.
     - tests/axes.test and tests/study.test (the cap on either axis, the choice over corners), reports/axes.md, spec:review:R15
   * - R16
     - high
     - A scaled configuration of sg13g2_nand2_1 alone has no inverter for the mapping, and a slew factor from a one-cell library gives other axes than the release.
     - The scaled configuration is to list sg13g2_inv_1 and sg13g2_nand2_1, with factors fixed in config/grid.tcl. Not built yet.
     - spec:config:omniarc-scaled
   * - R17
     - wrong
     - The reviewer costed studied axes at 0.73 of the first release's points.
     - No change. The studied axes hold 9 x 10 combinational and 18 x 20 enable points against 13 x 15 and 17 x 43, and the cost of one library is measured.
     - reports/axes.md, reports/performance.md
   * - R18
     - medium
     - In the 1-to-Z disable of sg13g2_ebufn_2 the supply feeds the pull through the driver, and that energy would be charged to TE_B.
     - The pull sits on its own source, vpull, in every tables deck. The disabling energy of TE_B comes from the enable points, which have no pull, and the disable points give no energy (the omniarc-scan method, section 10).
     - tests/power.test (the TE_B disabling energy of sg13g2_ebufn_2 against a separate deck)
   * - R19
     - medium
     - At 0.22 V and 125 C the two static states around an edge leak very differently, so one leakage figure over the window can exceed the internal energy.
     - The static currents of the states before and after the edge are subtracted each on its own side of the output's 50 % crossing (the omniarc-scan method, section 10). They are the DC currents of the two states, because the current at the end of a window still carries the edge's tail. At tt_0p22V_125C, in the grid before the three-state repair, the fall_power of sg13g2_nand2_1 from B, whose two states leak 0.378 nA and 2.680 nA, lay within 0.1 % of a separate deck. At the present bottom at 125 C, tt_0p48V_125C, the two states leak 0.546 nA and 3.37 nA, and the figure, now negative, lies within 0.6 % of the separate deck, while either current over the whole window, or the two swapped, moves it by 55 % or more.
     - tests/energy.test (unequal static currents in both orders), tests/power.test, tests/energy_bottom.test
   * - R20
     - medium
     - The project's own probes compared tables with direct runs between grid points, which `signoff` arcs judges.
     - The probes and `omniarc-scan between` are gone, and the axis study places the points.
     - reports/axes.md, `signoff` arcs in signoff/omniarc.toml

5 Findings of the third round
-----------------------------

The third round of the design review, after the whole grid was built and judged at commit cb62b0c, gave five findings, R21 to R25. The table gives the three that the three-state repair answers, R21, R22 and R25, each with what was built and the test, run or pending key that covers it. R23 and R24 belong to the ranges and jointly studied points of the corners below 0.60 V, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test, run or pending key
   * - R21
     - high
     - 151 of the 179 failed grid items are enable items of sg13g2_ebufn_2, where a floating Z leaves its rail by leakage before the enable's 50 % point, so both benches time leakage at long slews.
     - An enable entry is defined only where the floating output stays within 1 % of its rail for one and a half ramps of its slew, for both data values. The enable axis of each corner ends at the last such slew, which the library writes as max_transition on the enable pin, and a cell whose first slew fails is dropped at that corner and listed with its drift (the omniarc-scan method, section 9).
     - tests/three_state_range.test (the limit just within and past 1 %, the smaller range of two data values in both orders, garbled drifts), tests/drift.test (the drift against a separate deck), `signoff` arcs at the corners of signoff/omniarc.toml
   * - R22
     - high
     - The disable pull of 100 times the supply over the short-circuit current needs an on-to-off current ratio of about a thousand, and the lowest-supply search left the three-state arcs out.
     - The pull is sized from the driver's on current 0.8 % of the swing from its rail, and the arc switches only where the off current at the far threshold is at most a twentieth of the pull's current there. The lowest-supply search confirms every arc with these rules, gives the lowest supply of each cell alone, and ends the grid of each temperature at that of the configured list (the omniarc-scan method, sections 9 and 16).
     - tests/three_state_range.test (the currents just inside and past the limit, both data values in both orders), tests/disable_bottom.test (the disable point's transition at the grid's bottom at -40 C against the pull and the load by hand), tests/vmin.test (the list without sg13g2_ebufn_2 reaches lower), reports/grid.md section 6
   * - R25
     - medium
     - The energy of sg13g2_ebufn_2 A missed `signoff`'s factor of 1.35 at tt_0p50V_m40C and tt_0p35V_125C, and the only own energy check was one point of sg13g2_inv_1.
     - The failing item is the passive energy of A with Z floating. Its step was a twentieth of a window of a thousand ramps or more, and it is now bounded at five ramps as well (the omniarc-scan method, section 10).
     - tests/energy_three_state.test (both corners within 2 % of a deck that takes each state's static current from its own operating point)

6 Findings of the project's benches
-----------------------------------

The project's own benches found the faults in the following table after the third round. It gives what was built and the test, command or report that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test, run or pending key
   * - P1
     - high
     - OpenSTA took the disable pull's transition as the slew of Z, and the chain missed 10 % by up to +210 %.
     - The disable group writes scalar zero transitions.
     - `omniarc-scan chain`, held and enable set-ups, tests/three_state.test
   * - P2
     - high
     - tt_0p26V_m40C missed 5 % or 2 ps between grid points, by 3.63 times at commit 3f28df3.
     - Axes of its own, studied with rounds between points.
     - tests/study_bottom.test, reports/axes_tt_0p26V_m40C.md
   * - P3
     - high
     - At tt_0p26V_m40C sg13g2_inv_1 and sg13g2_nand2_1 A kept no arc, and a mapped counter went untimed through them.
     - Slew ranges bound the five groups by max_transition. A cell untimed from a used input leaves the library.
     - `omniarc-scan map`, chain case a1_low, tests/omitted.test
   * - P4
     - medium
     - Short paths that drive four gate inputs read +10.0 % to +12.5 % slow in OpenSTA, once the merged slews of disabled groups are set aside.
     - A bench of short and seven-stage paths. The short paths take 15 %, with the measured reason.
     - `omniarc-scan paths`, tests/paths.test
