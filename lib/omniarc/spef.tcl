# ------------------------------------------------------------------------------
# spef.tcl  Wire parasitics of the timed chain as SPEF
# ------------------------------------------------------------------------------

namespace eval omniarc::spef {
    variable route_layers {
        metal2 Metal2
        metal3 Metal3
        via1   Via1
        via2   Via2
    }
    variable sections 2
    variable design   chain6
    variable tech_lef {libs.ref sg13g2_stdcell lef sg13g2_tech.lef}
    variable figures {
        ROUTING {width rpersq cpersqdist edgecapacitance}
        CUT     {resistance}
    }
}

# ------------------------------------------------------------------------------
# LEF layers
# ------------------------------------------------------------------------------

# Figures keep the LEF units: um for WIDTH, ohm a square for RPERSQ, pF a
# square um for CPERSQDIST, pF a um of edge for EDGECAPACITANCE and ohm a
# cut for the RESISTANCE of a cut layer.
proc omniarc::spef::layers {lef_path names} {
    variable figures
    set file [file tail $lef_path]
    if {![file readable $lef_path]} {
        error "OMNIARC-910 $file: file not found or not readable"
    }
    set channel [open $lef_path r]
    set lines [split [::read $channel] \n]
    close $channel
    set lines [lmap line $lines {regsub {#.*} $line {}}]

    set result {}
    foreach name $names {
        # A LAYER line without a semicolon opens a layer block. Via blocks
        # and property definitions also start statements with LAYER, but
        # end them with one.
        set start [lsearch -regexp $lines "^\\s*LAYER\\s+[Quote $name]\\s*\$"]
        if {$start < 0} {
            error "OMNIARC-911 $file: layer $name not found"
        }
        set end [lsearch -start $start -regexp $lines "^\\s*END\\s+[Quote $name]\\s*\$"]
        if {$end < 0} {
            error "OMNIARC-912 $file line [expr {$start + 1}]: layer $name is not closed"
        }

        # statements of the block
        # The rows of a SPACINGTABLE begin with WIDTH, so the block is cut at
        # semicolons and not at line ends.
        set found {}
        set words {}
        for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
            foreach word [regexp -all -inline {[^\s;]+|;} [lindex $lines $index]] {
                if {$word ne ";"} {
                    lappend words $word
                    continue
                }
                set number [expr {$index + 1}]
                switch -- [lindex $words 0] {
                    TYPE            {dict set found type [list [lindex $words 1] $number]}
                    WIDTH           {dict set found width [Figure $words 1 2 $number]}
                    EDGECAPACITANCE {dict set found edgecapacitance [Figure $words 1 2 $number]}
                    CAPACITANCE {
                        if {[lindex $words 1] eq "CPERSQDIST"} {
                            dict set found cpersqdist [Figure $words 2 3 $number]
                        }
                    }
                    RESISTANCE {
                        if {[lindex $words 1] eq "RPERSQ"} {
                            dict set found rpersq [Figure $words 2 3 $number]
                        } else {
                            dict set found resistance [Figure $words 1 2 $number]
                        }
                    }
                }
                set words {}
            }
        }

        # figures of its type
        if {![dict exists $found type]} {
            error "OMNIARC-913 $file line [expr {$start + 1}]: layer $name has no TYPE"
        }
        lassign [dict get $found type] type number
        if {![dict exists $figures $type]} {
            error "OMNIARC-913 $file line $number: layer $name is of TYPE $type, neither ROUTING nor CUT"
        }
        set layer [dict create type [string tolower $type]]
        foreach figure [dict get $figures $type] {
            if {![dict exists $found $figure]} {
                error "OMNIARC-914 $file line [expr {$start + 1}]: layer $name has no [Keyword $figure]"
            }
            lassign [dict get $found $figure] value number
            if {$value eq ""} {
                error "OMNIARC-915 $file line $number: unparsed [Keyword $figure] of layer $name"
            }
            dict set layer $figure $value
        }
        dict set result $name $layer
    }
    return $result
}

# The value at position index of a statement that must hold count words,
# with its line, or an empty value when it is no positive number.
proc omniarc::spef::Figure {words index count number} {
    set value [lindex $words $index]
    if {[llength $words] != $count || ![string is double -strict $value] || $value <= 0} {
        return [list "" $number]
    }
    return [list $value $number]
}

proc omniarc::spef::Keyword {figure} {
    dict get {
        width           WIDTH
        rpersq          {RESISTANCE RPERSQ}
        cpersqdist      {CAPACITANCE CPERSQDIST}
        edgecapacitance EDGECAPACITANCE
        resistance      RESISTANCE
    } $figure
}

proc omniarc::spef::Quote {text} {
    regsub -all {[][\\$^.*+?(){}|]} $text {\\&}
}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# Each net runs from its driver up through half of its Via1 and Via2 cuts,
# along half of its Metal2, along all of its Metal3, and down through the
# other halves to its load. The cuts at one end stand side by side.
# Segments are {layer ohm farad}, R and C in SI units.
proc omniarc::spef::net_rc {layers routes} {
    variable route_layers
    foreach layer [dict values $route_layers] {
        if {![dict exists $layers $layer]} {
            error "OMNIARC-919 layer $layer was not read from the LEF"
        }
    }
    set result {}
    dict for {net route} $routes {

        # route figures
        if {[catch {dict keys $route} keys] || [llength $route] % 2} {
            error "OMNIARC-916 net $net: route '$route' is not a dict"
        }
        foreach key [dict keys $route_layers] {
            if {$key ni $keys} {
                error "OMNIARC-916 net $net: route has no $key"
            }
        }
        foreach key $keys {
            if {![dict exists $route_layers $key]} {
                error "OMNIARC-916 net $net: route holds unknown layer $key"
            }
        }
        foreach key {metal2 metal3} {
            set value [dict get $route $key]
            if {![string is double -strict $value] || $value < 0} {
                error "OMNIARC-917 net $net: $key length '$value' is not a length in um"
            }
        }
        foreach key {via1 via2} {
            set value [dict get $route $key]
            if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value % 2} {
                error "OMNIARC-917 net $net: $key count '$value' is not an even number of cuts"
            }
        }
        if {([dict get $route metal3] > 0) != ([dict get $route via2] > 0)} {
            error "OMNIARC-918 net $net: Metal3 and Via2 come only together"
        }

        # segments from driver to load
        set wire2   [Wire $layers Metal2 [expr {[dict get $route metal2] / 2.0}]]
        set via1    [Via $layers Via1 [expr {[dict get $route via1] / 2}]]
        set via2    [Via $layers Via2 [expr {[dict get $route via2] / 2}]]
        if {[dict get $route metal3] > 0} {
            set up [concat $via1 $wire2 $via2]
            set wire3 [Wire $layers Metal3 [dict get $route metal3]]
            set segments [concat $up $wire3 [lreverse $up]]
        } else {
            set segments [concat $via1 [Wire $layers Metal2 [dict get $route metal2]] $via1]
        }
        if {[llength $segments] == 0} {
            error "OMNIARC-918 net $net: route holds no wire and no cut"
        }
        set resistance  0.0
        set capacitance 0.0
        foreach segment $segments {
            lassign $segment - ohm farad
            set resistance  [expr {$resistance + $ohm}]
            set capacitance [expr {$capacitance + $farad}]
        }
        dict set result $net [dict create \
            segments    $segments \
            resistance  $resistance \
            capacitance $capacitance]
    }
    return $result
}

# R = RPERSQ L / W and C = CPERSQDIST L W + 2 EDGECAPACITANCE L, in pF
# from the LEF and in F here.
proc omniarc::spef::Wire {layers layer length} {
    if {$length <= 0} {
        return {}
    }
    set figures [dict get $layers $layer]
    set width   [dict get $figures width]
    set ohm     [expr {[dict get $figures rpersq] * $length / $width}]
    set farad   [expr {([dict get $figures cpersqdist] * $length * $width
                        + [dict get $figures edgecapacitance] * 2.0 * $length) * 1e-12}]
    return [list [list $layer $ohm $farad]]
}

proc omniarc::spef::Via {layers layer cuts} {
    if {$cuts == 0} {
        return {}
    }
    set ohm [expr {double([dict get $layers $layer resistance]) / $cuts}]
    return [list [list $layer $ohm 0.0]]
}

# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

# A via is one resistor. A metal run is split into pi sections, each with
# its share of R in series and half its share of C at either end. The nodes
# between the driver and the load are net:1, net:2 and on.
proc omniarc::spef::network {net segments driver load} {
    variable sections

    # node after each section
    set nodes {}
    set count 0
    foreach segment $segments {
        set parts [expr {[lindex $segment 2] > 0 ? $sections : 1}]
        for {set part 0} {$part < $parts} {incr part} {
            lappend nodes $net:[incr count]
        }
    }
    set nodes [lreplace $nodes end end $load]

    # resistors and capacitors
    set node    $driver
    set caps    [dict create]
    set res     {}
    set section 0
    foreach segment $segments {
        lassign $segment layer ohm farad
        set parts [expr {$farad > 0 ? $sections : 1}]
        for {set part 0} {$part < $parts} {incr part} {
            set next [lindex $nodes $section]
            incr section
            lappend res [list $node $next [expr {$ohm / $parts}]]
            if {$farad > 0} {
                set half [expr {$farad / $parts / 2.0}]
                dict set caps $node [expr {[Get $caps $node] + $half}]
                dict set caps $next [expr {[Get $caps $next] + $half}]
            }
            set node $next
        }
    }

    set total 0.0
    dict for {name farad} $caps {
        set total [expr {$total + $farad}]
    }
    set caps [lmap {name farad} $caps {list $name $farad}]
    return [dict create total $total caps $caps res $res]
}

proc omniarc::spef::Get {dictionary key} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : 0.0}
}

# ------------------------------------------------------------------------------
# Netlist pins
# ------------------------------------------------------------------------------

# Pins of the path nets from a flat Verilog module of named connections.
# The path is a chain in the order of nets: the input port drives the
# first net, the output port loads the last, and on every other net the
# driver is the pin of the cell that loads the net before it. Each net
# gets {driver load}, each {name P|I direction cell}.
proc omniarc::spef::connections {verilog_path nets} {
    set file [file tail $verilog_path]
    if {![file readable $verilog_path]} {
        error "OMNIARC-920 $file: file not found or not readable"
    }
    set channel [open $verilog_path r]
    set text [::read $channel]
    close $channel
    regsub -all {//[^\n]*} $text {} text

    # ports and instances
    set name  {[A-Za-z_][A-Za-z0-9_]*}
    set pair  "\\.\\s*($name)\\s*\\(\\s*($name)\\s*\\)"
    set ports {}
    foreach {-> direction port} [regexp -all -inline "\\m(input|output)\\s+(?:wire\\s+)?($name)" $text] {
        dict set ports $port [dict get {input I output O} $direction]
    }
    set pins {}
    foreach {-> cell instance body} [regexp -all -inline \
            "\\m($name)\\s+($name)\\s*\\((\[^;\]*)\\)\\s*;" $text] {
        if {$cell eq "module"} {
            continue
        }
        set pairs [regexp -all -inline $pair $body]
        if {[llength $pairs] == 0 || [string trim [regsub -all $pair $body {}] " \t\n,"] ne ""} {
            error "OMNIARC-921 $file: instance $instance of $cell is not a list of named connections"
        }
        foreach {-> pin net} $pairs {
            dict lappend pins $net [list $instance $pin $cell]
        }
    }

    # driver and load of each net
    set result   {}
    set previous ""
    foreach net $nets {
        set drivers {}
        set loads   {}
        if {[dict exists $ports $net]} {
            set entry [list $net P [dict get $ports $net] ""]
            if {[dict get $ports $net] eq "I"} {
                lappend drivers $entry
            } else {
                lappend loads $entry
            }
        }
        foreach item [expr {[dict exists $pins $net] ? [dict get $pins $net] : {}}] {
            lassign $item instance pin cell
            if {$instance eq $previous} {
                lappend drivers [list $instance:$pin I O $cell]
            } else {
                lappend loads [list $instance:$pin I I $cell]
            }
        }
        if {[llength $drivers] != 1 || [llength $loads] != 1} {
            error "OMNIARC-922 $file: net $net has [llength $drivers] driving and [llength $loads] loading pins in the chain, not one of each"
        }
        set load [lindex $loads 0]
        dict set result $net [list [lindex $drivers 0] $load]
        set previous [lindex [split [lindex $load 0] :] 0]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# nets holds for each net total (F), conns {{name P|I direction cell}...},
# caps {{node F}...} and res {{node node ohm}...}, as read returns it.
proc omniarc::spef::text {nets design version comments} {
    set text ""
    foreach line $comments {
        append text [string trimright "// $line"] \n
    }
    append text \n
    append text "*SPEF \"IEEE 1481-1998\"\n"
    append text "*DESIGN \"$design\"\n"
    append text "*DATE \"not dated, so that the file is reproducible\"\n"
    append text "*VENDOR \"omniarc-scan\"\n"
    append text "*PROGRAM \"omniarc-scan spef\"\n"
    append text "*VERSION \"$version\"\n"
    append text "*DESIGN_FLOW \"MISSING_NETS\" \"NETLIST_TYPE_VERILOG\" \"PIN_CAP NONE\"\n"
    append text "*DIVIDER /\n"
    append text "*DELIMITER :\n"
    append text "*BUS_DELIMITER \[ \]\n"
    append text "*T_UNIT 1 NS\n"
    append text "*C_UNIT 1 FF\n"
    append text "*R_UNIT 1 OHM\n"
    append text "*L_UNIT 1 HENRY\n"

    # ports
    append text "\n*PORTS\n"
    set seen {}
    dict for {net entry} $nets {
        foreach conn [dict get $entry conns] {
            lassign $conn name kind direction
            if {$kind eq "P" && $name ni $seen} {
                lappend seen $name
                append text "$name $direction\n"
            }
        }
    }

    # nets
    dict for {net entry} $nets {
        append text "\n*D_NET $net [Number [dict get $entry total] 1e15]\n"
        append text "\n*CONN\n"
        foreach conn [dict get $entry conns] {
            lassign $conn name kind direction cell
            if {$kind eq "P"} {
                append text "*P $name $direction\n"
            } else {
                append text "*I $name $direction *D $cell\n"
            }
        }
        append text "\n*CAP\n"
        set index 0
        foreach cap [dict get $entry caps] {
            lassign $cap node farad
            append text "[incr index] $node [Number $farad 1e15]\n"
        }
        append text "\n*RES\n"
        set index 0
        foreach resistor [dict get $entry res] {
            lassign $resistor from to ohm
            append text "[incr index] $from $to [Number $ohm 1]\n"
        }
        append text "*END\n"
    }
    return $text
}

proc omniarc::spef::Number {value scale} {
    format %.9g [expr {$value * $scale}]
}

proc omniarc::spef::write {path nets design version comments} {
    omniarc::write_file $path [text $nets $design $version $comments]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Reads the SPEF that write gives, with ground capacitors only and no name
# map, back into its nets, with C in F and R in ohm.
proc omniarc::spef::read {path} {
    set file [file tail $path]
    if {![file readable $path]} {
        error "OMNIARC-930 $file: file not found or not readable"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set units   {C_UNIT {FF 1e-15 PF 1e-12} R_UNIT {OHM 1.0 KOHM 1e3}}
    set header  {}
    set nets    {}
    set section header
    set net     ""
    set number  0
    foreach line $lines {
        incr number
        regsub {//.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [lindex $words 0]
        set where "$file line $number"

        # sections
        switch -- $first {
            *SPEF - *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW -
            *DIVIDER - *DELIMITER - *BUS_DELIMITER - *T_UNIT - *L_UNIT {
                if {$section ne "header" || [llength $words] < 2} {
                    error "OMNIARC-931 $where: unparsed $first"
                }
                dict set header [string range $first 1 end] ""
                continue
            }
            *C_UNIT - *R_UNIT {
                set kind [string range $first 1 end]
                lassign $words - count unit
                if {$section ne "header" || [llength $words] != 3 || ![string is double -strict $count]
                        || ![dict exists $units $kind [string toupper $unit]]} {
                    error "OMNIARC-931 $where: unparsed $first"
                }
                dict set header $kind [expr {$count * [dict get $units $kind [string toupper $unit]]}]
                continue
            }
            *NAME_MAP {
                error "OMNIARC-931 $where: a name map is not read"
            }
            *PORTS {
                set section ports
                continue
            }
            *D_NET {
                if {$net ne ""} {
                    error "OMNIARC-932 $file: net $net has no *END"
                }
                if {[llength $words] != 3 || ![string is double -strict [lindex $words 2]]} {
                    error "OMNIARC-931 $where: unparsed *D_NET"
                }
                foreach kind {SPEF C_UNIT R_UNIT} {
                    if {![dict exists $header $kind]} {
                        error "OMNIARC-932 $file: no *$kind before the first *D_NET"
                    }
                }
                set net [lindex $words 1]
                if {[dict exists $nets $net]} {
                    error "OMNIARC-931 $where: net $net given twice"
                }
                set entry [dict create total [expr {[lindex $words 2] * [dict get $header C_UNIT]}]]
                set section net
                continue
            }
            *CONN - *CAP - *RES {
                if {$net eq ""} {
                    error "OMNIARC-931 $where: $first outside a *D_NET"
                }
                set key [dict get {*CONN conns *CAP caps *RES res} $first]
                if {[dict exists $entry $key]} {
                    error "OMNIARC-931 $where: $first given twice in net $net"
                }
                dict set entry $key {}
                set section $key
                continue
            }
            *END {
                if {$net eq ""} {
                    error "OMNIARC-931 $where: *END outside a *D_NET"
                }
                foreach key {conns caps res} {
                    if {![dict exists $entry $key]} {
                        error "OMNIARC-932 $file: net $net has no *[dict get {conns CONN caps CAP res RES} $key]"
                    }
                }
                dict set nets $net $entry
                set net ""
                set section done
                continue
            }
        }

        # lines of a section
        switch -- $section {
            ports {
                if {[llength $words] != 2 || [lindex $words 1] ni {I O B}} {
                    error "OMNIARC-931 $where: unparsed port"
                }
            }
            conns {
                lassign $words kind name direction marker cell
                set kind [string range $kind 1 end]
                if {!(($kind eq "P" && [llength $words] == 3)
                      || ($kind eq "I" && [llength $words] == 5 && $marker eq "*D"))
                        || $direction ni {I O B}} {
                    error "OMNIARC-931 $where: unparsed connection"
                }
                dict lappend entry conns [list $name $kind $direction [expr {$kind eq "I" ? $cell : ""}]]
            }
            caps {
                lassign $words index node value
                if {[llength $words] != 3 || ![string is integer -strict $index]
                        || ![string is double -strict $value]} {
                    error "OMNIARC-931 $where: unparsed ground capacitor"
                }
                dict lappend entry caps [list $node [expr {$value * [dict get $header C_UNIT]}]]
            }
            res {
                lassign $words index from to value
                if {[llength $words] != 4 || ![string is integer -strict $index]
                        || ![string is double -strict $value]} {
                    error "OMNIARC-931 $where: unparsed resistor"
                }
                dict lappend entry res [list $from $to [expr {$value * [dict get $header R_UNIT]}]]
            }
            default {
                error "OMNIARC-931 $where: unparsed line"
            }
        }
    }
    if {$net ne ""} {
        error "OMNIARC-932 $file: net $net has no *END"
    }
    if {[dict size $nets] == 0} {
        error "OMNIARC-932 $file: no *D_NET"
    }
    return $nets
}

# ------------------------------------------------------------------------------
# Timed chain
# ------------------------------------------------------------------------------

# Routes of config/chain.tcl, sourced in an interpreter of their own.
proc omniarc::spef::routes {config_path} {
    set child [interp create]
    set code [catch {
        $child eval [list source $config_path]
        $child eval {set routes}
    } routes]
    interp delete $child
    if {$code} {
        error "OMNIARC-923 [file tail $config_path]: no routes ($routes)"
    }
    return $routes
}

# designs/chain6.spef from the kit's technology LEF, the routes of
# config/chain.tcl and the pins of designs/chain6.v.
proc omniarc::spef::generate {path} {
    variable route_layers
    variable design
    variable tech_lef
    set lef     [file join [omniarc::corner::kit_root] {*}$tech_lef]
    set routes  [routes [file join $omniarc::top_dir config chain.tcl]]
    set verilog [file join $omniarc::top_dir designs $design.v]

    set rc    [net_rc [layers $lef [dict values $route_layers]] $routes]
    set conns [connections $verilog [dict keys $routes]]
    set nets  {}
    foreach net [dict keys $routes] {
        lassign [dict get $conns $net] driver load
        set shape [network $net [dict get $rc $net segments] [lindex $driver 0] [lindex $load 0]]
        dict set nets $net [dict create \
            total [dict get $shape total] \
            conns [dict get $conns $net] \
            caps  [dict get $shape caps] \
            res   [dict get $shape res]]
    }

    set rule [string repeat - 78]
    set comments [list \
        $rule \
        "$design.spef  Wire parasitics of the timed six-cell chain" \
        $rule \
        "" \
        "Generated by omniarc-scan spef from" \
        "\$PDK_ROOT/ihp-sg13g2/[join $tech_lef /]," \
        "config/chain.tcl and designs/$design.v. Do not edit this file. Change" \
        "the routes in config/chain.tcl and run omniarc-scan spef again."]
    write $path $nets $design [package present omniarc] $comments
    return $nets
}
