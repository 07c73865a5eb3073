# Stability bench: loop gains by double injection (voltage, then current) at each break of the channel
source [file join [file dirname [info script]] .. lib measure.tcl]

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
set filter [subckt_lines [slurp [file join $root build xschem lowpass_filter.spice]] lowpass_filter]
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

# loops: name, parent instance path, sides, and the breaks they use
set loops {}
foreach instance [lsort -unique [lmap item $filter_breaks {lindex $item 0}]] {
    set items [lsearch -all -inline -index 0 $filter_breaks $instance]
    lappend loops [list ${instance}_out xdut.xfilter [lsearch -all -inline -index 1 -regexp $items {^[pn]$}]]
    lappend loops [list ${instance}_cm xdut.xfilter [lsearch -all -inline -index 1 $items c]]
}
lappend loops [list load_cm xdut $channel_breaks]

# difference of the P and N sides, or the single side
proc sides {items format} {
    set terms [lmap item $items {format $format {*}$item}]
    return [join $terms " - "]
}

# control: a voltage run and a current run per loop, then T = (Tv Ti - 1) / (Tv + Ti + 2)
set control {}
set run 0
foreach loop $loops {
    lassign $loop name parent items
    foreach item $items {
        lassign $item instance tag
        if {$tag eq "n"} {
            lappend control "alter @v.$parent.vby_${instance}_n\[acphase\] = 180" \
                "alter @i.$parent.ibi_${instance}_n\[acphase\] = 180"
        }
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
set deck [list "* stability loops of dumtanh" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
    [string tolower [join $filter \n]] [string tolower [join $channel \n]] \
    "vdd vdd 0 {vdd}" \
    "vlop lop_s 0 {vdd}" "rlop lop_s lop 50" "rlon 0 lon 50" \
    "ecm cm 0 vcm 0 1" "rinp cm inp 50" "rinn cm inn 50" \
    "vt5 t5 0 {vdd}" "rt5 t5 trim5 1k" "rt0 0 tz 1k" \
    "xdut inp inn vcm lop lon outp outn trim5 tz tz tz tz tz vdd 0 dumtanh" \
    "rload outp outn 100" "clp outp 0 0.25p" "cln outn 0 0.25p" \
    ".control" "set num_threads=1" "op" {*}$control "rusage all" ".endc" ".end"]
set work [file join $folder loops]
file mkdir $work
set channel_file [open [file join $work run.sp] w]
puts $channel_file [join $deck \n]
close $channel_file
set status [catch {exec sh -c "cd '$work' && ngspice -b run.sp > run.log 2>&1"} message]
set log [slurp [file join $work run.log]]
if {$status || [regexp -line -nocase {^(error|.*fatal|.*singular matrix).*$} $log error]} {
    puts stderr "stability: ngspice failed: [expr {$status ? $message : $error}]"
    exit 1
}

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
set filter_cm [lmap name [dict keys $margins] {expr {[string match x*_cm $name] ? [dict get $margins $name] : [continue]}}]
puts [format "filter_pm_deg = %.2f" [tcl::mathfunc::min {*}$out]]
puts [format "filter_cm_pm_deg = %.2f" [tcl::mathfunc::min {*}$filter_cm]]
puts [format "gm_cm_pm_deg = %.2f" [dict get $margins load_cm]]
