# ------------------------------------------------------------------------------
# chain.tcl  Side values, routes, drive and load of the timed chain
# ------------------------------------------------------------------------------

# Side inputs of designs/chain6.v. Each value sensitises its stage, and
# a21oi, mux2 and xnor2 are timed through a group with a when:
#   u1 B1 to Y    when "A1&!A2", and when "!A1&!A2" in case a1_low
#   u2 A0 to X    when "!A1&!S"
#   u3 A to Y     when "!B"
set sides {
    a21_a1    1
    a21_a2    0
    mux_a1    0
    mux_s     0
    xnor_b    0
    nand_a_n  0
    nand_c    1
    ebuf_te_b 0
}

# Cases of the side inputs, each timed in its own ngspice run and in every
# set-up. A case's values replace those of sides.
set cases {
    a1_high {}
    a1_low  {a21_a1 0}
}

# OpenSTA set-ups of the path, each judged against the one ngspice run.
# Every side input is held by set_case_analysis alone, except those that a
# set-up times: these are driven like port in, with the same ramp, so that
# OpenSTA takes the slews of their arcs as a design that uses them would.
# ngspice holds every side input at its value in either set-up.
set setups {
    held    {}
    enable  {ebuf_te_b}
}

# Route of each net of the path: lengths in um on Metal2 and Metal3 at the
# minimum width, and the number of Via1 and Via2 cuts from the pins up to
# Metal3 and back. designs/chain6.spef is written from these by
# omniarc-scan spef.
set routes {
    in   {metal2 20  metal3 0   via1 2 via2 0}
    n1   {metal2 8   metal3 15  via1 2 via2 2}
    n2   {metal2 12  metal3 30  via1 2 via2 2}
    n3   {metal2 6   metal3 10  via1 2 via2 2}
    n4   {metal2 15  metal3 45  via1 2 via2 2}
    n5   {metal2 10  metal3 25  via1 2 via2 2}
    out  {metal2 25  metal3 60  via1 2 via2 2}
}

# Input edge and output load: a straight ramp of this 20 % to 80 % time
# at port in, and this capacitance on port out.
set input_slew 0.1
set output_load 0.02
