# Stability bench: loop gains by double injection (voltage, then current) at each break of the channel
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib step.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder $env(SIGNOFF_DIR)

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one .subckt block as whole lines, continuation lines joined
proc subckt_lines {text name} {
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        lappend lines $line
    }
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "no .subckt $name"
    }
    set stop [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    return [lrange $lines $start $stop]
}

proc ports {text name} {
    return [lrange [lindex [subckt_lines $text $name] 0] 2 end]
}

# break the net at port index `position` of every instance of `cell`: the instance drives NET_INST, the rest keeps NET
proc break_ports {lines cell position tag} {
    upvar breaks breaks
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $cell]} {
            set instance [string tolower [lindex $words 0]]
            set net [lindex $words [expr {$position + 1}]]
            set driven "${net}_$instance"
            lset words [expr {$position + 1}] $driven
            lappend breaks [list $instance $tag $net $driven]
            set line [join $words " "]
        }
        lappend result $line
    }
    return $result
}

# the elements of one break: J on the load side, vby to the driver, current injection into J
proc break_elements {instance tag load driven} {
    set name ${instance}_$tag
    return [list \
        "vbx_$name j_$name $load dc 0 ac 0" \
        "vby_$name j_$name $driven dc 0 ac 0" \
        "ibi_$name 0 j_$name dc 0 ac 0"]
}

# break `net` at the devices named in `devices` that drive it: they drive NET_TAG, the rest keeps NET
proc break_drains {lines devices net tag} {
    upvar breaks breaks
    set driven "${net}_$tag"
    set result {}
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact $devices [string tolower [lindex $words 0]]] >= 0 && [string equal -nocase [lindex $words 1] $net]} {
            lset words 1 $driven
            set line [join $words " "]
            incr found
        }
        lappend result $line
    }
    if {$found != [llength $devices]} {
        error "$found of the devices $devices drive $net"
    }
    lappend breaks [list $tag out $net $driven]
    return $result
}

proc with_breaks {lines} {
    upvar breaks breaks
    set body [lrange $lines 0 end-1]
    foreach item $breaks {
        lassign $item instance tag load driven
        lappend body {*}[break_elements $instance $tag $load $driven]
    }
    lappend body [lindex $lines end]
    return $body
}

set cells [slurp $env(SIGNOFF_NETLIST)]
set ota_ports [ports $cells ota]
set cmfb_ports [ports $cells load_cmfb]

# filter: both OTA outputs and each OTA's CM control
set breaks {}
set filter [subckt_lines $cells lowpass_filter]
set filter [break_ports $filter ota [lsearch -exact $ota_ports OUTP] p]
set filter [break_ports $filter ota [lsearch -exact $ota_ports OUTN] n]
set filter [break_ports $filter ota [lsearch -exact $ota_ports CMO] c]
set filter [with_breaks $filter]
set filter_breaks $breaks

# channel: the load CM loop at VCTRL
set breaks {}
set channel [subckt_lines [slurp [file join $root spice dumtanh.spice]] dumtanh]
set channel [break_ports $channel load_cmfb [lsearch -exact $cmfb_ports VCTRL] c]
set channel [with_breaks $channel]
set channel_breaks $breaks
if {[llength $filter_breaks] != 6 || [llength $channel_breaks] != 1} {
    puts stderr "stability: expected two OTAs and one load_cmfb, found [llength $filter_breaks] and [llength $channel_breaks] breaks"
    exit 1
}

# reference core: its amplifier's output at ZPB, the PMOS gates left on the load side
set breaks {}
set reference [subckt_lines $cells bias]
if {[catch {break_drains $reference {xma1 xmal1} zpb amplifier} reference]} {
    puts stderr "stability: reference amplifier: $reference"
    exit 1
}
set reference [with_breaks $reference]
set reference_breaks $breaks
lset reference 0 [regsub -nocase {^(\.subckt\s+)bias\M} [lindex $reference 0] {\1bias_broken}]
lset reference end ".ends bias_broken"
set channel [lmap line $channel {regsub -nocase {^(xbias\s.*\s)bias$} $line {\1bias_broken}}]
if {[llength [lsearch -all -regexp $channel {bias_broken$}]] != 1} {
    puts stderr "stability: no instance xbias of bias in the channel"
    exit 1
}
# the broken filter beside the netlist's own
lset filter 0 [regsub -nocase {^(\.subckt\s+)lowpass_filter\M} [lindex $filter 0] {\1lowpass_filter_broken}]
lset filter end ".ends lowpass_filter_broken"
set channel [lmap line $channel {regsub -nocase {^(xfilter\s.*\s)lowpass_filter$} $line {\1lowpass_filter_broken}}]
if {[llength [lsearch -all -regexp $channel {lowpass_filter_broken$}]] != 1} {
    puts stderr "stability: no instance xfilter of lowpass_filter in the channel"
    exit 1
}

# loops: name, parent instance path, and the breaks they use, each with the sign of its injection
proc signed {items sign} {
    return [lmap item $items {list {*}$item $sign}]
}
set loops {}
foreach instance [lsort -unique [lmap item $filter_breaks {lindex $item 0}]] {
    set items [lsearch -all -inline -index 0 $filter_breaks $instance]
    lappend loops [list ${instance}_out xdut.xfilter [concat \
        [signed [lsearch -all -inline -index 1 $items p] 1] [signed [lsearch -all -inline -index 1 $items n] -1]]]
    lappend loops [list ${instance}_cm xdut.xfilter [signed [lsearch -all -inline -index 1 $items c] 1]]
}

# Both CM loops broken together: the OTAs' CM loops share the filter network, and each single break leaves
# the other OTA's CMFB closed, where it takes up part of the error and hides the joint mode.
set common [lsearch -all -inline -index 1 $filter_breaks c]
lappend loops [list cm_joint xdut.xfilter [signed $common 1]]
lappend loops [list cm_opposed xdut.xfilter [list [list {*}[lindex $common 0] 1] [list {*}[lindex $common 1] -1]]]
lappend loops [list load_cm xdut [signed $channel_breaks 1]]
lappend loops [list reference xdut.xbias [signed $reference_breaks 1]]

# signed sum over the breaks of a loop
proc sides {items format} {
    set text ""
    foreach item $items {
        set term [format $format {*}$item]
        if {$text eq ""} {
            set text [expr {[lindex $item end] < 0 ? "-$term" : $term}]
        } else {
            append text [expr {[lindex $item end] < 0 ? " - " : " + "}] $term
        }
    }
    return $text
}

# control: a voltage run and a current run per loop, then T = (Tv Ti - 1) / (Tv + Ti + 2)
set control {}
set run 0
foreach loop $loops {
    lassign $loop name parent items
    foreach item $items {
        lassign $item instance tag - - sign
        set phase [expr {$sign < 0 ? 180 : 0}]
        lappend control "alter @v.$parent.vby_${instance}_$tag\[acphase\] = $phase" \
            "alter @i.$parent.ibi_${instance}_$tag\[acphase\] = $phase"
    }

    foreach item $items {
        lassign $item instance tag
        lappend control "alter @v.$parent.vby_${instance}_$tag\[acmag\] = 1"
    }
    lappend control "ac dec 20 1 10g"
    set voltage ac[incr run]
    foreach item $items {
        lassign $item instance tag
        lappend control "alter @v.$parent.vby_${instance}_$tag\[acmag\] = 0"
    }
    lappend control "let vx = [sides $items "v($parent.j_%1\$s_%2\$s)"]"
    lappend control "let vy = [sides $items "v($parent.%4\$s)"]"
    lappend control "let tv_$name = -vy / vx"

    foreach item $items {
        lassign $item instance tag
        lappend control "alter @i.$parent.ibi_${instance}_$tag\[acmag\] = 1"
    }
    lappend control "ac dec 20 1 10g"
    incr run
    foreach item $items {
        lassign $item instance tag
        lappend control "alter @i.$parent.ibi_${instance}_$tag\[acmag\] = 0"
    }
    lappend control "let ix = [sides $items "i(v.$parent.vbx_%1\$s_%2\$s)"]"
    lappend control "let iy = [sides $items "i(v.$parent.vby_%1\$s_%2\$s)"]"
    lappend control "let ti = iy / ix"
    lappend control "let tt = ($voltage.tv_$name * ti - 1) / ($voltage.tv_$name + ti + 2)"
    lappend control "let tre = real(tt)" "let tim = imag(tt)"
    lappend control "wrdata loop_$name tre tim"
}

# the channel with the quad held static, inputs at VCM, code 32, the next stage as load
proc channel_deck {title source control} {
    global env filter channel reference
    return [list "* $title" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        [string tolower [join $reference \n]] \
        [string tolower [join $filter \n]] [string tolower [join $channel \n]] \
        "vdd vdd 0 {vdd}" \
        "vlop lop_s 0 {vdd}" "rlop lop_s lop 50" "rlon 0 lon 50" \
        "ecm cm0 0 vcm 0 1" {*}$source "rinp cm inp 50" "rinn cm inn 50" \
        "vt5 t5 0 {vdd}" "rt5 t5 trim5 1k" "rt0 0 tz 1k" \
        "xdut inp inn vcm lop lon outp outn trim5 tz tz tz tz tz vdd 0 dumtanh" \
        "rload outp outn 100" "clp outp 0 0.25p" "cln outn 0 0.25p" \
        ".control" "set num_threads=1" {*}$control "rusage all" ".endc" ".end"]
}

proc run_deck {work lines} {
    file mkdir $work
    set channel_file [open [file join $work run.sp] w]
    puts $channel_file [join $lines \n]
    close $channel_file
    set status [catch {exec sh -c "cd '$work' && ngspice -b run.sp > run.log 2>&1"} message]
    set log [slurp [file join $work run.log]]
    if {$status || [regexp -line -nocase {^(error|.*fatal|.*singular matrix).*$} $log error]} {
        puts stderr "stability: ngspice failed in $work: [expr {$status ? $message : $error}]"
        exit 1
    }
}

set work [file join $folder loops]
run_deck $work [channel_deck "stability loops of dumtanh" [list "vstep cm cm0 dc 0"] [list "op" {*}$control]]

# closed-loop CM step: 20 mV at the input through the source resistors, 1 ns edge at 100 ns
set step_start 100e-9
set step_work [file join $folder step]
run_deck $step_work [channel_deck "common-mode step of dumtanh" \
    [list "vstep cm cm0 pwl(0 0 100n 0 101n 20m)" ".options reltol=1e-5 vntol=1e-8"] \
    [list "save xdut.fp xdut.fn" "tran 0.05n 600n 0 0.05n" \
        "let fcm = 0.5*(v(xdut.fp)+v(xdut.fn))" "wrdata filter_cm fcm"]]

# phase margins
set margins [dict create]
foreach loop $loops {
    set name [lindex $loop 0]
    lassign [measure::read_columns [file join $work loop_$name] 4] frequency real - imaginary
    # a return ratio below -1 at DC means the broken network has a right-half-plane pole of its own
    if {[lindex $real 0] < -1} {
        set margin [measure::phase_margin_open_unstable $frequency $real $imaginary]
    } else {
        set margin [measure::phase_margin $frequency $real $imaginary]
    }
    dict set margins $name $margin
    puts [format "pm_%s_deg = %.2f" $name $margin]
}
set out [lmap name [dict keys $margins] {expr {[string match *_out $name] ? [dict get $margins $name] : [continue]}}]
set filter_cm [lmap name [dict keys $margins] {expr {[regexp {^(x.*|cm_.*)_cm$|^cm_} $name] ? [dict get $margins $name] : [continue]}}]
puts [format "filter_pm_deg = %.2f" [tcl::mathfunc::min {*}$out]]
puts [format "filter_cm_pm_deg = %.2f" [tcl::mathfunc::min {*}$filter_cm]]

# the step reading beside it: decay per cycle and the margin of a second-order loop with that damping
lassign [measure::read_columns [file join $step_work filter_cm] 2] times values
# a step too well damped to ring is noted, any other failure stops the bench
if {[catch {step::ringing $times $values $step_start} ringing]} {
    puts stderr "stability: filter CM step: $ringing"
    if {![string match "no ringing*" $ringing]} {
        exit 1
    }
} else {
    puts [format "filter_cm_step_decay = %.2f" [dict get $ringing decay]]
    puts [format "filter_cm_step_pm_deg = %.2f" [dict get $ringing margin_deg]]
    puts [format "filter_cm_step_mhz = %.2f" [expr {[dict get $ringing frequency] / 1e6}]]
}
puts [format "gm_cm_pm_deg = %.2f" [dict get $margins load_cm]]
puts [format "ref_pm_deg = %.2f" [dict get $margins reference]]
