# ------------------------------------------------------------------------------
# reader_expected.tcl  Functions of the eight cells, read from the netlists
# ------------------------------------------------------------------------------

# Each output maps to its function and its three_state condition, both
# compared by truth table over the cell's inputs in port order.
set reader_expected {
    sg13g2_a21oi_1  {inputs {A1 A2 B1} outputs {Y {function {!((A1&A2)|B1)}        three_state {}}}}
    sg13g2_nand3b_1 {inputs {A_N B C}  outputs {Y {function {!(!A_N&B&C)}          three_state {}}}}
    sg13g2_buf_8    {inputs {A}        outputs {X {function {A}                    three_state {}}}}
    sg13g2_inv_1    {inputs {A}        outputs {Y {function {!A}                   three_state {}}}}
    sg13g2_nand2_1  {inputs {A B}      outputs {Y {function {!(A&B)}               three_state {}}}}
    sg13g2_xnor2_1  {inputs {A B}      outputs {Y {function {!(A^B)}               three_state {}}}}
    sg13g2_mux2_1   {inputs {A0 A1 S}  outputs {X {function {(A0&!S)|(A1&S)}       three_state {}}}}
    sg13g2_ebufn_2  {inputs {A TE_B}   outputs {Z {function {A}                    three_state {TE_B}}}}
}
