# Headroom bench: saturation margins of the stacked devices over a differential DC sweep, quad static

namespace eval headroom {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable role_names {tail input load fold sink switch ota_top ota_cascode ota_sink ota_input ota_tail}
}

proc headroom::fail {message} {
    return -code error -level 2 -errorcode [list HEADROOM $message] $message
}

proc headroom::read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE cards, continuations joined, comments dropped, lower case
proc headroom::cards {path} {
    set cards {}
    foreach line [split [read_text $path] \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail "$path: continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Instance name, nodes and model of an X card, parameters dropped
proc headroom::instance {card} {
    # Quoted and braced parameter values hold spaces
    regsub -all {'[^']*'|"[^"]*"|\{[^\}]*\}} $card x card
    regsub -all {\s*=\s*} $card = card
    set tokens {}
    foreach token [regexp -all -inline {\S+} $card] {
        if {[string first = $token] >= 0 || $token eq "params:"} {
            break
        }
        lappend tokens $token
    }
    if {[llength $tokens] < 3} {
        fail "instance card without nodes and model: $card"
    }
    return [list [lindex $tokens 0] [lrange $tokens 1 end-1] [lindex $tokens end]]
}

# Subcircuit name -> list of its X cards
proc headroom::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set current ""
        foreach card [cards $path] {
            set words [regexp -all -inline {\S+} $card]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    if {$current ne ""} {
                        fail "$path: .subckt [lindex $words 1] inside $current"
                    }
                    set current [lindex $words 1]
                    if {$current eq ""} {
                        fail "$path: .subckt without a name"
                    }
                    # ngspice keeps the first definition of a name and ignores the others
                    set repeated [dict exists $subckts $current]
                    if {!$repeated} {
                        dict set subckts $current {}
                    }
                }
                .ends {
                    if {$current eq ""} {
                        fail "$path: .ends outside a subcircuit"
                    }
                    set current ""
                }
                x* {
                    if {$current ne "" && !$repeated} {
                        dict lappend subckts $current $card
                    }
                }
            }
        }
        if {$current ne ""} {
            fail "$path: subcircuit $current has no .ends"
        }
    }
    return $subckts
}

proc headroom::is_mosfet {model} {
    expr {[string match sky130_fd_pr__* $model] && [string first fet $model] >= 0}
}

# Every MOSFET below a subcircuit as {path model}
proc headroom::flatten {subckts cell prefix} {
    if {![dict exists $subckts $cell]} {
        fail "no subcircuit $cell"
    }
    set devices {}
    foreach card [dict get $subckts $cell] {
        lassign [instance $card] name nodes model
        set path $prefix.$name
        if {[is_mosfet $model]} {
            if {[llength $nodes] != 4} {
                fail "MOSFET $path has [llength $nodes] nodes, expected 4"
            }
            lappend devices [list $path $model]
        } elseif {[dict exists $subckts $model]} {
            lappend devices {*}[flatten $subckts $model $path]
        } elseif {![string match sky130_fd_pr__* $model]} {
            fail "instance $path of $cell uses $model, which no netlist defines"
        }
    }
    return $devices
}

# ngspice's name of the BSIM model card inside a kit MOSFET
proc headroom::ngspice_name {path model} {
    return "m.$path.m$model"
}

# Roles file: glob on the flattened path, then the role
proc headroom::read_roles {path} {
    variable role_names
    set roles {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number: expected a pattern and a role"
        }
        lassign $fields pattern role
        if {$role ni $role_names} {
            fail "$path line $number: unknown role \"$role\""
        }
        lappend roles [list [string tolower $pattern] $role]
    }
    if {[llength $roles] == 0} {
        fail "$path holds no roles"
    }
    return $roles
}

# Devices with a role as {path model role}, in the order of the roles file; the first match wins
proc headroom::assign {devices roles} {
    set assigned {}
    set taken {}
    foreach entry $roles {
        lassign $entry pattern role
        set matched 0
        foreach device $devices {
            lassign $device path model
            if {![string match $pattern $path]} {
                continue
            }
            set matched 1
            if {$path ni $taken} {
                lappend assigned [list $path $model $role]
                lappend taken $path
            }
        }
        # A renamed device would otherwise drop out of the figures unseen
        if {!$matched} {
            fail "role pattern $pattern matches no device"
        }
    }
    return $assigned
}

# The channel above the leaf cells
proc headroom::channel_files {} {
    variable root
    list [file join $root spice dumtanh.spice]
}

# Sweep deck with the margin of every device written to results.txt
proc headroom::deck {header netlist assigned} {
    set lines [list "* headroom sweep, quad static, code 32" ".include $header" ".include $netlist"]
    foreach path [channel_files] {
        lappend lines ".include $path"
    }
    lappend lines "" \
        "vdd vdd 0 {vdd}" \
        "" \
        "* LOP high and LON low through 50 ohm" \
        "vlop lop_s 0 {vdd}" \
        "vlon lon_s 0 0" \
        "rlop lop_s lop 50" \
        "rlon lon_s lon 50" \
        "" \
        "* reset code 32 through 1k" \
        "vt5 t5 0 {vdd}" \
        "vtl tl 0 0" \
        "rt5 t5 trim5 1k"
    foreach bit {4 3 2 1 0} {
        lappend lines "rt$bit tl trim$bit 1k"
    }
    lappend lines "" \
        "* vd split around VCM through 50 ohm" \
        "vd vdiff 0 dc 0" \
        "einp inp_c 0 vcm 0 1" \
        "einn inn_c 0 vcm 0 1" \
        "ehp inp_s inp_c vdiff 0 0.5" \
        "ehn inn_s inn_c vdiff 0 -0.5" \
        "rinp inp_s inp 50" \
        "rinn inn_s inn 50" \
        "" \
        "xdut inp inn vcm lop lon outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 dumtanh" \
        "" \
        "* next driver stage" \
        "rload outp outn 100" \
        "clp outp 0 0.25p" \
        "cln outn 0 0.25p" \
        "" \
        ".dc vd -0.4 0.4 0.02"

    foreach device $assigned {
        lassign $device path model role
        set name [ngspice_name $path $model]
        if {$role eq "switch"} {
            set parameters {vgs vth id}
        } else {
            set parameters {vds vdsat id}
        }
        lappend lines ".save [join [lmap parameter $parameters {format {@%s[%s]} $name $parameter}]]"
    }

    lappend lines ".control" "set num_threads=1" "run" "echo done > results.txt"
    foreach device $assigned {
        lassign $device path model role
        set name [ngspice_name $path $model]
        # The on switch works in triode, so its margin is the overdrive
        if {$role eq "switch"} {
            lappend lines "let margin = vecmin(@$name\[vgs\] - @$name\[vth\])"
        } else {
            lappend lines "let margin = vecmin(abs(@$name\[vds\]) - abs(@$name\[vdsat\]))"
        }
        lappend lines "let current = vecmin(abs(@$name\[id\]))" \
            "echo $path \$&margin \$&current >> results.txt"
    }
    # A run started from .control prints no time of its own
    lappend lines "rusage" ".endc" ".end"
    return [join $lines \n]\n
}

# Margin in V and least current in A of every device, from the sweep
proc headroom::read_results {path assigned} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "done"} {
        fail "$path does not start with the run marker"
    }
    set results [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path: garbled line \"$line\""
        }
        lassign $fields path_name margin current
        foreach value [list $margin $current] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                fail "$path: $path_name has no finite figure (\"$line\")"
            }
        }
        dict set results $path_name [list $margin $current]
    }
    foreach device $assigned {
        if {![dict exists $results [lindex $device 0]]} {
            fail "$path has no figure for [lindex $device 0]"
        }
    }
    return $results
}

# Figures: worst margin per role and overall in mV, least fold current in uA
proc headroom::figures {assigned results} {
    variable role_names
    set worst [dict create]
    set fold ""
    foreach device $assigned {
        lassign $device path model role
        lassign [dict get $results $path] margin current
        if {![dict exists $worst $role] || $margin < [dict get $worst $role]} {
            dict set worst $role $margin
        }
        if {$role eq "fold" && ($fold eq "" || $current < $fold)} {
            set fold $current
        }
    }
    if {$fold eq ""} {
        fail "no fold device has a role, so fold_min_ua has no figure"
    }
    set figures {}
    foreach role $role_names {
        if {[dict exists $worst $role]} {
            lappend figures headroom_${role}_mv [expr {1e3 * [dict get $worst $role]}]
        }
    }
    lappend figures headroom_min_mv [expr {1e3 * [tcl::mathfunc::min {*}[dict values $worst]]}]
    lappend figures fold_min_ua [expr {1e6 * $fold}]
    return $figures
}

proc headroom::device_table {assigned results} {
    set lines [list [format "%-36s %-12s %10s %12s" device role margin_mv current_ua]]
    foreach device $assigned {
        lassign $device path model role
        lassign [dict get $results $path] margin current
        lappend lines [format "%-36s %-12s %10.1f %12.2f" $path $role [expr {1e3 * $margin}] [expr {1e6 * $current}]]
    }
    return [join $lines \n]\n
}

proc headroom::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc headroom::main {} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set; run the bench through signoff"
        }
    }
    set folder $env(SIGNOFF_DIR)

    # Devices and their roles
    set subckts [read_subckts [list $env(SIGNOFF_NETLIST) {*}[channel_files]]]
    set devices [flatten $subckts dumtanh xdut]
    set assigned [assign $devices [read_roles [file join $root bench headroom roles.txt]]]
    if {[llength $assigned] == 0} {
        fail "no device of the channel matches a role"
    }

    # One DC sweep
    set run [file join $folder sweep]
    file mkdir $run
    file delete [file join $run results.txt]
    write_file [file join $run run.sp] [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $assigned]
    set status [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]
    set log [read_text [file join $run run.log]]
    if {$status || [regexp -line -nocase {^(error|.*fatal|.*singular matrix|.*no convergence|.*timestep too small).*$} $log error]} {
        fail "headroom sweep failed: [expr {$status ? $message : $error}]"
    }
    set results [read_results [file join $run results.txt] $assigned]

    # Device table and figures
    write_file [file join $folder headroom.txt] [device_table $assigned $results]
    foreach {name value} [figures $assigned $results] {
        puts [format "%s = %.2f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main} message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
