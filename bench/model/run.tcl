# Model bench: fits the behavioural model to the transistors at this corner, runs it,
# and compares its IM3 through the running LO with the transistors' static-quad IM3.
#   1. filter .ac from the source to the doublet gates -> biquad f0, Q
#   2. two tones, quad static -> transistor IM3 at the load, filter IM3 at the doublet gates
#   3. DC sweep, 11 levels to +-450 mV, LO running -> carrier phasors -> z = a0 + a1 x + a3 x^3 + a5 x^5
#   4. the Verilator model: two tones -> model IM3; 16-QAM multisine -> ACPR
# usage: tclsh bench/model/run.tcl ?--cycles N? ?--window N?
#   cycles: LO cycles of each sweep run; window: the first N of them in the carrier's DFT
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. .. model fit.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root bench model]
set binary [file join $root build model obj Vmodel_bench]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

set cycles 20
set window ""
foreach {option value} $argv {
    if {$option ni {--cycles --window} || ![string is integer -strict $value] || $value < 2 || $value > 1000} {
        fail "usage: tclsh bench/model/run.tcl ?--cycles N? ?--window N?"
    }
    set [string range $option 2 end] $value
}
if {[llength $argv] % 2} {
    fail "usage: tclsh bench/model/run.tcl ?--cycles N? ?--window N?"
}
if {$window eq ""} {
    set window $cycles
}
if {$window > $cycles} {
    fail "window of $window cycles is longer than the $cycles simulated"
}
if {![file executable $binary]} {
    fail "no model binary $binary (make model-build)"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
if {[info exists env(DUMTANH_RELTOL)] && !([string is double -strict $env(DUMTANH_RELTOL)] && $env(DUMTANH_RELTOL) > 0 && $env(DUMTANH_RELTOL) < 1)} {
    fail "DUMTANH_RELTOL is not a positive number under 1: \"$env(DUMTANH_RELTOL)\""
}
set folder $env(SIGNOFF_DIR)
set flo 2.4e9
set levels {-0.45 -0.36 -0.27 -0.18 -0.09 0 0.09 0.18 0.27 0.36 0.45}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one ngspice run of a deck of this folder, with the corner's header, netlist and channel
proc simulate {name deck {extra {}} {control {}}} {
    global root here folder env
    set body {}
    foreach line [split [read_text [file join $here $deck]] \n] {
        if {[string trim $line] eq ".end"} continue
        if {[string trim $line] eq ".include channel.inc"} {
            lappend body {*}[split [read_text [file join $here channel.inc]] \n]
            continue
        }
        lappend body $line
    }
    set lines [list "* model bench run $name" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/dumtanh.spice" \
        {*}[lrange $body 1 end] {*}$extra]
    if {[info exists env(DUMTANH_RELTOL)]} {
        lappend lines ".options reltol=$env(DUMTANH_RELTOL)"
    }
    lappend lines {*}$control ".end"
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]
    set log [read_text [file join $run run.log]]
    if {$status || [regexp -line -nocase {^(error|.*fatal|.*singular matrix|.*timestep too small|.*no such vector).*$} $log error]} {
        fail "run $name failed: [expr {$status ? $message : $error}]"
    }
    return $run
}

# 1. filter response
set run [simulate ac ac.sp]
set freqs {}
set re {}
set im {}
foreach line [split [string trim [read_text [file join $run filter_ac.dat]]] \n] {
    if {[llength $line] != 3} {
        fail "unreadable line in filter_ac.dat: $line"
    }
    lassign $line f r i
    lappend freqs $f
    lappend re $r
    lappend im $i
}
# the biquad up to the specified 12 MHz corner, which holds every input tone of the model
set biquad [fit::biquad $freqs $re $im 12e6]
puts [format "f0_mhz = %.4f" [expr {[dict get $biquad f0] / 1e6}]]
puts [format "corner_mhz = %.4f" [expr {[fit::corner [dict get $biquad f0] [dict get $biquad q]] / 1e6}]]
puts [format "filter_q = %.4f" [dict get $biquad q]]
puts [format "filter_dc_gain = %.4f" [dict get $biquad gain]]
puts [format "filter_fit_err_pct = %.3f" [expr {100 * [dict get $biquad error]}]]
puts [format "filter_excess_delay_ns = %.3f" [expr {1e9 * [dict get $biquad delay]}]]

# 2. transistor IM3 with the quad static, and the filter's own at the doublet gates
set run [simulate twotone twotone.sp]
lassign [measure::read_columns [file join $run twotone.dat] 4] time out - filter
lassign [measure::tone_amplitudes $time $out {4e6 6e6 2e6 8e6} 500e-9 1.5e-6] t1 t2 p1 p2
set im3_spice [measure::im3_dbc $t1 $t2 $p1 $p2]
lassign [measure::tone_amplitudes $time $filter {4e6 6e6 2e6 8e6} 500e-9 1.5e-6] t1 t2 p1 p2
set im3_filter [measure::im3_dbc $t1 $t2 $p1 $p2]
puts [format "im3_spice_dbc = %.3f" $im3_spice]
puts [format "filter_im3_dbc = %.3f" $im3_filter]

# 3. DC sweep with the LO running, carrier phasor against the LO at the quad gates
set control [list ".param cycles=$cycles" ".control" "set num_threads=1"]
foreach level $levels index [lsearch -all $levels *] {
    lappend control "alterparam vin=$level" "reset" "run" \
        "wrdata sweep_$index.dat v(outp)-v(outn) v(xdut.gp)-v(xdut.gn)" "destroy all"
}
lappend control "rusage all" "quit" ".endc"
set run [simulate sweep sweep.sp {} $control]
set carrier_re {}
set carrier_im {}
set sweep_table {}
foreach level $levels index [lsearch -all $levels *] {
    lassign [measure::read_columns [file join $run sweep_$index.dat] 4] time out - gate
    set t1 [expr {$window / $flo}]
    lassign [measure::dft_bin $time $out $flo 0 $t1] amplitude phase
    lassign [measure::dft_bin $time $gate $flo 0 $t1] - lo_phase
    set angle [expr {($phase - $lo_phase) * acos(-1) / 180}]
    lappend carrier_re [expr {$amplitude * cos($angle)}]
    lappend carrier_im [expr {$amplitude * sin($angle)}]
    lappend sweep_table [format "%.3f %.9e %.9e" $level [lindex $carrier_re end] [lindex $carrier_im end]]
}
set channel [open [file join $folder sweep.txt] w]
puts $channel "# level_v carrier_re_v carrier_im_v (against the LO at the quad gates), cycles 1 to $window"
puts $channel [join $sweep_table \n]
close $channel
set series [fit::series $levels $carrier_re $carrier_im]
foreach p {0 1 3 5} {
    lassign [dict get $series a$p] r i
    puts [format "a${p}_re = %.6e" $r]
    puts [format "a${p}_im = %.6e" $i]
}
puts [format "fit_rms_uv = %.3f" [expr {1e6 * [dict get $series rms]}]]

# 4. the model
set plusargs [list +f0=[dict get $biquad f0] +q=[dict get $biquad q]]
foreach p {0 1 3 5} {
    lassign [dict get $series a$p] r i
    lappend plusargs +a${p}_re=$r +a${p}_im=$i
}
set channel [open [file join $folder model.args] w]
puts $channel [join $plusargs \n]
close $channel
set block 24
set block_s [expr {$block / $flo}]

proc model {name tones settle span} {
    global binary folder plusargs block
    fit::write_tones [file join $folder $name.tones] $tones
    set out [file join $folder $name.txt]
    if {[catch {exec $binary {*}$plusargs +tones=[file join $folder $name.tones] +settle=$settle \
            +window=$span +block=$block +out=$out > [file join $folder $name.log] 2>@1} message]} {
        fail "model run $name failed: $message"
    }
    set times {}
    set i_values {}
    set q_values {}
    foreach line [split [string trim [read_text $out]] \n] {
        if {[llength $line] != 3} {
            fail "unreadable line in $out: $line"
        }
        lassign $line t i q
        lappend times $t
        lappend i_values $i
        lappend q_values $q
    }
    return [list $times $i_values $q_values]
}

# two 200 mV tones, as the transistors had them (sine phase)
set half_pi [expr {acos(-1) / 2}]
lassign [model twotone [list [list 4e6 0.2 -$half_pi] [list 6e6 0.2 -$half_pi]] 500e-9 1e-6] times i_values q_values
set offsets {-8 -6 -4 -2 2 4 6 8}
set amplitudes [fit::spectrum $times $i_values $q_values [lmap m $offsets {expr {$m * 1e6}}] $block_s [expr {16 * $block}]]
set products [dict create]
foreach m $offsets a $amplitudes {
    dict set products $m $a
}
set im3_model [fit::im3_dbc $products]
puts [format "im3_model_dbc = %.3f" $im3_model]
puts [format "im3_error_db = %.3f" [expr {abs($im3_model - $im3_spice)}]]
# the filter's IM3 at 4 to 6 MHz under the model's, whose sweep holds the doublet, the quad and
# the filter at DC: the DC sweep cannot see the filter's distortion at the tones
puts [format "filter_im3_margin_db = %.3f" [expr {$im3_model - $im3_filter}]]

# seeded 16-QAM multisine, 64 tones over +-5 MHz, 283 mV peak (3 dB under 400 mV)
set spacing [expr {10e6 / 64}]
set tones [fit::multisine 1 [expr {0.4 / sqrt(2)}]]
lassign [model acpr $tones 500e-9 [expr {2 / $spacing}]] times i_values q_values
set bins {}
for {set k -192} {$k <= 192} {incr k} {
    lappend bins [expr {$k * $spacing / 2}]
}
set amplitudes [fit::spectrum $times $i_values $q_values $bins $block_s [expr {16 * $block}]]
set acpr [fit::acpr_dbc $bins $amplitudes 5e6 15e6]
puts [format "acpr_dbc = %.3f" $acpr]
set channel [open [file join $folder acpr_spectrum.txt] w]
puts $channel "# offset_hz amplitude_v (the carrier's RF component at f_LO + offset)"
foreach f $bins a $amplitudes {
    puts $channel [format "%.1f %.6e" $f $a]
}
close $channel
