# Trim bench: the production trim search on one die, then the held code at the supply and temperature extremes
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. .. trim trim.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]

# optional reltol and maximum step overrides for the tolerance checks
foreach name {DUMTANH_RELTOL DUMTANH_TMAX} {
    if {[info exists env($name)] && !([string is double -strict $env($name)] && $env($name) > 0 && $env($name) < 1)} {
        puts stderr "trim bench: $name is not a positive number under 1: \"$env($name)\""
        exit 1
    }
}
# optional input offset, a test stimulus from the bench's source: --offset VOLTS (differential DC)
set offset 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "--offset" && [string is double -strict [lindex $argv 1]]} {
    set offset [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh bench/trim/run.tcl ?--offset VOLTS?"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set flo 2.4e9
set level 0.2
set runs 0

# one carrier run of the gain deck with its code, input, supply and temperature overridden
proc carrier {name code vin vdd temp} {
    global root folder flo runs env
    set deck [split [read [set channel [open [file join $root bench gain.sp]]]] \n]
    close $channel
    set body {}
    foreach line [lrange $deck 1 end] {
        if {[string trim $line] eq ".end"} continue
        lappend body [regsub {^\.include \.\./} $line ".include $root/"]
    }
    set lines [list "* trim run $name" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        {*}$body \
        ".param code=$code vin=$vin vdd=$vdd" ".temp $temp"]

    # the override comes last, since ngspice keeps the last value of an option
    if {[info exists env(DUMTANH_RELTOL)]} {
        lappend lines ".options reltol=$env(DUMTANH_RELTOL)"
    }
    if {[info exists env(DUMTANH_TMAX)]} {
        lappend lines ".param tmax=$env(DUMTANH_TMAX)"
    }
    set text [join [list {*}$lines ".end"] \n]
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel $text
    close $channel
    set status [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]
    incr runs
    set log [read [set channel [open [file join $run run.log]]]]
    close $channel
    if {$status || [regexp -line -nocase {^(error|.*fatal|.*singular matrix|.*timestep too small).*$} $log error]} {
        puts stderr "trim run $name failed: [expr {$status ? $message : $error}]"
        exit 1
    }
    lassign [measure::read_columns [file join $run gain_out.dat] 6] time out
    lassign [measure::dft_bin $time $out $flo 0 [expr {100 / $flo}]] amplitude
    return [measure::carrier_power $amplitude]
}

# the search runs at 1.8 V and 27 C on the corner's process, as in production test
set vdd 1.8
set temp 27

# reference: the converted 200 mV level at the reset code
set converted [carrier converted 32 $level $vdd $temp]
puts [format "converted_dbm = %.4f" [expr {10 * log10($converted / 1e-3)}]]

# the production search at this supply and temperature
proc leakage {code} {
    global vdd temp offset
    return [carrier code$code $code $offset $vdd $temp]
}
set status [catch {trim::search -measure leakage -converted $converted} result options]
if {$status} {
    set known [lindex [dict get $options -errorcode] 2]
    if {[lindex [dict get $options -errorcode] 0] ne "TRIM"} {
        puts stderr "trim bench: $result"
        exit 1
    }
    puts stderr "trim rejects this die: $result"
    set result $known
}
if {[dict exists $result before_db]} {
    puts [format "before_db = %.3f" [dict get $result before_db]]
}
if {[dict exists $result b]} {
    set step [expr {[dict get $result b] / sqrt($converted) * 1e3 * $level}]
    puts [format "dac_step_mv = %.4f" $step]
    puts [format "dac_range_mv = %.3f" [expr {63 * $step}]]
    puts [format "raw_offset_mv = %.3f" [expr {([dict get $result vertex] - 32) * $step}]]
}
if {![dict exists $result code]} {
    # no code was chosen, so the trimmed rows have no figure and fail
    puts "trim_runs = $runs"
    exit 0
}
set code [dict get $result code]
puts "code = $code"
puts [format "after_db = %.3f" [dict get $result after_db]]

# the chosen code held at the supply and temperature extremes
set held {}
foreach supply {1.62 1.98} {
    foreach corner_temp {-40 125} {
        set power [carrier held_${supply}_$corner_temp $code $offset $supply $corner_temp]
        lappend held [measure::db_below $converted $power]
    }
}
puts [format "held_db = %.3f" [tcl::mathfunc::min {*}$held]]
puts "trim_runs = $runs"
