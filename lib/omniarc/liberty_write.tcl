# ------------------------------------------------------------------------------
# liberty_write.tcl  Liberty text from measured tables
# ------------------------------------------------------------------------------

namespace eval omniarc::liberty_write {
    variable timing_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables  {rise_power fall_power}
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# Tcl takes Inf and NaN as doubles, and Liberty readers do not, so a
# number must match the plain decimal form.
proc omniarc::liberty_write::number {value {what value}} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
        error "OMNIARC-361 $what '$value' is not a number"
    }
    return [format %.6g $value]
}

proc omniarc::liberty_write::quoted {value what} {
    if {[string first "\"" $value] >= 0 || [string first "\n" $value] >= 0} {
        error "OMNIARC-362 $what '$value' cannot be quoted"
    }
    return "\"$value\""
}

proc omniarc::liberty_write::index {values what} {
    set previous ""
    set words {}
    foreach value $values {
        set word [number $value $what]
        if {$previous ne "" && $value <= $previous} {
            error "OMNIARC-363 $what is not increasing: $values"
        }
        set previous $value
        lappend words $word
    }
    if {[llength $words] == 0} {
        error "OMNIARC-363 $what is empty"
    }
    return "(\"[join $words {, }]\")"
}

proc omniarc::liberty_write::same_axis {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1e-12)} {
            return 0
        }
    }
    return 1
}

proc omniarc::liberty_write::get {map key {default ""}} {
    if {[dict exists $map $key]} {
        return [dict get $map $key]
    }
    return $default
}

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

# An axis that differs from the base template gets the base name with the
# point counts and a serial number, and an equal axis already named in
# known_templates keeps that name.
proc omniarc::liberty_write::template_name {base index_1 index_2 known_templates} {
    if {![dict exists $known_templates $base]} {
        error "OMNIARC-364 unknown base template $base"
    }
    set template [dict get $known_templates $base]
    if {[same_axis $index_1 [get $template index_1]] && [same_axis $index_2 [get $template index_2]]} {
        return $base
    }

    # prefix
    set counts [llength $index_1]x[expr {[llength $index_2] > 0 ? [llength $index_2] : 1}]
    if {![regsub {[0-9]+x[0-9]+.*$} $base $counts prefix]} {
        set prefix ${base}_$counts
    }
    append prefix _omniarc_

    # existing name
    foreach name [lsort -dictionary [dict keys $known_templates]] {
        if {[string match $prefix* $name]
                && [same_axis $index_1 [get [dict get $known_templates $name] index_1]]
                && [same_axis $index_2 [get [dict get $known_templates $name] index_2]]} {
            return $name
        }
    }

    # new name
    set serial 1
    while {[dict exists $known_templates $prefix$serial]} {
        incr serial
    }
    return $prefix$serial
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# A template of one variable makes a table of one row, such as the passive
# energy of an input over its slew.
proc omniarc::liberty_write::Table {linesVar indent kind table templates what} {
    upvar 1 $linesVar lines
    set name [get $table template]
    if {![dict exists $templates $name]} {
        error "OMNIARC-365 $what: template '$name' is not in the library"
    }
    set template [dict get $templates $name]
    set index_1 [get $table index_1 [get $template index_1]]
    set index_2 [get $table index_2 [get $template index_2]]
    if {[dict exists $template index_2]} {
        set row_count [llength $index_1]
        set rows_of   "[llength $index_1] slews"
        set columns   [llength $index_2]
        set column_of "[llength $index_2] loads"
    } else {
        set row_count 1
        set rows_of   "a table of one variable"
        set columns   [llength $index_1]
        set column_of "[llength $index_1] slews"
    }
    if {[llength $index_1] != [llength [get $template index_1]]
            || [llength $index_2] != [llength [get $template index_2]]} {
        error "OMNIARC-366 $what: index sizes differ from template $name"
    }

    # rows
    set rows {}
    set row_list [dict get $table $kind]
    if {[llength $row_list] != $row_count} {
        error "OMNIARC-367 $what $kind: [llength $row_list] rows for $rows_of"
    }
    foreach row $row_list {
        if {[llength $row] != $columns} {
            error "OMNIARC-367 $what $kind: a row of [llength $row] entries for $column_of"
        }
        lappend rows "\"[join [lmap value $row {number $value "$what $kind"}] {, }]\""
    }

    lappend lines "$indent$kind ($name) \{"
    lappend lines "$indent  index_1 [index $index_1 "$what index_1"];"
    if {[dict exists $template index_2]} {
        lappend lines "$indent  index_2 [index $index_2 "$what index_2"];"
    }
    lappend lines "$indent  values ( \\"
    lappend lines "$indent    [join $rows ", \\\n$indent    "] \\"
    lappend lines "$indent  );"
    lappend lines "$indent\}"
}

proc omniarc::liberty_write::Arc {linesVar group kinds templates what} {
    upvar 1 $linesVar lines
    set indent "      "
    foreach key {related_pin when sdf_cond} {
        if {[get $group $key] ne ""} {
            lappend lines "$indent  $key : [quoted [get $group $key] "$what $key"];"
        }
    }
    foreach key {timing_sense timing_type} {
        if {[get $group $key] ne ""} {
            lappend lines "$indent  $key : [get $group $key];"
        }
    }
    foreach kind $kinds {
        if {[dict exists $group $kind] && $kind in [get $group scalar_zero]} {
            error "OMNIARC-370 $what $kind: both a table and a scalar zero"
        }
        if {[dict exists $group $kind]} {
            Table lines "$indent  " $kind $group $templates $what
        } elseif {$kind in [get $group scalar_zero]} {
            lappend lines "$indent  $kind (scalar) \{" "$indent    values (\"0\");" "$indent  \}"
        }
    }
}

proc omniarc::liberty_write::Pin {linesVar pin templates cell} {
    variable timing_tables
    variable power_tables
    upvar 1 $linesVar lines
    set name [dict get $pin name]
    set what "$cell pin $name"
    set direction [dict get $pin direction]
    if {$direction ni {input output inout}} {
        error "OMNIARC-368 $what: direction '$direction'"
    }

    lappend lines "    pin ($name) \{"
    lappend lines "      direction : $direction;"
    lappend lines "      related_power_pin : \"VDD\";"
    lappend lines "      related_ground_pin : \"VSS\";"

    # capacitance
    foreach key {capacitance rise_capacitance fall_capacitance} {
        if {[dict exists $pin $key]} {
            lappend lines "      $key : [number [dict get $pin $key] "$what $key"];"
        }
    }
    foreach key {rise_capacitance_range fall_capacitance_range} {
        if {[dict exists $pin $key]} {
            set range [dict get $pin $key]
            if {[llength $range] != 2} {
                error "OMNIARC-369 $what $key: '$range' is not a pair"
            }
            set range [lmap value $range {number $value "$what $key"}]
            lappend lines "      $key ([join $range {, }]);"
        }
    }

    # function
    foreach key {function three_state} {
        if {[get $pin $key] ne ""} {
            lappend lines "      $key : [quoted [dict get $pin $key] "$what $key"];"
        }
    }
    if {[dict exists $pin max_transition]} {
        lappend lines "      max_transition : [number [dict get $pin max_transition] "$what max_transition"];"
    }
    if {[dict exists $pin max_capacitance]} {
        lappend lines "      max_capacitance : [number [dict get $pin max_capacitance] "$what max_capacitance"];"
    }

    # arcs
    foreach group [get $pin timing] {
        lappend lines "      timing () \{"
        Arc lines $group $timing_tables $templates "$what timing from [get $group related_pin]"
        lappend lines "      \}"
    }
    foreach group [get $pin internal_power] {
        lappend lines "      internal_power () \{"
        Arc lines $group $power_tables $templates "$what internal_power from [get $group related_pin]"
        lappend lines "      \}"
    }
    lappend lines "    \}"
}

proc omniarc::liberty_write::Cell {linesVar cell templates} {
    upvar 1 $linesVar lines
    set name [dict get $cell name]

    lappend lines "  cell ($name) \{"
    lappend lines "    area : [number [dict get $cell area] "$name area"];"
    if {[dict exists $cell cell_leakage_power]} {
        lappend lines "    cell_leakage_power : [number [dict get $cell cell_leakage_power] "$name cell_leakage_power"];"
    }
    foreach {pg type} {VDD primary_power VSS primary_ground} {
        lappend lines "    pg_pin ($pg) \{"
        lappend lines "      pg_type : $type;"
        lappend lines "      voltage_name : $pg;"
        lappend lines "    \}"
    }

    # leakage states
    foreach state [get $cell leakage] {
        lappend lines "    leakage_power () \{"
        if {[get $state when] ne ""} {
            lappend lines "      when : [quoted [dict get $state when] "$name leakage when"];"
        }
        lappend lines "      value : [number [dict get $state value] "$name leakage"];"
        lappend lines "    \}"
    }

    foreach pin [dict get $cell pins] {
        Pin lines $pin $templates $name
    }
    lappend lines "  \}"
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

proc omniarc::liberty_write::text {library} {
    set name      [dict get $library name]
    set header    [dict get $library header]
    set corner    [dict get $library corner]
    set templates [dict get $library templates]
    set vdd       [number [dict get $corner vdd] "corner vdd"]
    set temp      [number [dict get $corner temp] "corner temp"]
    set lines     {}

    # comment block
    lappend lines "/*"
    foreach line [get $library comment] {
        if {[string first "*/" $line] >= 0} {
            error "OMNIARC-362 comment line '$line' closes the comment"
        }
        lappend lines "  $line"
    }
    lappend lines "*/" ""

    # units and conventions
    lappend lines "library ($name) \{"
    lappend lines "  delay_model : table_lookup;"
    set units [dict get $header units]
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "  $key : [quoted [dict get $units $key] $key];"
    }
    lassign [dict get $units capacitive_load_unit] scale unit
    lappend lines "  capacitive_load_unit ([number $scale capacitive_load_unit],$unit);"
    dict for {key value} [dict get $header thresholds] {
        lappend lines "  $key : [number $value $key];"
    }
    lappend lines "  slew_derate_from_library : [number [dict get $header slew_derate_from_library] slew_derate_from_library];"

    # corner
    lappend lines "  nom_process : 1;"
    lappend lines "  nom_voltage : $vdd;"
    lappend lines "  nom_temperature : $temp;"
    lappend lines "  operating_conditions ([dict get $corner name]) \{"
    lappend lines "    process : 1;"
    lappend lines "    temperature : $temp;"
    lappend lines "    voltage : $vdd;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : [dict get $corner name];"
    lappend lines "  voltage_map (VDD, $vdd);"
    lappend lines "  voltage_map (VSS, 0);"

    # templates
    foreach template [lsort -dictionary [dict keys $templates]] {
        set entry [dict get $templates $template]
        lappend lines "  [dict get $entry kind] ($template) \{"
        foreach key {variable_1 variable_2 variable_3} {
            if {[dict exists $entry $key]} {
                lappend lines "    $key : [dict get $entry $key];"
            }
        }
        foreach key {index_1 index_2 index_3} {
            if {[dict exists $entry $key]} {
                lappend lines "    $key [index [dict get $entry $key] "$template $key"];"
            }
        }
        lappend lines "  \}"
    }

    foreach cell [dict get $library cells] {
        Cell lines $cell $templates
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc omniarc::liberty_write::write {library path} {
    omniarc::write_file $path [text $library]
    return $path
}
