# ------------------------------------------------------------------------------
# boolean.test  Minimisation and expression strings
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace import omniarc::boolean::*

# ------------------------------------------------------------------------------
# Minimisation
# ------------------------------------------------------------------------------

test boolean-1.1 {every minterm gives the full cube and the constant 1} -body {
    set cubes [minimise {0 1 2 3} {} {A B}]
    list $cubes [liberty $cubes {A B}]
} -result {-- 1}

test boolean-1.2 {no minterm gives no cube and the constant 0} -body {
    set cubes [minimise {} {1 2} {A B}]
    list $cubes [liberty $cubes {A B}]
} -result {{} 0}

test boolean-1.3 {a don't-care widens the cube, without it the minterm stays} -body {
    list [minimise {1} {3} {A B}] [minimise {1} {} {A B}]
} -result {-1 01}

test boolean-1.4 {a cyclic function gets three cubes whatever the minterm order} -body {
    list [minimise {0 1 2 5 6 7} {} {A B C}] [minimise {7 6 5 2 1 0} {} {A B C}]
} -result {{11- 0-0 -01} {11- 0-0 -01}}

test boolean-1.5 {a cover that is not minimal is beaten (consensus term left out)} -body {
    minimise {3 4 6 7} {} {A0 A1 S}
} -result {1-0 -11}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

test boolean-2.1 {liberty: the complemented form where it is shorter} -body {
    list [liberty [minimise {0 1 2} {} {A B}] {A B}] \
        [liberty [minimise {0 2 4} {} {A1 A2 B1}] {A1 A2 B1}]
} -result {!(A&B) !((A1&A2)|B1)}

test boolean-2.2 {liberty: the plain form where it is shorter or equal} -body {
    list [liberty [minimise {0} {} {A}] {A}] [liberty [minimise {3 4 6 7} {} {A0 A1 S}] {A0 A1 S}]
} -result {!A (A0&!S)|(A1&S)}

test boolean-2.3 {liberty: ^ only for an exclusive or of exactly two variables} -body {
    list [liberty [minimise {1 2} {} {A B}] {A B}] \
        [liberty [minimise {0 3} {} {A B}] {A B}] \
        [liberty [minimise {1 2 4 7} {} {A B C}] {A B C}]
} -result {A^B !(A^B) (A&B&C)|(A&!B&!C)|(!A&B&!C)|(!A&!B&C)}

test boolean-2.4 {verilog_cond of one vector} -body {
    verilog_cond {A1 1 A2 0}
} -result {A1 == 1'b1 && A2 == 1'b0}

test boolean-2.5 {verilog of several cubes puts each term in parentheses} -body {
    list [verilog {1-} {A B}] [verilog {11 00} {A B}]
} -result {{A == 1'b1} {(A == 1'b1 && B == 1'b1) || (A == 1'b0 && B == 1'b0)}}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test boolean-3.1 {truth table in vector order, first variable most significant} -body {
    truth_table {A&!B} {A B}
} -result {0 0 1 0}

test boolean-3.2 {equivalent forms with every operator} -body {
    list [equivalent {!(A&B)} {A'+B'} {A B}] [equivalent {(!S*A0)+(S*A1)} {(A0&!S)|(A1&S)} {A0 A1 S}] \
        [equivalent {!(A^B)} {(A&B)|(!A&!B)} {A B}]
} -result {1 1 1}

test boolean-3.3 {different functions are not equivalent, in both orders} -body {
    list [equivalent {A&B} {A|B} {A B}] [equivalent {A|B} {A&B} {A B}]
} -result {0 0}

test boolean-3.4 {& binds tighter than |, ^ tighter than &} -body {
    list [equivalent {A|B&C} {A|(B&C)} {A B C}] [equivalent {A&B^C} {A&(B^C)} {A B C}]
} -result {1 1}

test boolean-3.5 {unclosed parenthesis fails} -body {
    parse {A&(B}
} -returnCodes error -result {OMNIARC-131 expression 'A&(B': missing ')'}

test boolean-3.6 {two operands without an operator fail} -body {
    parse {A B}
} -returnCodes error -result {OMNIARC-131 expression 'A B': unexpected 'B'}

test boolean-3.7 {a doubled operator and an empty text fail} -body {
    list [catch {parse {A&&B}} message] $message [catch {parse {}} message] $message
} -result {1 {OMNIARC-131 expression 'A&&B': unexpected '&'} 1 {OMNIARC-131 expression '': unexpected 'end of text'}}

test boolean-3.8 {a name outside the variables fails} -body {
    truth_table {A&Q} {A B}
} -returnCodes error -result {OMNIARC-132 expression 'A&Q': Q is not one of A, B}

test boolean-9.1 {the names of an expression, once each in their order, and only those among the given} -body {
    list [omniarc::boolean::names "!(A&B)|(A&!C1)"] [omniarc::boolean::names "!(A&B)|(A&!C1)" {C1 B TE_B}] \
         [omniarc::boolean::names "" {A}]
} -result {{A B C1} {B C1} {}}

cleanupTests
