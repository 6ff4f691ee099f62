# ------------------------------------------------------------------------------
# spice.tcl  Cell subcircuits read from and written to SPICE
# ------------------------------------------------------------------------------

namespace eval omniarc::spice {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable rails  {VDD VSS}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc omniarc::spice::read_file {path {cells {}}} {
    if {[catch {open $path r} channel]} {
        error "OMNIARC-101 $path: netlist not found or not readable"
    }
    set text [read $channel]
    close $channel
    return [parse_text $text $path $cells]
}

proc omniarc::spice::parse_text {text filename {cells {}}} {
    # logical lines
    set logical {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $logical] == 0} {
                error "OMNIARC-107 $filename line $number: continuation line with nothing to continue"
            }
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
            continue
        }
        lappend logical [list $number $line]
    }

    # subcircuits
    set result {}
    set cell {}
    foreach entry $logical {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} {
                error "OMNIARC-107 $filename line $number: .subckt inside [dict get $cell name]"
            }
            set cell [dict create name [lindex $words 1] \
                          ports [lrange $words 2 end] devices {} \
                          file $filename line $number]
        } elseif {$keyword eq ".ends"} {
            if {$cell eq ""} {
                error "OMNIARC-107 $filename line $number: .ends without .subckt"
            }
            dict set result [dict get $cell name] $cell
            set cell {}
        } elseif {$cell ne "" && [string index $keyword 0] ne "."} {
            dict lappend cell devices [device $words $number]
        }
    }
    if {$cell ne ""} {
        error "OMNIARC-107 $filename line [dict get $cell line]: .subckt [dict get $cell name] has no .ends"
    }

    # requested cells
    if {[llength $cells] == 0} {
        set cells [dict keys $result]
    }
    set selected {}
    foreach name $cells {
        if {![dict exists $result $name]} {
            error "OMNIARC-102 $filename: cell $name not found"
        }
        validate [dict get $result $name]
        dict set selected $name [dict get $result $name]
    }
    return $selected
}

# A line that is not an X instance keeps an empty model, so that validation
# refuses it like any other unknown model.
proc omniarc::spice::device {words number} {
    set name   [lindex $words 0]
    set nodes  {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            lappend params $key $value
        } elseif {[llength $params] == 0} {
            lappend nodes $word
        }
    }
    set model ""
    if {[string match -nocase x* $name]} {
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
    }
    lassign $nodes drain gate source bulk
    return [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model params $params line $number \
                node_count [llength $nodes]]
}

# ------------------------------------------------------------------------------
# Validation
# ------------------------------------------------------------------------------

proc omniarc::spice::validate {cell} {
    variable models
    variable rails
    set name  [dict get $cell name]
    set ports [dict get $cell ports]

    # models and nodes
    set channel {}
    set touched {}
    foreach device [dict get $cell devices] {
        set line [dict get $device line]
        if {[dict get $device model] ni $models} {
            error "OMNIARC-103 $name line $line: device [dict get $device name]\
                   uses unknown model '[dict get $device model]'"
        }
        if {[dict get $device node_count] != 4} {
            error "OMNIARC-106 $name line $line: device [dict get $device name]\
                   has [dict get $device node_count] nodes, 4 expected"
        }
        foreach key {drain source} {
            dict set channel [dict get $device $key] 1
        }
        foreach key {drain gate source bulk} {
            dict set touched [dict get $device $key] 1
        }
    }

    # floating gates
    foreach device [dict get $cell devices] {
        set gate [dict get $device gate]
        if {$gate ni $ports && ![dict exists $channel $gate]} {
            error "OMNIARC-104 $name line [dict get $device line]: gate net $gate\
                   is driven by no device and is no port"
        }
    }

    # untouched ports
    foreach port $ports {
        if {$port ni $rails && ![dict exists $touched $port]} {
            error "OMNIARC-105 $name line [dict get $cell line]: port $port\
                   is touched by no device"
        }
    }
}

# ------------------------------------------------------------------------------
# Writing and editing
# ------------------------------------------------------------------------------

proc omniarc::spice::write_subckt {cell} {
    set text ".subckt [dict get $cell name] [join [dict get $cell ports]]\n"
    foreach device [dict get $cell devices] {
        set words {}
        foreach key {name drain gate source bulk model} {
            lappend words [dict get $device $key]
        }
        foreach {key value} [dict get $device params] {
            lappend words $key=$value
        }
        append text [join $words] \n
    }
    append text ".ends\n"
    return $text
}

proc omniarc::spice::set_param {cell name key value} {
    set devices [dict get $cell devices]
    set index [lsearch -exact -index 1 $devices $name]
    if {$index < 0} {
        error "OMNIARC-108 [dict get $cell name] line [dict get $cell line]: no device $name"
    }
    set device [lindex $devices $index]
    set edited {}
    set found  0
    foreach {old current} [dict get $device params] {
        if {$old eq $key} {
            set current $value
            set found 1
        }
        lappend edited $old $current
    }
    if {!$found} {
        lappend edited $key $value
    }
    dict set device params $edited
    lset devices $index $device
    dict set cell devices $devices
    return $cell
}
