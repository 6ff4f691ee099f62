# ------------------------------------------------------------------------------
# between.tcl  Probes between the table points of each library
# ------------------------------------------------------------------------------

# Every slew and load lies strictly between two points of the present axes,
# and the check refuses a probe that a refined axis puts on a point, so a
# change of the axes needs this list moved with it.
set probes {
    {
        cell        sg13g2_ebufn_2
        related_pin TE_B
        timing_type three_state_enable
        when        ""
        kind        cell_rise
        slew        2.04075
        load        0.0027
        reason      "enable delay crosses zero in the first enable load interval"
    }
    {
        cell        sg13g2_ebufn_2
        related_pin TE_B
        timing_type three_state_enable
        when        ""
        kind        cell_rise
        slew        2.04075
        load        0.0041
        reason      "enable delay just past its zero crossing"
    }
    {
        cell        sg13g2_xnor2_1
        related_pin A
        timing_type combinational
        when        ""
        kind        rise_transition
        slew        0.0381
        load        0.0094
        reason      "slowest of the two side vectors changes"
    }
    {
        cell        sg13g2_a21oi_1
        related_pin B1
        timing_type combinational
        when        ""
        kind        cell_fall
        slew        0.4072
        load        0.0038
        reason      "halved shipped axes left 6 % here"
    }
    {
        cell        sg13g2_buf_8
        related_pin A
        timing_type combinational
        when        ""
        kind        fall_transition
        slew        2.1963
        load        0.2184
        reason      "the shipped grid left 38 % in this slew interval"
    }
}
