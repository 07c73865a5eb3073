# Datasheet of the channel from a signoff run: doc/datasheet.rst and its plots
# usage: tclsh doc/gen/datasheet.tcl ?--layout DIR? ?RUN?

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable config signoff/dumtanh.toml
    variable template doc/gen/datasheet.rst.in
    variable flo 2.4e9

    # Row labels, shortened from each row's about text
    variable labels {
        conversion_gain_typ            "conversion gain, typical corner"
        conversion_gain                "conversion gain"
        im3                            "baseband IM3, two full-swing tones"
        carrier_leakage_trimmed        "carrier leakage after trim"
        carrier_leakage_held           "carrier leakage, trimmed code held over supply and temperature"
        carrier_leakage_before_trim    "carrier leakage before trim, reset code"
        dac_step                       "DAC step from the trim fit, input-referred"
        dac_range                      "DAC range from the trim fit, input-referred"
        noise                          "input noise at 1 MHz and 125 C"
        noise_mixer_estimate           "switching quad's share of the input noise (estimate)"
        filter_phase_margin            "filter loop phase margin"
        filter_cm_phase_margin         "filter OTA CM loop phase margin"
        transconductor_cm_phase_margin "transconductor CM loop phase margin"
        filter_cm_error                "filter CM error, LO running"
        transconductor_cm_error        "transconductor CM error, LO running"
        startup                        "start-up settling after the supply ramp"
        power                          "supply power"
        model_im3_agreement            "model IM3 against the transistors, difference"
        acpr                           "model ACPR, 16-QAM multisine at 3 dB back-off"
        switch_gap                     "both switch pairs off, share of the LO cycle"
        switch_overlap                 "both switch pairs on, share of the LO cycle"
        dac_step_corners               "DAC step, input-referred, static channel"
        dac_range_corners              "DAC range, input-referred, static channel"
        im3_mismatch                   "baseband IM3 on the mismatch dies"
        edge_leakage_trimmed           "die with 25 mV input offset, leakage after trim"
        edge_leakage_held              "die with 25 mV input offset, trimmed code held"
        filter_corner                  "filter corner, -3 dB of the fitted biquad"
        filter_im3_margin              "filter IM3 under the model's IM3"
        ref_loop_margin                "reference core amplifier loop phase margin"
    }

    # Pins of the dumtanh subcircuit
    variable pins {
        INP   {input  "baseband input, positive side, at the common mode of VCM"}
        INN   {input  "baseband input, negative side"}
        VCM   {output "input common mode for the baseband driver (high impedance, no load)"}
        LOP   {input  "LO, rail to rail, LOP high and LON low hold the quad static"}
        LON   {input  "LO, complement of LOP"}
        OUTP  {output "carrier to the next driver stage, positive side, DC at VCMQ"}
        OUTN  {output "carrier to the next driver stage, negative side"}
        TRIM5 {input  "offset DAC code, bit 5 (MSB), static CMOS level"}
        TRIM4 {input  "offset DAC code, bit 4"}
        TRIM3 {input  "offset DAC code, bit 3"}
        TRIM2 {input  "offset DAC code, bit 2"}
        TRIM1 {input  "offset DAC code, bit 1"}
        TRIM0 {input  "offset DAC code, bit 0 (LSB)"}
        VDD   {supply "supply, one domain"}
        VSS   {supply "ground"}
    }

    variable units [list nV/rtHz nV/\u221aHz deg \u00b0 us \u00b5s]
}

proc datasheet::fail {message} {
    return -code error -level 2 -errorcode [list DATASHEET $message] $message
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::number {value what} {
    if {![measure::is_finite $value]} {
        fail "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# TOML subset of the signoff files

# One value from position index of text: string, number, boolean, array or inline table.
# Returns {value next_index}.
proc datasheet::toml_value {text index where} {
    set index [toml_space $text $index]
    set first [string index $text $index]
    if {$first eq "\""} {
        set value ""
        incr index
        while {$index < [string length $text]} {
            set char [string index $text $index]
            if {$char eq "\""} {
                return [list $value [expr {$index + 1}]]
            }
            if {$char eq "\\"} {
                incr index
                set char [string index $text $index]
                switch -- $char {
                    n {set char \n}
                    t {set char \t}
                    \" - \\ {}
                    default {fail "$where: unknown escape \\$char"}
                }
            }
            append value $char
            incr index
        }
        fail "$where: unterminated string"
    }
    if {$first eq "\["} {
        set items {}
        set index [toml_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            lassign [toml_value $text $index $where] item index
            lappend items $item
            set index [toml_space $text $index]
            if {[string index $text $index] eq ","} {
                set index [toml_space $text [expr {$index + 1}]]
            } elseif {[string index $text $index] ne "\]"} {
                fail "$where: unterminated array"
            }
        }
        return [list $items [expr {$index + 1}]]
    }
    if {$first eq "\{"} {
        set table [dict create]
        set index [toml_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} {
                fail "$where: unreadable inline table"
            }
            lassign [toml_value $text [expr {$index + [string length $match]}] $where] item index
            dict set table $key $item
            set index [toml_space $text $index]
            if {[string index $text $index] eq ","} {
                set index [toml_space $text [expr {$index + 1}]]
            } elseif {[string index $text $index] ne "\}"} {
                fail "$where: unterminated inline table"
            }
        }
        return [list $table [expr {$index + 1}]]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(\.[0-9]+)?([eE][-+]?[0-9]+)?|true|false)} [string range $text $index end] token]} {
        return [list [string map {_ ""} $token] [expr {$index + [string length $token]}]]
    }
    fail "$where: unreadable value"
}

proc datasheet::toml_space {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Tables of a file as a list of {header keys file}: header "" for the top level,
# "corner" for [[corner]] and so on; an include is read in its place
proc datasheet::read_toml {path} {
    variable root
    set tables [list [list "" [dict create] $path]]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $line -> name] || [regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            lappend tables [list $name [dict create] $path]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            fail "$where: unparsed line \"$line\""
        }
        lassign [toml_value $rest 0 $where] value next
        set tail [string trim [string range $rest $next end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            fail "$where: unparsed line \"$line\""
        }
        set last [expr {[llength $tables] - 1}]
        set keys [lindex $tables $last 1]
        if {[dict exists $keys $key]} {
            fail "$where: $key given twice"
        }
        dict set keys $key $value
        lset tables $last 1 $keys
        if {$last == 0 && $key eq "include"} {
            lappend tables {*}[lrange [read_toml [file join $root $value]] 1 end]
            lappend tables [list "" [dict create] $path]
        }
    }
    return $tables
}

# Corners and spec rows of the configuration, in file order with the include in its place
proc datasheet::read_config {path} {
    set corners {}
    set rows {}
    set names {}
    foreach table [read_toml $path] {
        lassign $table header keys file
        if {$header eq "corner"} {
            foreach key {name process vdd temp} {
                if {![dict exists $keys $key]} {
                    fail "$path: a corner without $key"
                }
            }
            lappend corners $keys
        } elseif {$header eq "spec"} {
            foreach key {name figure} {
                if {![dict exists $keys $key]} {
                    fail "$path: a spec row without $key"
                }
            }
            if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $keys figure]]} {
                fail "$path: row [dict get $keys name] has no BENCH.NAME figure"
            }
            foreach key {min max} {
                if {[dict exists $keys $key]} {
                    number [dict get $keys $key] "$key of row [dict get $keys name]"
                }
            }
            if {[dict get $keys name] in $names} {
                fail "$path: row [dict get $keys name] given twice"
            }
            lappend names [dict get $keys name]

            # rows of the configuration itself are the project's own, those of its include the specification's
            dict set keys origin [expr {$file eq $path ? "own" : "specification"}]
            lappend rows $keys
        }
    }
    if {[llength $corners] == 0} {
        fail "$path: no corner"
    }
    if {[llength $rows] == 0} {
        fail "$path: no spec row"
    }
    return [dict create corners $corners rows $rows]
}

proc datasheet::corner_names {config} {
    lmap corner [dict get $config corners] {dict get $corner name}
}

proc datasheet::find_row {config name} {
    foreach row [dict get $config rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "no spec row $name"
}

# Corners at which a row is run
proc datasheet::row_corners {config row} {
    set all [corner_names $config]
    if {![dict exists $row corners]} {
        return $all
    }
    foreach corner [dict get $row corners] {
        if {$corner ni $all} {
            fail "row [dict get $row name] names an unknown corner $corner"
        }
    }
    return [dict get $row corners]
}

# values.csv

# A where field: {corner sample qualifiers}, sample "" when the point is no mismatch die
proc datasheet::parse_where {where corners} {
    set words [regexp -all -inline {\S+} $where]
    set corner [lindex $words 0]
    if {$corner eq ""} {
        fail "empty where field"
    }
    if {$corner ni $corners} {
        fail "unknown corner \"$corner\" in \"$where\""
    }
    set sample ""
    set qualifiers {}
    set index 1
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        if {$word eq "sample" && $sample eq ""} {
            set sample [lindex $words $index+1]
            if {![string is integer -strict $sample] || $sample < 0} {
                fail "unreadable sample in \"$where\""
            }
            incr index 2
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $word]} {
            lappend qualifiers $word
            incr index
        } else {
            fail "unreadable where field \"$where\""
        }
    }
    return [list $corner $sample $qualifiers]
}

# Bench folder of a point: the where field with its non-word characters as _
proc datasheet::point_name {where} {
    regsub -all {\W} [string trim $where] _ point
    return $point
}

# Entries of values.csv as dicts: row where corner sample value unit netlist
proc datasheet::read_values {path config} {
    package require csv
    set corners [corner_names $config]
    set units [dict create]
    foreach row [dict get $config rows] {
        dict set units [dict get $row name] [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            fail "$path line $number is blank"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path line $number: [llength $fields] fields, expected 5: \"$line\""
        }
        lassign $fields name where value unit netlist
        if {![dict exists $units $name]} {
            fail "$path line $number: unknown row \"$name\""
        }
        if {![measure::is_finite $value]} {
            fail "$path line $number: value of $name at $where is not a finite number: \"$value\""
        }
        if {$unit ne [dict get $units $name]} {
            fail "$path line $number: $name in \"$unit\", the configuration says \"[dict get $units $name]\""
        }
        if {$netlist eq ""} {
            fail "$path line $number: no netlist"
        }
        if {[catch {parse_where $where $corners} parsed]} {
            fail "$path line $number: $parsed"
        }
        lassign $parsed corner sample qualifiers
        lappend entries [dict create row $name where $where corner $corner sample $sample \
            value [expr {double($value)}] unit $unit netlist $netlist line $number]
    }
    if {[llength $entries] == 0} {
        fail "$path holds no value"
    }
    return $entries
}

# Entries of each row at each corner: row -> corner -> entries, checked against the rows' corners and samples
proc datasheet::pivot {config entries} {
    set table [dict create]
    foreach entry $entries {
        set key [list [dict get $entry row] [dict get $entry corner]]
        set list {}
        if {[dict exists $table {*}$key]} {
            set list [dict get $table {*}$key]
        }
        dict set table {*}$key [linsert $list end $entry]
    }
    set result [dict create]
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set corners [row_corners $config $row]
        set found {}
        if {[dict exists $table $name]} {
            set found [dict get $table $name]
        }
        dict for {corner list} $found {
            if {$corner ni $corners} {
                fail "row $name has a value at $corner, where it is not run"
            }
        }
        foreach corner $corners {
            if {![dict exists $found $corner]} {
                fail "row $name has no value at $corner"
            }
            set list [dict get $found $corner]
            set seen {}
            foreach entry $list {
                set key [list [dict get $entry sample] [dict get $entry where]]
                if {$key in $seen} {
                    fail "row $name has two values at [dict get $entry where]"
                }
                lappend seen $key
                if {[dict exists $row samples] && [dict get $entry sample] eq ""} {
                    fail "row $name is run on mismatch dies but has a value at [dict get $entry where]"
                }
                if {![dict exists $row samples] && [dict get $entry sample] ne ""} {
                    fail "row $name is not run on mismatch dies but has a value at [dict get $entry where]"
                }
            }
            if {[dict exists $row samples]} {
                set dies [lsort -unique [lmap entry $list {dict get $entry sample}]]
                if {[llength $dies] != [dict get $row samples]} {
                    fail "row $name has [llength $dies] dies at $corner, expected [dict get $row samples]"
                }
            }
            dict set result $name $corner $list
        }
    }
    return $result
}

# Worst of a corner's entries: the least for a min row, the greatest for a max row,
# and the span for a row with both or no limit. Returns {kind low high} with kind one or span.
proc datasheet::worst {row entries} {
    if {[llength $entries] == 0} {
        fail "row [dict get $row name]: no value to judge"
    }
    set values [lmap entry $entries {dict get $entry value}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && !$has_max} {
        return [list one $low $low]
    }
    if {$has_max && !$has_min} {
        return [list one $high $high]
    }
    if {$low == $high} {
        return [list one $low $low]
    }
    return [list span $low $high]
}

proc datasheet::meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# Four significant digits, a true minus sign
proc datasheet::show {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return [string map [list - \u2212] $text]
}

proc datasheet::cell {row entries} {
    lassign [worst $row $entries] kind low high
    if {$kind eq "one"} {
        set text [show $low]
    } else {
        set text "[show $low] to [show $high]"
    }
    if {![meets $row $low] || ![meets $row $high]} {
        append text " (unmet)"
    }
    return $text
}

proc datasheet::unit {row} {
    variable units
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    return [string map $units $unit]
}

proc datasheet::limit {row} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set text "[show [dict get $row min]] to [show [dict get $row max]]"
    } elseif {$has_min} {
        set text "\u2265 [show [dict get $row min]]"
    } elseif {$has_max} {
        set text "\u2264 [show [dict get $row max]]"
    } else {
        return printed
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text ", stretch"
    }
    return $text
}

proc datasheet::label {row} {
    variable labels
    set name [dict get $row name]
    if {![dict exists $labels $name]} {
        fail "row $name has no label in doc/gen/datasheet.tcl"
    }
    set text [dict get $labels $name]
    if {[dict exists $row samples]} {
        set count [dict get $row samples]
        append text [expr {[dict exists $row min] || [dict exists $row max] ? ", worst of $count dies" : ", $count dies"}]
    }
    if {[dict get $row origin] eq "own"} {
        append text " (own row)"
    }
    return $text
}

# Drawn cells simulated from their extraction at a bench point, from the point's cells.spice
proc datasheet::extracted_cells {folder} {
    set cells {}
    foreach {match cell} [regexp -all -inline -line {^\* (\S+), extracted} [read_text [file join $folder cells.spice]]] {
        lappend cells $cell
    }
    return [lsort $cells]
}

# The run behind one entry: "extracted" where every block was, and since signoff calls a
# channel with some blocks still schematic "schematic", the point's cells.spice tells whether
# its core (doublet and quad) was extracted.
proc datasheet::run_label {run row entry} {
    lassign [split [dict get $row figure] .] bench
    if {$bench eq "model"} {
        return model
    }
    set netlist [dict get $entry netlist]
    # "configured": the project's own extractions, every block's
    if {$netlist in {extracted configured}} {
        return extracted
    }
    if {$netlist ne "schematic"} {
        return $netlist
    }
    set folder [file join $run spec $bench [point_name [dict get $entry where]]]
    set cells [extracted_cells $folder]
    if {"doublet" in $cells && "mixer_quad" in $cells} {
        return "extracted core"
    }
    return schematic
}

proc datasheet::row_run {run row corners_entries} {
    set labels {}
    dict for {corner entries} $corners_entries {
        foreach entry $entries {
            set label [run_label $run $row $entry]
            if {$label ni $labels} {
                lappend labels $label
            }
        }
    }
    return [join $labels ", "]
}

# Table cells, header first: label, limit, unit, each corner, run
proc datasheet::results_cells {run config table} {
    set corners [corner_names $config]
    set cells [list [list row limit unit {*}$corners run]]
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set line [list [label $row] [limit $row] [unit $row]]
        foreach corner $corners {
            if {[dict exists $table $name $corner]} {
                lappend line [cell $row [dict get $table $name $corner]]
            } else {
                lappend line ""
            }
        }
        lappend line [row_run $run $row [dict get $table $name]]
        lappend cells $line
    }
    return $cells
}

proc datasheet::list_table {cells widths} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row $cells {
        set lead "   * -"
        foreach cell $row {
            lappend lines [string trimright "$lead $cell"]
            set lead "     -"
        }
    }
    return [join $lines \n]
}

# Bench logs

# name = value lines, every one a finite number
proc datasheet::read_log {path} {
    set result [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "$path line $number: unparsed line \"$line\""
        }
        if {![measure::is_finite $value]} {
            fail "$path line $number: $name is not a finite number: \"$value\""
        }
        if {[dict exists $result $name]} {
            fail "$path line $number: $name given twice"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc datasheet::log_value {log name path} {
    if {![dict exists $log $name]} {
        fail "$path has no $name"
    }
    return [dict get $log $name]
}

# Trim dies of a run: {corner sample before after held code}, in corner then sample order
proc datasheet::trim_dies {run corners} {
    set folder [file join $run spec trim]
    if {![file isdirectory $folder]} {
        fail "no trim bench folder $folder"
    }
    set dies {}
    foreach path [glob -nocomplain -directory $folder -type d *] {
        set name [file tail $path]
        if {![regexp {^(.+)_sample_([0-9]+)$} $name -> corner sample] || $corner ni $corners} {
            fail "$path is no die of a known corner"
        }
        set log_path [file join $path command.log]
        set log [read_log $log_path]
        set die [list $corner $sample]
        foreach key {before_db after_db held_db code} {
            lappend die [log_value $log $key $log_path]
        }
        lappend dies $die
    }
    if {[llength $dies] == 0} {
        fail "no trim die in $folder"
    }
    return [lsort -command [list datasheet::die_order $corners] $dies]
}

proc datasheet::die_order {corners a b} {
    set order [expr {[lsearch $corners [lindex $a 0]] - [lsearch $corners [lindex $b 0]]}]
    if {$order != 0} {
        return $order
    }
    return [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Model bench files

# sweep.txt: a # header, then "level re im" lines
proc datasheet::read_sweep {path} {
    set levels {}
    set re {}
    set im {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $number: unparsed line \"$line\""
        }
        lassign $fields level r i
        lappend levels [number $level "$path line $number level"]
        lappend re [number $r "$path line $number real part"]
        lappend im [number $i "$path line $number imaginary part"]
    }
    if {[llength $levels] < 3} {
        fail "$path holds [llength $levels] levels"
    }
    return [list $levels $re $im]
}

# model.args: one +name=value plusarg a line
proc datasheet::read_args {path} {
    set args {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^\+([A-Za-z0-9_]+)=(\S+)$} $line -> name value]} {
            fail "$path line $number: unparsed line \"$line\""
        }
        number $value "$path line $number +$name"
        lappend args $line
    }
    if {[llength $args] == 0} {
        fail "$path holds no plusarg"
    }
    return $args
}

# Receiver output of the model bench: "time I Q" lines
proc datasheet::read_receiver {path} {
    set columns {{} {} {}}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $number: unparsed line \"$line\""
        }
        set index 0
        foreach field $fields {
            lset columns $index end+1 [number $field "$path line $number"]
            incr index
        }
    }
    return $columns
}

# Complex series helpers for the DC transfer

proc datasheet::coefficients {log path} {
    set result [dict create]
    foreach p {1 3 5} {
        dict set result a$p [list [log_value $log a${p}_re $path] [log_value $log a${p}_im $path]]
    }
    return $result
}

# |a1 x + a3 x^3 + a5 x^5| and its slope against |x| over |a1|
proc datasheet::transfer {coefficients x} {
    lassign [dict get $coefficients a1] r1 i1
    lassign [dict get $coefficients a3] r3 i3
    lassign [dict get $coefficients a5] r5 i5
    set wr [expr {$r1 + $r3 * $x ** 2 + $r5 * $x ** 4}]
    set wi [expr {$i1 + $i3 * $x ** 2 + $i5 * $x ** 4}]
    set dr [expr {2 * $r3 * $x + 4 * $r5 * $x ** 3}]
    set di [expr {2 * $i3 * $x + 4 * $i5 * $x ** 3}]
    set w [expr {hypot($wr, $wi)}]
    set a1 [expr {hypot($r1, $i1)}]
    if {$w == 0 || $a1 == 0} {
        fail "the fitted series has no linear term"
    }
    set magnitude [expr {abs($x) * $w}]
    set slope [expr {($w + $x * ($wr * $dr + $wi * $di) / $w) / $a1}]
    return [list $magnitude $slope]
}

# Generated-file headers

proc datasheet::generated_by {command sources} {
    return "Generated by make datasheet ([string trim $command]) from [join $sources {, }]"
}

# A tEXt chunk after IHDR names the generator inside a PNG
proc datasheet::png_comment {path text} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        fail "$path is not a PNG"
    }
    set body "Comment\x00[encoding convertto iso8859-1 $text]"
    set chunk [binary format I [string length $body]]tEXt$body[binary format I [zlib crc32 tEXt$body]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 32]$chunk[string range $data 33 end]
    close $channel
}

# Plots

proc datasheet::write_data {path header rows} {
    set lines [list "# $header"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    write_text $path "[join $lines \n]\n"
}

proc datasheet::gnuplot {name header script} {
    variable root
    variable data
    set gp [file join $data $name.gp]
    set png [file join $root doc plots $name.png]
    file mkdir [file dirname $png]
    write_text $gp "# $header\nset terminal pngcairo size 640,400 font \"sans,10\"\nset output \"$png\"\n$script\n"
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        fail "gnuplot $gp: $message"
    }
    if {![file isfile $png]} {
        fail "gnuplot wrote no $png"
    }
    png_comment $png $header
    return $png
}

proc datasheet::plot_corners {header config table} {
    variable data
    set rows {}
    set index 0
    foreach corner [corner_names $config] {
        set line [list $index $corner]
        foreach name {conversion_gain im3} {
            set row [find_row $config $name]
            if {![dict exists $table $name $corner]} {
                fail "row $name has no value at $corner"
            }
            lappend line [lindex [worst $row [dict get $table $name $corner]] 2]
        }
        lappend rows $line
        incr index
    }
    write_data [file join $data corners.dat] "$header\n# index corner conversion_gain_db im3_dbc" $rows
    set gain_min [dict get [find_row $config conversion_gain] min]
    set im3_max [dict get [find_row $config im3] max]
    gnuplot corners $header [string map [list @DATA@ [file join $data corners.dat] @GAIN@ $gain_min @IM3@ $im3_max @LAST@ [expr {$index - 0.5}]] {
set termoption noenhanced
set multiplot layout 2,1
set grid ytics
set xrange [-0.5:@LAST@]
unset key
set lmargin 10
set ylabel "conversion gain (dB)"
set format x ""
set yrange [@GAIN@ - 2:*]
set label 1 "limit" at graph 0.99, first @GAIN@ right offset 0,0.8 textcolor rgb "red" front
plot "@DATA@" using 1:3 with linespoints pt 7 lw 2, \
     @GAIN@ with lines dt 2 lc rgb "red"
set format x "%g"
set ylabel "IM3 (dBc)"
set yrange [*:@IM3@ + 2]
set label 1 "limit" at graph 0.99, first @IM3@ right offset 0,0.8 textcolor rgb "red" front
plot "@DATA@" using 1:4:xtic(2) with linespoints pt 7 lw 2 lc rgb "dark-green", \
     @IM3@ with lines dt 2 lc rgb "red"
unset multiplot
}]
}

# Model IM3 against tone level, each run as the model bench runs its two tones
proc datasheet::plot_im3_level {header folder binary} {
    variable data
    variable flo
    set args_path [file join $folder model.args]
    set plusargs [read_args $args_path]
    set log_path [file join $folder command.log]
    set log [read_log $log_path]
    set spice [log_value $log im3_spice_dbc $log_path]
    set model [log_value $log im3_model_dbc $log_path]
    if {![file executable $binary]} {
        fail "no model binary $binary (make model-build)"
    }
    set half_pi [expr {acos(-1) / 2}]
    set block 24
    set offsets {-8 -6 -4 -2 2 4 6 8}
    set rows {}
    for {set step 0} {$step < 10} {incr step} {
        set level [expr {0.05 + $step * 0.25 / 9}]
        set tones [file join $data im3_level_$step.tones]
        set out [file join $data im3_level_$step.txt]
        fit::write_tones $tones [list [list 4e6 $level -$half_pi] [list 6e6 $level -$half_pi]]
        if {[catch {exec $binary {*}$plusargs +tones=$tones +settle=5e-7 +window=1e-6 +block=$block +out=$out 2>@1} message]} {
            fail "model run at [format %.0f [expr {1000 * $level}]] mV: $message"
        }
        lassign [read_receiver $out] times i_values q_values
        set amplitudes [fit::spectrum $times $i_values $q_values [lmap m $offsets {expr {$m * 1e6}}] \
            [expr {$block / $flo}] [expr {16 * $block}]]
        set products [dict create]
        foreach m $offsets a $amplitudes {
            dict set products $m $a
        }
        lappend rows [list [format %.2f [expr {1000 * $level}]] [format %.3f [fit::im3_dbc $products]]]
    }
    write_data [file join $data im3_level.dat] "$header\n# level_mv im3_dbc" $rows
    write_data [file join $data im3_points.dat] "$header\n# level_mv im3_spice_dbc im3_model_dbc" [list [list 200 $spice $model]]
    gnuplot im3_level $header [string map [list @DATA@ [file join $data im3_level.dat] @POINTS@ [file join $data im3_points.dat]] {
set grid
set key bottom right
set xlabel "tone level, each of two (mV peak differential)"
set ylabel "IM3 (dBc)"
set xrange [0:320]
plot "@DATA@" using 1:2 with linespoints pt 7 lw 2 title "model at tt", \
     "@POINTS@" using 1:3 with points pt 6 ps 2 lw 2 title "model bench at 200 mV", \
     "@POINTS@" using 1:2 with points pt 5 ps 1.5 lc rgb "red" title "transistors at 200 mV"
}]
}

proc datasheet::plot_transfer {header folder} {
    variable data
    lassign [read_sweep [file join $folder sweep.txt]] levels re im
    set log_path [file join $folder command.log]
    set coefficients [coefficients [read_log $log_path] $log_path]
    set points {}
    foreach level $levels r $re i $im {
        lappend points [list [expr {1000 * $level}] [expr {1000 * hypot($r, $i)}]]
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set line {}
    for {set k 0} {$k <= 180} {incr k} {
        set x [expr {$low + ($high - $low) * $k / 180.0}]
        lassign [transfer $coefficients $x] magnitude slope
        lappend line [list [format %.3f [expr {1000 * $x}]] [format %.6g [expr {1000 * $magnitude}]] [format %.6g $slope]]
    }
    write_data [file join $data transfer_points.dat] "$header\n# level_mv carrier_mv" $points
    write_data [file join $data transfer_fit.dat] "$header\n# level_mv fitted_carrier_mv slope_over_a1" $line
    gnuplot transfer $header [string map [list @POINTS@ [file join $data transfer_points.dat] @FIT@ [file join $data transfer_fit.dat]] {
set multiplot layout 2,1
set grid
set lmargin 10
set key top center
set ylabel "carrier (mV)"
set format x ""
plot "@POINTS@" using 1:2 with points pt 7 title "DC sweep, LO running", \
     "@FIT@" using 1:2 with lines lw 2 title "|a1 x + a3 x^3 + a5 x^5|"
set format x "%g"
set xlabel "differential DC input (mV)"
set ylabel "slope / |a1|"
set key bottom center
plot "@FIT@" using 1:3 with lines lw 2 lc rgb "dark-green" title "d|z|/d|x| over |a1|"
unset multiplot
}]
}

proc datasheet::plot_trim {header dies trimmed_min held_min} {
    variable data
    set rows {}
    foreach die $dies {
        lassign $die corner sample before after held
        lappend rows [list "\"$corner $sample\"" $before $after $held]
    }
    write_data [file join $data trim.dat] "$header\n# die before_db after_db held_db" $rows
    set top [expr {10 * ceil([tcl::mathfunc::max {*}[concat {*}[lmap row $rows {lrange $row 1 3}]]] / 10.0) + 10}]
    gnuplot trim $header [string map [list @DATA@ [file join $data trim.dat] @TRIMMED@ $trimmed_min @HELD@ $held_min @TOP@ $top] {
set termoption noenhanced
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set grid ytics
set key outside top center horizontal
set ylabel "leakage below the converted level (dB)"
set yrange [0:@TOP@]
set xtics rotate by -45 font ",8"
plot "@DATA@" using 2:xtic(1) title "before trim", \
     "" using 3 title "after trim", \
     "" using 4 title "code held", \
     @TRIMMED@ with lines dt 2 lw 2 lc rgb "red" title "after-trim limit", \
     @HELD@ with lines dt 3 lw 2 lc rgb "dark-red" title "held limit"
}]
}

proc datasheet::plot_filter {header folder} {
    variable data
    variable flo
    set path [file join $folder ac filter_ac.dat]
    lassign [measure::read_columns $path 3] freqs re im
    set log_path [file join $folder command.log]
    set log [read_log $log_path]
    set f0 [expr {1e6 * [log_value $log f0_mhz $log_path]}]
    set q [log_value $log filter_q $log_path]
    set gain [log_value $log filter_dc_gain $log_path]
    if {$f0 <= 0 || $q <= 0 || $gain <= 0} {
        fail "$log_path: f0, Q and DC gain must be positive"
    }
    set pi [expr {acos(-1)}]
    set rows {}
    foreach f $freqs r $re i $im {
        if {$r == 0 && $i == 0} {
            fail "$path: zero response at $f Hz"
        }
        lassign [fit::biquad_response $gain [expr {2 * $pi * $f0}] $q [expr {2 * $pi * $f}]] fr fi
        lappend rows [list [format %.6g [expr {$f / 1e6}]] [format %.4f [expr {20 * log10(hypot($r, $i))}]] [format %.4f [expr {20 * log10(hypot($fr, $fi))}]]]
    }
    write_data [file join $data filter.dat] "$header\n# freq_mhz measured_db biquad_db" $rows
    gnuplot filter $header [string map [list @DATA@ [file join $data filter.dat] @F0@ [format %.2f [expr {$f0 / 1e6}]] @Q@ [format %.3f $q]] {
set logscale x
set grid xtics mxtics ytics
set xrange [0.01:200]
set format x "%g"
set xlabel "frequency (MHz)"
set ylabel "|H| (dB)"
set key bottom left
plot "@DATA@" using 1:2 with lines lw 3 title "filter .ac", \
     "@DATA@" using 1:3 with lines dt 2 lw 2 lc rgb "black" title "biquad, f0 @F0@ MHz, Q @Q@"
}]
}

proc datasheet::layer_properties {} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set lyp [file join $pdk sky130A libs.tech klayout tech sky130A.lyp]
    if {![file isfile $lyp]} {
        fail "no layer properties $lyp"
    }
    return $lyp
}

proc datasheet::layout_picture {header cell layout} {
    variable root
    set gds [file join $layout $cell.gds]
    if {![file isfile $gds]} {
        fail "no layout $gds (make layout)"
    }
    set lyp [layer_properties]
    set png [file join $root doc plots ${cell}_layout.png]
    file mkdir [file dirname $png]
    if {[catch {exec klayout -zz -rd gds=$gds -rd png=$png -rd lyp=$lyp -r [file join $root doc gen layout_png.py] 2>@1} message]} {
        fail "klayout on $gds: $message"
    }
    if {![file isfile $png]} {
        fail "klayout wrote no $png"
    }
    png_comment $png $header
    return $png
}

# Pins of the channel's subcircuit

proc datasheet::subckt_pins {path name} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" [string trim $line] -> rest]} {
            set pins [regexp -all -inline {\S+} $rest]
            if {[llength $pins] == 0} {
                fail "$path: $name has no pins"
            }
            return $pins
        }
    }
    fail "$path holds no subcircuit $name"
}

proc datasheet::pin_cells {names} {
    variable pins
    foreach name [dict keys $pins] {
        if {$name ni $names} {
            fail "pin $name is described but is no pin of the subcircuit"
        }
    }
    set cells [list {pin direction function}]
    foreach name $names {
        if {![dict exists $pins $name]} {
            fail "pin $name of the subcircuit has no description"
        }
        lassign [dict get $pins $name] direction function
        lappend cells [list $name $direction $function]
    }
    return $cells
}

proc datasheet::condition_cells {config} {
    set cells [list {corner process VDD temperature {resistors and capacitors}}]
    foreach corner [dict get $config corners] {
        set vdd [number [dict get $corner vdd] "vdd of corner [dict get $corner name]"]
        set temp [number [dict get $corner temp] "temp of corner [dict get $corner name]"]
        set values {}
        foreach key {res cap} {
            lappend values [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        set rc [expr {[lindex $values 0] eq [lindex $values 1] ? [lindex $values 0] : "res [lindex $values 0], cap [lindex $values 1]"}]
        lappend cells [list [dict get $corner name] [dict get $corner process] "[show $vdd] V" "[show $temp] \u00b0C" $rc]
    }
    return $cells
}

# Trim procedure figures from trim/trim.tcl

proc datasheet::trim_figures {} {
    if {![regexp {array set option \{([^\}]*)\}} [info body trim::search] -> defaults] || [catch {dict size $defaults}]} {
        fail "trim/trim.tcl: no option defaults in trim::search"
    }
    foreach key {-step_mv -level_mv -limit_db} {
        if {![dict exists $defaults $key]} {
            fail "trim/trim.tcl: no default $key"
        }
    }
    return [dict create codes $trim::spread_codes reset $trim::reset_code last $trim::last_code \
        step_mv [dict get $defaults -step_mv] level_mv [dict get $defaults -level_mv] limit_db [dict get $defaults -limit_db]]
}

# Template

proc datasheet::fill {template values} {
    set used {}
    set text $template
    foreach name [lsort -unique [regexp -all -inline {@[A-Z0-9_]+@} $template]] {
        set key [string trim $name @]
        if {![dict exists $values $key]} {
            fail "the template's placeholder $name has no value"
        }
        lappend used $key
    }
    foreach key [dict keys $values] {
        if {$key ni $used} {
            fail "the template has no placeholder @$key@"
        }
    }
    return [string map [concat {*}[lmap {key value} $values {list @$key@ $value}]] $text]
}

proc datasheet::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc datasheet::main {argv} {
    variable root
    variable config
    variable template
    variable data
    set layout [file join $root build layout]
    set run build/signoff/dumtanh
    set arguments $argv
    if {[lindex $arguments 0] eq "--layout"} {
        if {[llength $arguments] < 2} {
            fail "usage: tclsh doc/gen/datasheet.tcl ?--layout DIR? ?RUN?"
        }
        set layout [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1} {
        fail "usage: tclsh doc/gen/datasheet.tcl ?--layout DIR? ?RUN?"
    }
    if {[llength $arguments] == 1} {
        set run [lindex $arguments 0]
    }
    set folder [file normalize [expr {[file pathtype $run] eq "relative" ? [file join $root $run] : $run}]]
    if {![file isdirectory $folder]} {
        fail "no signoff run $folder (signoff run $config)"
    }
    set shown [relative $folder]
    set command "tclsh doc/gen/datasheet.tcl [join $argv { }]"
    set data [file join $root build datasheet]
    file mkdir $data

    # Inputs, all read before any file is written
    set settings [read_config [file join $root $config]]
    set corners [corner_names $settings]
    set table [pivot $settings [read_values [file join $folder spec values.csv] $settings]]
    set dies [trim_dies $folder $corners]
    set trim [trim_figures]
    set model [file join $folder spec model tt]
    set binary [file join $root build model obj Vmodel_bench]
    foreach path [list [file join $model ac filter_ac.dat] [file join $model sweep.txt] [file join $model model.args] \
            [file join $layout doublet.gds] [file join $layout mixer_quad.gds] [file join $layout lo_buffer.gds] [layer_properties]] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }
    if {![file executable $binary]} {
        fail "no model binary $binary (make model-build)"
    }
    set model_log [read_log [file join $model command.log]]
    set spice_im3 [log_value $model_log im3_spice_dbc [file join $model command.log]]
    set model_cells [extracted_cells $model]
    set model_core schematic
    if {"doublet" in $model_cells && "mixer_quad" in $model_cells} { set model_core "extracted core" }
    set drawn 1
    foreach cell {lowpass_filter doublet load_cmfb offset_dac mixer_quad lo_buffer bias} {
        if {$cell ni $model_cells} { set drawn 0 }
    }
    if {$drawn} { set model_core extracted }
    set results [results_cells $folder $settings $table]
    set corner_run [row_run $folder [find_row $settings conversion_gain] [dict get $table conversion_gain]]
    set im3_run [row_run $folder [find_row $settings im3] [dict get $table im3]]
    set trim_run [row_run $folder [find_row $settings carrier_leakage_trimmed] [dict get $table carrier_leakage_trimmed]]
    set pins [pin_cells [subckt_pins [file join $root spice dumtanh.spice] dumtanh]]

    # Document
    set values [dict create \
        RUN $shown \
        PINS [list_table $pins {12 12 76}] \
        CONDITIONS [list_table [condition_cells $settings] {16 16 16 20 32}] \
        RESULTS [list_table $results "30 12 8 [lrepeat [llength $corners] 8] 10"] \
        TRIM_CODES [join [dict get $trim codes] ", "] \
        TRIM_RESET [dict get $trim reset] \
        TRIM_LAST [dict get $trim last] \
        TRIM_STEP [dict get $trim step_mv] \
        TRIM_LEVEL [dict get $trim level_mv] \
        TRIM_LIMIT [dict get $trim limit_db] \
        HELD_LIMIT [show [dict get [find_row $settings carrier_leakage_held] min]] \
        DIES [llength $dies] \
        CORNERS_RUN [expr {$corner_run eq $im3_run ? $corner_run : "$corner_run and $im3_run"}] \
        MODEL_CORE $model_core \
        TRIM_RUN $trim_run \
        SPICE_IM3 [show $spice_im3] \
        LAYOUT [relative $layout]]
    set text [fill [read_text [file join $root $template]] $values]

    # Plots
    set pictures {}
    set tail "edit doc/gen/datasheet.tcl instead"
    set header [generated_by $command [list $shown/spec/values.csv]]
    lappend pictures [plot_corners "$header; $tail" $settings $table]
    set header [generated_by $command [list $shown/spec/model/tt/model.args [relative $binary]]]
    lappend pictures [plot_im3_level "$header; $tail" $model $binary]
    set header [generated_by $command [list $shown/spec/model/tt/sweep.txt $shown/spec/model/tt/command.log]]
    lappend pictures [plot_transfer "$header; $tail" $model]
    set header [generated_by $command [list $shown/spec/trim]]
    lappend pictures [plot_trim "$header; $tail" $dies \
        [dict get [find_row $settings carrier_leakage_trimmed] min] [dict get [find_row $settings carrier_leakage_held] min]]
    set header [generated_by $command [list $shown/spec/model/tt/ac/filter_ac.dat $shown/spec/model/tt/command.log]]
    lappend pictures [plot_filter "$header; $tail" $model]
    foreach cell {doublet mixer_quad lo_buffer ota lowpass_filter offset_dac load_cmfb bias} {
        set header [generated_by $command [list [relative [file join $layout $cell.gds]]]]
        lappend pictures [layout_picture "$header; edit doc/gen/layout_png.py instead" $cell $layout]
    }

    # The datasheet last, so that a failed plot leaves the old one in place
    set header ".. [generated_by $command [list $shown $template]]; edit $template instead."
    write_text [file join $root doc datasheet.rst] "$header\n\n$text"
    puts "wrote doc/datasheet.rst"
    foreach picture $pictures {
        puts "wrote [relative $picture] ([file size $picture] bytes)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $datasheet::root bench lib measure.tcl]
    source [file join $datasheet::root model fit.tcl]
    source [file join $datasheet::root trim trim.tcl]
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
