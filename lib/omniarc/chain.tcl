# ------------------------------------------------------------------------------
# chain.tcl  Timed chain in OpenSTA against ngspice
# ------------------------------------------------------------------------------

namespace eval omniarc::chain {
    variable design    chain6
    variable bound     0.10
    variable tries     7
    variable settle    0.02
}

# ------------------------------------------------------------------------------
# Configuration and netlist
# ------------------------------------------------------------------------------

# A list of names and values as a dict, each name once.
proc omniarc::chain::named {path items list item values} {
    if {[catch {llength $items} count] || $count == 0 || $count % 2} {
        error "OMNIARC-1105 $path: $list is no list of names and $values"
    }
    set result [dict create {*}$items]
    if {2 * [dict size $result] != $count} {
        error "OMNIARC-1105 $path: a $item is named twice"
    }
    return $result
}

proc omniarc::chain::config {{path ""}} {
    if {$path eq ""} {
        set path [file join $omniarc::top_dir config chain.tcl]
    }
    if {![file isfile $path]} {
        error "OMNIARC-1101 chain configuration missing: $path"
    }
    set config [apply {{path} {
        source $path
        dict create sides $sides routes $routes input_slew $input_slew output_load $output_load \
            cases $cases setups $setups
    }} $path]
    set cases [named $path [dict get $config cases] cases case "side values"]
    dict for {name values} $cases {
        if {[catch {dict size $values}]} {
            error "OMNIARC-1105 $path: case $name is no list of side inputs and values"
        }
        dict for {port value} $values {
            if {![dict exists [dict get $config sides] $port] || $value ni {0 1}} {
                error "OMNIARC-1105 $path: case $name sets $port to '$value', which is no side input at 0 or 1"
            }
        }
    }
    dict set config cases $cases
    set setups [named $path [dict get $config setups] setups set-up "timed side inputs"]
    dict set config setups $setups
    dict for {name timed} $setups {
        foreach port $timed {
            if {![dict exists [dict get $config sides] $port]} {
                error "OMNIARC-1105 $path: set-up $name times $port, which is no side input"
            }
        }
    }
    return $config
}

# Instances of a structural Verilog module, in their order, each
# {INSTANCE CELL {PIN NET ...}}.
proc omniarc::chain::instances {path} {
    if {![file isfile $path]} {
        error "OMNIARC-1102 netlist missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {//[^\n]*} $text {} text
    set instances {}
    foreach {-> cell name body} [regexp -all -inline {(sg13g2_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
        set pins {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $body] {
            lappend pins $pin $net
        }
        if {[llength $pins] == 0} {
            error "OMNIARC-1103 $path: instance $name has no named connection"
        }
        lappend instances [list $name $cell $pins]
    }
    if {[llength $instances] == 0} {
        error "OMNIARC-1103 $path: no instance of a kit cell"
    }
    return $instances
}

# SPICE node of a SPEF node: u1:B1 becomes u1_B1.
proc omniarc::chain::node {name} {
    return [string map {: _ / _} $name]
}

# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

# Both edges of the path from the JSON path reports that sta/chain.tcl
# prints between its marker lines. Each edge gives its path delay and the
# arrival and slew of every pin, in ns. The path ends at port to.
proc omniarc::chain::sta_paths {text {to out}} {
    package require json
    set result [dict create]
    foreach edge {rise fall} {
        if {![regexp "omniarc sta begin $edge\n(.*?)\nomniarc sta end $edge" $text -> body]} {
            error "OMNIARC-1111 OpenSTA report has no $edge path"
        }
        if {[catch {::json::json2dict $body} report]} {
            error "OMNIARC-1112 OpenSTA report of the $edge path is not JSON: [string range $body 0 80]"
        }
        if {[dict exists $report checks] && [llength [dict get $report checks]] == 0} {
            error "OMNIARC-1117 OpenSTA finds no path from in to $to for the $edge input edge"
        }
        if {![dict exists $report checks] || [llength [dict get $report checks]] != 1} {
            error "OMNIARC-1113 OpenSTA report of the $edge path holds no single path"
        }
        set points [dict get [lindex [dict get $report checks] 0] source_path]
        set pins {}
        foreach point $points {
            foreach key {pin arrival slew} {
                if {![dict exists $point $key]} {
                    error "OMNIARC-1113 OpenSTA $edge path: a point without $key"
                }
            }
            foreach key {arrival slew} {
                set value [dict get $point $key]
                if {![regexp $omniarc::decimal_re $value]} {
                    error "OMNIARC-1113 OpenSTA $edge path: $key '$value' is not a number"
                }
            }
            lappend pins [dict get $point pin] [list \
                [expr {[dict get $point arrival] * 1e9}] [expr {[dict get $point slew] * 1e9}]]
        }
        set last [lindex $pins end]
        dict set result $edge [dict create delay [lindex $last 0] pins $pins]
    }
    return $result
}

# The cell arcs of the path, as OpenSTA pin pairs from each instance's load
# pin to its driver pin, in path order.
proc omniarc::chain::stage_arcs {spef} {
    set loads   [dict create]
    set drivers [dict create]
    dict for {net entry} $spef {
        foreach conn [dict get $entry conns] {
            lassign $conn name type direction
            if {$type ne "I"} {
                continue
            }
            lassign [split $name :] instance pin
            if {$direction eq "I"} {
                dict set loads $instance $pin
            } else {
                dict set drivers $instance $pin
            }
        }
    }
    set arcs {}
    dict for {instance pin} $loads {
        if {![dict exists $drivers $instance]} {
            error "OMNIARC-1123 instance $instance loads a net of the path and drives none"
        }
        lappend arcs $instance/$pin $instance/[dict get $drivers $instance]
    }
    return $arcs
}

# One OpenSTA script under sta/, with its inputs as OMNIARC_ variables of
# the environment, which are restored after it. Returns the exit code and
# the output.
proc omniarc::chain::sta_script {name values} {
    set saved [dict create]
    dict for {key value} $values {
        if {[info exists ::env(OMNIARC_$key)]} {
            dict set saved $key $::env(OMNIARC_$key)
        }
        set ::env(OMNIARC_$key) $value
    }
    try {
        set code [catch {exec sta -no_init -exit [file join $omniarc::top_dir sta $name] 2>@1} output]
    } finally {
        dict for {key value} $values {
            if {[dict exists $saved $key]} {
                set ::env(OMNIARC_$key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env(OMNIARC_$key)
            }
        }
    }
    return [list $code $output]
}

proc omniarc::chain::run_sta {liberty netlist spef sdf sides timed slew load arcs} {
    lassign [sta_script chain.tcl [dict create LIBERTY $liberty NETLIST $netlist SPEF $spef \
        SDF $sdf SIDES $sides TIMED $timed SLEW $slew LOAD $load ARCS $arcs]] code output
    if {$code} {
        error "OMNIARC-1114 OpenSTA failed: [string range $output 0 400]"
    }
    return $output
}

# Lines of OpenSTA's output that warn or fail. Reading a file must give none.
proc omniarc::chain::complaints {output} {
    lsearch -all -inline -regexp [split $output \n] {^\s*(Warning|Error)\M}
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# The chain deck of one corner: the written netlist of each cell, the side
# inputs as DC sources, every net of the SPEF as its resistors and
# capacitors, and both edges of the input in one transient. Returns the
# deck and the stage nodes it measures, in path order. A config may also
# name the design, the loaded output port and further port loads in pF.
proc omniarc::chain::deck {corner cells instances spef config window} {
    set config [dict merge [dict create design $omniarc::chain::design output out loads {}] $config]
    set vdd    [dict get $corner vdd]
    set output [dict get $config output]
    set slew   [expr {[dict get $config input_slew] * 1e-9}]
    set ramp   [expr {$slew / 0.6}]

    # nets of the path and their pins
    set path_nets [dict keys $spef]
    set pin_nodes [dict create]
    foreach net $path_nets {
        foreach conn [dict get $spef $net conns] {
            dict set pin_nodes [lindex $conn 0] [node [lindex $conn 0]]
        }
    }

    # instances
    set lines {}
    set stages {in}
    foreach instance $instances {
        lassign $instance name cell_name pins
        if {![dict exists $cells $cell_name]} {
            error "OMNIARC-1121 instance $name: cell $cell_name is not prepared"
        }
        set nodes {}
        foreach port [dict get $cells $cell_name info ports] {
            if {$port in {VDD VSS}} {
                lappend nodes $port
            } elseif {[dict exists $pins $port]} {
                set net [dict get $pins $port]
                if {[dict exists $pin_nodes $name:$port]} {
                    lappend nodes [dict get $pin_nodes $name:$port]
                    lappend stages [dict get $pin_nodes $name:$port]
                } elseif {$net in $path_nets} {
                    error "OMNIARC-1122 pin $name:$port of net $net has no node in the SPEF"
                } else {
                    lappend nodes $net
                }
            } else {
                error "OMNIARC-1122 instance $name leaves port $port of $cell_name open"
            }
        }
        lappend lines "x$name [join $nodes] $cell_name"
    }
    lappend stages $output

    # side inputs
    set sides {}
    dict for {port value} [dict get $config sides] {
        lappend sides [format "vside_%-10s %-10s 0  %s" $port $port \
                           [omniarc::deck::number [expr {$value ? $vdd : 0.0}]]]
    }

    # parasitics
    set parasitics {}
    set count 0
    dict for {net entry} $spef {
        foreach cap [dict get $entry caps] {
            lassign $cap at farad
            lappend parasitics "cpar[incr count] [node $at] 0 [omniarc::deck::number $farad]"
        }
        foreach resistor [dict get $entry res] {
            lassign $resistor from to ohm
            lappend parasitics "rpar[incr count] [node $from] [node $to] [omniarc::deck::number $ohm]"
        }
    }
    dict for {port load} [dict get $config loads] {
        lappend parasitics "cload_$port $port 0 [omniarc::deck::number [expr {$load * 1e-12}]]"
    }

    # stage measures
    set measures {}
    set echo {}
    set half [omniarc::deck::number [expr {0.5 * $vdd}]]
    foreach stage $stages {

        # The input has one edge of each sense and is timed by sense. Its
        # crossing after td=t3 read inf at tt_0p26V_m40C, where the step
        # bound of a window of 230 us met the breakpoints of a 0.17 ns ramp.
        set rise "cross=1 td=\$&t1"
        set fall "cross=1 td=\$&t3"
        if {$stage eq "in"} {
            set rise rise=1
            set fall fall=1
        }
        lappend measures "meas tran rise_$stage when v($stage)=$half $rise" \
                         "meas tran fall_$stage when v($stage)=$half $fall"
        lappend echo "echo omniarc begin stage.$stage" \
                     "echo omniarc point stage.$stage \$&rise_$stage \$&fall_$stage" \
                     "echo omniarc end stage.$stage"
    }
    set saves [lmap stage $stages {string cat v( $stage )}]

    set includes [lmap cell_name [lsort -unique [lmap instance $instances {lindex $instance 1}]] {
        string cat ".include " [dict get $cells $cell_name netlist]
    }]
    set text [omniarc::deck::fill [omniarc::deck::template chain.sp] [dict create \
        DESIGN     [dict get $config design] \
        CORNER     [dict get $corner name] \
        PROCESS    [dict get $corner process] \
        INCLUDES   [join $includes \n] \
        TEMP       [omniarc::deck::number [dict get $corner temp]] \
        VDD_VALUE  [omniarc::deck::number $vdd] \
        INPUT      in \
        OUTPUT     $output \
        SIDES      [join $sides \n] \
        INSTANCES  [join $lines \n] \
        PARASITICS [join $parasitics \n] \
        LOAD       [omniarc::deck::number [expr {[dict get $config output_load] * 1e-12}]] \
        SAVES      "save [join $saves]" \
        WINDOW     [omniarc::deck::number $window] \
        TRIES      $omniarc::chain::tries \
        START      [omniarc::deck::number [expr {2.0 * $ramp}]] \
        RAMP       [omniarc::deck::number $ramp] \
        HALF       [omniarc::deck::number [expr {0.5 * $vdd}]] \
        SWING      [omniarc::deck::number [expr {(1.0 - $omniarc::chain::settle) * $vdd}]] \
        SETTLE     [omniarc::deck::number [expr {$omniarc::chain::settle * $vdd}]] \
        STAGES     [join $measures \n] \
        STAGE_LINE [join $echo \n]]]
    return [list $text $stages]
}

# Path delays and stage crossings in ns from the points of a chain session.
# Crossings are times from the 50 % point of the input edge.
proc omniarc::chain::spice_paths {points stages ramp} {
    set chain [omniarc::measure::point chain $points {
        tries settled window level_start level_first level_end delay_rise delay_fall
    }]
    set t1 [expr {2.0 * $ramp}]
    set t3 [expr {3.0 * $ramp + [dict get $chain window]}]
    set result [dict create]
    foreach edge {rise fall} start [list $t1 $t3] {
        set pins {}
        foreach stage $stages {
            set crossing [omniarc::measure::point stage.$stage $points {rise fall}]
            lappend pins $stage [expr {([dict get $crossing $edge] - $start - $ramp / 2.0) * 1e9}]
        }
        dict set result $edge [dict create delay [expr {[dict get $chain delay_$edge] * 1e9}] \
                                   pins $pins]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# Each edge passes when OpenSTA is within the bound of the ngspice delay.
proc omniarc::chain::judge {sta spice {bound ""}} {
    if {$bound eq ""} {
        set bound $omniarc::chain::bound
    }
    set verdicts {}
    foreach edge {rise fall} {
        foreach {name source} [list OpenSTA $sta ngspice $spice] {
            if {![dict exists $source $edge delay]
                    || ![string is double -strict [dict get $source $edge delay]]} {
                error "OMNIARC-1141 $name gives no $edge path delay"
            }
        }
        set reference [dict get $spice $edge delay]
        set timed     [dict get $sta $edge delay]
        if {!($reference > 0.0)} {
            error "OMNIARC-1142 ngspice $edge path delay $reference ns is not positive"
        }
        set error [expr {($timed - $reference) / $reference}]
        lappend verdicts $edge [dict create sta $timed spice $reference error $error \
                                    pass [expr {abs($error) <= $bound}]]
    }
    return $verdicts
}

# One line a stage: OpenSTA's arrival and slew at each pin beside the
# ngspice 50 % crossing of the same pin.
proc omniarc::chain::stage_lines {edge sta spice} {
    set lines {}
    set spice_pins [dict get $spice $edge pins]
    foreach {pin figures} [dict get $sta $edge pins] {
        lassign $figures arrival slew
        set stage [node [string map {/ :} $pin]]
        if {[dict exists $spice_pins $stage]} {
            set crossing [format %9.4f [dict get $spice_pins $stage]]
        } else {
            set crossing [format %9s -]
        }
        lappend lines [format "  %-4s %-8s  OpenSTA %9.4f ns  slew %8.4f ns  ngspice %s ns" \
                           $edge $pin $arrival $slew $crossing]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

# OpenSTA reads the corner's Liberty, the SPEF and the SDF just written. A
# warning, an error or a missing end line fails.
proc omniarc::chain::read_files {liberty netlist spef sdf} {
    lassign [sta_script read.tcl [dict create LIBERTY $liberty NETLIST $netlist SPEF $spef \
        SDF $sdf]] code output
    set found [complaints $output]
    if {$code || [llength $found] > 0 || ![regexp -line {^omniarc read done$} $output]} {
        error "OMNIARC-1115 OpenSTA reading [file tail $liberty], [file tail $spef] and\
               [file tail $sdf]: [expr {[llength $found] > 0 ? [lindex $found 0] : [string range $output 0 300]}]"
    }
    return $output
}

proc omniarc::chain::run {corner_name build_dir {workers 0}} {
    variable design
    set corner  [omniarc::corner::lookup $corner_name]
    set config  [config]
    set build_dir [file normalize $build_dir]
    set liberty [file join $build_dir lib $corner_name omniarc_sg13g2_$corner_name.lib]
    set netlist [file join $omniarc::top_dir designs $design.v]
    set spef    [file join $omniarc::top_dir designs $design.spef]
    set out_dir [file join $build_dir chain $corner_name]
    set sdf     [file join $out_dir $design.sdf]
    foreach path [list $liberty $spef] {
        if {![file isfile $path]} {
            error "OMNIARC-1104 missing: $path"
        }
    }
    file mkdir $out_dir

    # OpenSTA, once a case and set-up, whose report is kept for its delay
    # calculation of each stage. The first writes the SDF. A case that
    # OpenSTA cannot time is judged failed, and the others still run.
    set parasitics [omniarc::spef::read $spef]
    set sta     [dict create]
    set untimed [dict create]
    set written $sdf
    dict for {case values} [dict get $config cases] {
        set sides [dict merge [dict get $config sides] $values]
        dict for {name timed} [dict get $config setups] {
            set output [run_sta $liberty $netlist $spef $written $sides $timed \
                            [dict get $config input_slew] [dict get $config output_load] \
                            [stage_arcs $parasitics]]
            set written ""
            omniarc::write_file [file join $out_dir sta_${case}_$name.txt] $output
            set found [complaints $output]
            if {[llength $found] > 0} {
                error "OMNIARC-1116 OpenSTA timing the chain ($case, $name): [lindex $found 0]"
            }
            if {[catch {sta_paths $output} paths]} {
                dict set untimed $case $name $paths
                continue
            }
            dict set sta $case $name $paths
        }
    }
    read_files $liberty $netlist $spef $sdf

    # ngspice, one run a case
    set instances [instances $netlist]
    set cells [omniarc::build::prepare_cells $corner \
                   [lsort -unique [lmap instance $instances {lindex $instance 1}]] $build_dir]
    set jobs   {}
    set stages {}
    dict for {case values} [dict get $config cases] {
        if {![dict exists $sta $case]} {
            continue
        }
        set first  [lindex [dict values [dict get $sta $case]] 0]
        set window [expr {4e-9 * max([dict get $first rise delay], [dict get $first fall delay])}]
        set case_config [dict merge $config [dict create sides [dict merge [dict get $config sides] $values]]]
        lassign [deck $corner $cells $instances $parasitics $case_config $window] text case_stages
        dict set stages $case $case_stages
        set job [omniarc::build::job $design/$corner_name/$case \
                     [file join $build_dir runs $corner_name $design $case] $text \
                     [dict get $cells [lindex $instances 0 1] netlist] $corner_name]
        dict set job inputs [concat [dict get $job inputs] \
                                 [lmap cell [dict keys $cells] {dict get $cells $cell netlist}]]
        lappend jobs $job
    }
    set results [omniarc::jobs::run $jobs [file join $build_dir cache] $workers]
    set ramp    [expr {[dict get $config input_slew] * 1e-9 / 0.6}]
    set spice    [dict create]
    set verdicts [dict create]
    dict for {case setups} $sta {
        set id $design/$corner_name/$case
        dict set spice $case [spice_paths [omniarc::build::session_points [dict get $results $id] $id] \
                                  [dict get $stages $case] $ramp]
        dict for {name paths} $setups {
            dict set verdicts $case $name [judge $paths [dict get $spice $case]]
        }
    }
    return [dict create sta $sta spice $spice verdicts $verdicts untimed $untimed sdf $sdf]
}
