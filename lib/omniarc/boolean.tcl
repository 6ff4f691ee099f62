# ------------------------------------------------------------------------------
# boolean.tcl  Minimised covers and Liberty and Verilog expressions
# ------------------------------------------------------------------------------

# A cube is a string with one character a variable, first variable first:
# 1 for the variable, 0 for its complement and - where it does not appear.
# Minterm numbers count with the first variable as the most significant bit.
namespace eval omniarc::boolean {
    namespace export minimise liberty sop verilog_cond verilog parse truth_table equivalent
    variable search_limit 5000
}

# ------------------------------------------------------------------------------
# Minimisation
# ------------------------------------------------------------------------------

proc omniarc::boolean::minimise {minterms dontcares vars} {
    set count [llength $vars]
    if {[llength $minterms] == 0} {
        return {}
    }

    # prime implicants
    set cubes [lsort -unique [lmap term [concat $minterms $dontcares] {
        cube $term $count
    }]]
    set primes {}
    while {[llength $cubes] > 0} {
        set merged {}
        set used   {}
        foreach a $cubes {
            foreach b $cubes {
                if {[string compare $a $b] >= 0} continue
                set joined [merge $a $b]
                if {$joined ne ""} {
                    lappend merged $joined
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach a $cubes {
            if {![dict exists $used $a]} {
                lappend primes $a
            }
        }
        set cubes [lsort -unique $merged]
    }

    # greedy cover, then the smallest found from it
    variable search_limit
    variable steps $search_limit
    set order [lsort -command bigger_first $primes]
    set left  [lmap term [lsort -integer -unique $minterms] {cube $term $count}]
    set cover [greedy $left $order]
    return [lsort -decreasing [search $left $order {} $cover]]
}

proc omniarc::boolean::greedy {left primes} {
    set cover {}
    while {[llength $left] > 0} {
        set best  ""
        set score 0
        foreach prime $primes {
            set gain [llength [lmap term $left {
                if {![covers $prime $term]} continue
                set term
            }]]
            if {$gain > $score} {
                set best  $prime
                set score $gain
            }
        }
        lappend cover $best
        set left [lmap term $left {
            if {[covers $best $term]} continue
            set term
        }]
    }
    return $cover
}

proc omniarc::boolean::bigger_first {a b} {
    set difference [expr {[regexp -all -- - $b] - [regexp -all -- - $a]}]
    if {$difference != 0} {
        return $difference
    }
    return [string compare $a $b]
}

# Branch and bound over the primes that cover the first minterm left, after
# taking every prime that alone covers some minterm. The best cover has the
# fewest cubes, then the fewest literals; among equals the first found in
# the fixed prime order wins, so a function always gets the same cover.
# The search stops after search_limit steps with the best cover so far,
# because a random function of six inputs can take minutes to prove.
proc omniarc::boolean::search {left primes chosen best} {
    variable steps
    if {[incr steps -1] < 0} {
        return $best
    }

    # essential primes of what is left
    set useful [lmap prime $primes {
        if {[lsearch -exact [lmap term $left {covers $prime $term}] 1] < 0} continue
        set prime
    }]
    foreach term $left {
        set covering [lmap prime $useful {
            if {![covers $prime $term]} continue
            set prime
        }]
        if {[llength $covering] == 1 && [lindex $covering 0] ni $chosen} {
            lappend chosen [lindex $covering 0]
        }
    }
    set left [lmap term $left {
        if {[lsearch -exact [lmap prime $chosen {covers $prime $term}] 1] >= 0} continue
        set term
    }]

    # complete cover
    if {[llength $left] == 0} {
        if {[llength $chosen] < [llength $best]
            || ([llength $chosen] == [llength $best]
                && [literals $chosen] < [literals $best])} {
            return $chosen
        }
        return $best
    }

    # bound from the largest prime
    set most 1
    foreach prime $useful {
        set most [expr {max($most, 1 << [regexp -all -- - $prime])}]
    }
    set need [expr {[llength $chosen] + ([llength $left] + $most - 1) / $most}]
    if {$need > [llength $best]} {
        return $best
    }

    # branch
    set term [lindex $left 0]
    foreach prime $useful {
        if {![covers $prime $term]} continue
        set rest [lmap other $left {
            if {[covers $prime $other]} continue
            set other
        }]
        set best [search $rest $useful [linsert $chosen end $prime] $best]
    }
    return $best
}

proc omniarc::boolean::literals {cubes} {
    return [regexp -all {[01]} [join $cubes ""]]
}

proc omniarc::boolean::cube {term count} {
    set text ""
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        append text [expr {($term >> $bit) & 1}]
    }
    return $text
}

proc omniarc::boolean::merge {a b} {
    set differ -1
    for {set index 0} {$index < [string length $a]} {incr index} {
        set x [string index $a $index]
        set y [string index $b $index]
        if {$x eq $y} continue
        if {$x eq "-" || $y eq "-" || $differ >= 0} {
            return ""
        }
        set differ $index
    }
    return [string replace $a $differ $differ -]
}

proc omniarc::boolean::covers {cube term} {
    return [string match [string map {- ?} $cube] $term]
}

# ------------------------------------------------------------------------------
# Writing expressions
# ------------------------------------------------------------------------------

# Sum of products as written, the form used for when.
proc omniarc::boolean::sop {cubes vars} {
    if {[llength $cubes] == 0} {
        return 0
    }
    set terms {}
    foreach cube $cubes {
        set literals {}
        foreach c [split $cube ""] var $vars {
            if {$c eq "1"} {
                lappend literals $var
            } elseif {$c eq "0"} {
                lappend literals !$var
            }
        }
        if {[llength $literals] == 0} {
            return 1
        }
        set term [join $literals &]
        if {[llength $cubes] > 1 && [llength $literals] > 1} {
            set term ($term)
        }
        lappend terms $term
    }
    return [join $terms |]
}

# Function text: an exclusive or of two variables with ^, otherwise the sum
# of products of the function or, when it has fewer literals and negations,
# the negated sum of products of its complement.
proc omniarc::boolean::liberty {cubes vars} {
    set table [table $cubes [llength $vars]]
    set size  [llength $table]
    if {[lsearch -exact $table 1] < 0} {
        return 0
    }
    if {[lsearch -exact $table 0] < 0} {
        return 1
    }

    # exclusive or of two variables
    set support [lmap var $vars {
        if {![depends $table [lsearch -exact $vars $var] [llength $vars]]} continue
        set var
    }]
    if {[llength $support] == 2} {
        lassign $support a b
        if {[equivalent "$a^$b" [sop $cubes $vars] $vars]} {
            return "$a^$b"
        }
        if {[equivalent "!($a^$b)" [sop $cubes $vars] $vars]} {
            return "!($a^$b)"
        }
    }

    # plain or complemented
    set plain [sop $cubes $vars]
    set zeros [lsearch -all -exact $table 0]
    set negated "!([sop [minimise $zeros {} $vars] $vars])"
    if {[weight $negated] < [weight $plain]} {
        return $negated
    }
    return $plain
}

proc omniarc::boolean::weight {text} {
    return [expr {[regexp -all {[A-Za-z_][A-Za-z0-9_]*} $text] + [regexp -all ! $text]}]
}

proc omniarc::boolean::table {cubes count} {
    set table {}
    for {set term 0} {$term < (1 << $count)} {incr term} {
        set value 0
        foreach cube $cubes {
            if {[covers $cube [cube $term $count]]} {
                set value 1
            }
        }
        lappend table $value
    }
    return $table
}

proc omniarc::boolean::depends {table index count} {
    set bit [expr {1 << ($count - 1 - $index)}]
    for {set term 0} {$term < [llength $table]} {incr term} {
        if {[lindex $table $term] ne [lindex $table [expr {$term ^ $bit}]]} {
            return 1
        }
    }
    return 0
}

proc omniarc::boolean::verilog_cond {side} {
    return [join [lmap {var value} $side {string cat "$var == 1'b$value"}] " && "]
}

# Verilog condition of a cover, the form used for sdf_cond.
proc omniarc::boolean::verilog {cubes vars} {
    set terms {}
    foreach cube $cubes {
        set side {}
        foreach c [split $cube ""] var $vars {
            if {$c ne "-"} {
                lappend side $var $c
            }
        }
        lappend terms [verilog_cond $side]
    }
    if {[llength $terms] > 1} {
        set terms [lmap term $terms {string cat ( $term )}]
    }
    return [join $terms " || "]
}

# ------------------------------------------------------------------------------
# Reading expressions
# ------------------------------------------------------------------------------

# The names of an expression that are among the given ones, once each, in
# the order they first appear.
proc omniarc::boolean::names {text {among {}}} {
    set found {}
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$word ni $found && ([llength $among] == 0 || $word in $among)} {
            lappend found $word
        }
    }
    return $found
}

# The result is a Tcl expression over the array value(NAME). Precedence
# follows OpenSTA's Liberty reader: ' and ! bind first, then ^, then & and *,
# then | and +.
proc omniarc::boolean::parse {text} {
    variable tokens
    variable position 0
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
    set result [parse_or]
    if {$position != [llength $tokens]} {
        error "OMNIARC-131 expression '$text': unexpected '[lindex $tokens $position]'"
    }
    return $result
}

proc omniarc::boolean::parse_or {} {
    set result [parse_and]
    while {[next_is | +]} {
        set result "($result || [parse_and])"
    }
    return $result
}

proc omniarc::boolean::parse_and {} {
    set result [parse_xor]
    while {[next_is & *]} {
        set result "($result && [parse_xor])"
    }
    return $result
}

proc omniarc::boolean::parse_xor {} {
    set result [parse_unary]
    while {[next_is ^]} {
        set result "($result ^ [parse_unary])"
    }
    return $result
}

proc omniarc::boolean::parse_unary {} {
    variable tokens
    variable position
    if {[next_is !]} {
        return "(![parse_unary])"
    }
    set token [lindex $tokens $position]
    if {$position >= [llength $tokens]} {
        set token "end of text"
    }
    incr position
    if {$token eq "("} {
        set result [parse_or]
        if {![next_is )]} {
            error "OMNIARC-131 expression '[join $tokens ""]': missing ')'"
        }
    } elseif {$token in {0 1}} {
        set result $token
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        set result "\$value($token)"
    } else {
        error "OMNIARC-131 expression '[join $tokens ""]': unexpected '$token'"
    }
    while {[next_is ']} {
        set result "(!$result)"
    }
    return $result
}

proc omniarc::boolean::next_is {args} {
    variable tokens
    variable position
    if {[lindex $tokens $position] in $args && $position < [llength $tokens]} {
        incr position
        return 1
    }
    return 0
}

proc omniarc::boolean::truth_table {text vars} {
    set code [parse $text]
    foreach name [regexp -all -inline {\$value\(([^)]+)\)} $code] {
        if {[string match {$*} $name]} continue
        if {$name ni $vars} {
            error "OMNIARC-132 expression '$text': $name is not one of [join $vars {, }]"
        }
    }
    set count [llength $vars]
    set table {}
    for {set term 0} {$term < (1 << $count)} {incr term} {
        foreach var $vars bit [split [cube $term $count] ""] {
            set value($var) $bit
        }
        lappend table [expr $code]
    }
    return $table
}

proc omniarc::boolean::equivalent {first second vars} {
    return [expr {[truth_table $first $vars] eq [truth_table $second $vars]}]
}
