package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases datasheet]
source [file join $here .. bench lib measure.tcl]
source [file join $here .. model fit.tcl]
source [file join $here .. trim trim.tcl]
source [file join $here .. doc gen datasheet.tcl]

proc fails {script {pattern *}} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "unexpected message: $message"
    }
    lindex [dict get $options -errorcode] 0
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# The logs are kept as command.log.txt, since the repository ignores *.log
proc run_tree {name} {
    set to [file join [temporaryDirectory] datasheet_$name]
    file delete -force $to
    file copy [file join $::cases $name] $to
    foreach path [glob -nocomplain -types f -directory [file join $to spec trim] */command.log.txt] {
        file rename $path [file rootname $path]
    }
    lappend ::trees $to
    return $to
}
set trees {}

proc config {} {
    datasheet::read_config [file join $::cases config.toml]
}

proc values {name} {
    datasheet::read_values [file join $::cases $name] [config]
}

# Labels of the case rows in place of the project's
set project_labels $datasheet::labels
proc case_labels {} {
    set datasheet::labels {
        gain gain leakage leakage before before noise noise agreement agreement im3_dies im3_dies step step
    }
}

# Configuration

test datasheet-config-1 "corners and rows in file order, the include in its place, own rows told apart" -body {
    set settings [config]
    list [datasheet::corner_names $settings] \
        [lmap row [dict get $settings rows] {list [dict get $row name] [dict get $row origin]}] \
        [datasheet::row_corners $settings [datasheet::find_row $settings leakage]] \
        [dict get [datasheet::find_row $settings noise] at] \
        [dict get [datasheet::find_row $settings step] max]
} -result {{tt slow_cold fast_hot} {{gain specification} {leakage specification} {before specification} {noise specification} {agreement specification} {im3_dies own} {step own}} {tt fast_hot} {temp 125} 1.045}

test datasheet-config-2 "an unparsed line and a missing file fail" -body {
    list [fails {datasheet::read_config [file join $cases config_unparsed.toml]} "*unparsed line*"] \
        [fails {datasheet::read_config [file join $cases no_such_config.toml]} "no file *"]
} -result {DATASHEET DATASHEET}

test datasheet-config-3 "the project's rows all have a label, the subcircuit's pins all a description" -body {
    set settings [datasheet::read_config [file join $here .. signoff dumtanh.toml]]
    set names [datasheet::subckt_pins [file join $here .. spice dumtanh.spice] dumtanh]
    list [llength [lmap row [dict get $settings rows] {datasheet::label $row}]] \
        [llength [datasheet::pin_cells $names]] [llength [datasheet::condition_cells $settings]]
} -result {29 16 6}

test datasheet-config-4 "a pin without a description fails" -body {
    fails {datasheet::pin_cells {INP INN VCM LOP LON OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS EXTRA}} "*EXTRA*"
} -result DATASHEET

test datasheet-config-5 "trim figures come from the trim procedure" -body {
    datasheet::trim_figures
} -result {codes {8 32 56} reset 32 last 63 step_mv 0.95 level_mv 200 limit_db 40}

# values.csv

test datasheet-values-1 "entries with their corner, die and qualifiers" -body {
    set entries [values [file join run spec values.csv]]
    list [llength $entries] \
        [dict get [lindex $entries 4] corner] [dict get [lindex $entries 4] sample] [dict get [lindex $entries 4] value] \
        [dict get [lindex $entries 12] corner] [dict get [lindex $entries 12] sample] [dict get [lindex $entries 12] netlist]
} -result {24 tt 2 41.5 tt {} extracted}

test datasheet-values-2 "a garbled, an infinite or a missing value fails" -body {
    list [fails {values values_garbled.csv} "*line 3*not a finite number*-11.5x*"] \
        [fails {values values_nan.csv} "*not a finite number*nan*"] \
        [fails {values values_short.csv} "*4 fields*"]
} -result {DATASHEET DATASHEET DATASHEET}

test datasheet-values-3 "an unknown corner, row or unit and an unreadable where fail" -body {
    list [fails {values values_unknown_corner.csv} "*unknown corner \"typical\"*"] \
        [fails {values values_unknown_row.csv} "*unknown row \"gainx\"*"] \
        [fails {values values_unit.csv} "*dBm*"] \
        [fails {values values_where.csv} "*unreadable where*"]
} -result {DATASHEET DATASHEET DATASHEET DATASHEET}

test datasheet-values-4 "a missing file, a wrong header and a file without values fail" -body {
    list [fails {values no_such_values.csv} "no file *"] \
        [fails {values values_header.csv} "*header*"] \
        [fails {values values_empty.csv} "*no value*"]
} -result {DATASHEET DATASHEET DATASHEET}

test datasheet-values-5 "point folders of where fields" -body {
    lmap where {tt {slow_cold sample 1} {slow_cold temp=125}} {datasheet::point_name $where}
} -result {tt slow_cold_sample_1 slow_cold_temp_125}

# Pivot and worst

test datasheet-pivot-1 "a corner without its value and a corner short of a die fail" -body {
    list [fails {datasheet::pivot [config] [values values_missing_corner.csv]} "*gain has no value at slow_cold*"] \
        [fails {datasheet::pivot [config] [values values_missing_die.csv]} "*2 dies at fast_hot, expected 3*"]
} -result {DATASHEET DATASHEET}

test datasheet-worst-1 "min row: the least die, wherever it stands" -body {
    set row [dict create name leakage min 40]
    set entries [lmap value {45.0 41.5 50.0} {dict create value $value}]
    list [datasheet::worst $row $entries] [datasheet::worst $row [lreverse $entries]] \
        [datasheet::worst $row [lrange $entries 1 end]]
} -result {{one 41.5 41.5} {one 41.5 41.5} {one 41.5 41.5}}

test datasheet-worst-2 "max row: the greatest die, in both orders" -body {
    set row [dict create name im3_dies max -45]
    set entries [lmap value {-50.0 -46.5 -48.0} {dict create value $value}]
    list [datasheet::worst $row $entries] [datasheet::worst $row [lreverse $entries]]
} -result {{one -46.5 -46.5} {one -46.5 -46.5}}

test datasheet-worst-3 "printed and two-sided rows: the span" -body {
    set entries [lmap value {36.0 31.25 33.0} {dict create value $value}]
    list [datasheet::worst [dict create name before] $entries] \
        [datasheet::worst [dict create name step min 0 max 50] [lreverse $entries]] \
        [datasheet::worst [dict create name before] [lrange $entries 0 0]]
} -result {{span 31.25 36.0} {span 31.25 36.0} {one 36.0 36.0}}

test datasheet-worst-4 "cell text: sign, span and a missed limit" -body {
    list [datasheet::cell [dict create name gain min -15] [list [dict create value -10.169]]] \
        [datasheet::cell [dict create name gain min -15] [list [dict create value -16.25]]] \
        [datasheet::cell [dict create name im3 max -45] [list [dict create value -44.0] [dict create value -50.0]]] \
        [datasheet::cell [dict create name before] [list [dict create value 0.0] [dict create value 31.25]]]
} -result [subst {\u221210.17 {\u221216.25 (unmet)} {\u221244 (unmet)} {0 to 31.25}}]

# Results table

test datasheet-table-1 "values pivot into their corners, worst dies, blanks and runs" -setup case_labels -body {
    set settings [config]
    set run [file join $cases run]
    set table [datasheet::pivot $settings [datasheet::read_values [file join $run spec values.csv] $settings]]
    datasheet::results_cells $run $settings $table
} -cleanup {
    set datasheet::labels $project_labels
} -result [subst [list \
    {row limit unit tt slow_cold fast_hot run} \
    {gain {\u2265 \u221215} dB \u221210.17 \u221211.5 {\u221216.25 (unmet)} {extracted core, schematic, extracted}} \
    {{leakage, worst of 3 dies} {\u2265 40} dB 41.5 {} 41 extracted} \
    {{before, 3 dies} printed dB {31.25 to 36} {} {} extracted} \
    {noise {\u2264 30} nV/\u221aHz 24.7 26.5 22 extracted} \
    {agreement {\u2264 2} dB 0.5 {2.945 (unmet)} 1.2 model} \
    {{im3_dies, worst of 3 dies (own row)} {\u2264 \u221245} dBc {} \u221246.5 {} extracted} \
    {{step (own row)} {0.855 to 1.045} mV 0.95 0.9 1 extracted}]]

test datasheet-table-2 "a schematic entry whose point has no cells.spice fails" -body {
    set row [dict create name gain figure gain.conv_db]
    fails {datasheet::run_label [file join $cases run] $row [dict create netlist schematic where fast_hot]} "no file *cells.spice"
} -result DATASHEET

test datasheet-table-3 "a row without a label fails" -body {
    fails {datasheet::label [dict create name unlabelled origin own]} "*no label*"
} -result DATASHEET

test datasheet-table-4 "list-table lines, blank cells left empty" -body {
    datasheet::list_table {{a b} {1 {}}} "50 50"
} -result ".. list-table::\n   :header-rows: 1\n   :widths: 50 50\n\n   * - a\n     - b\n   * - 1\n     -"

# Bench logs

test datasheet-log-1 "name = value lines" -body {
    datasheet::read_log [file join $cases log_good.txt]
} -result {f0_mhz 18.4311 filter_q 0.6193 im3_spice_dbc -54.795}

test datasheet-log-2 "an unparsed line, a garbled or infinite value, a repeated name and a missing log fail" -body {
    lmap name {log_unparsed log_garbled log_infinite log_twice no_such_log} {
        fails {datasheet::read_log [file join $cases $name.txt]}
    }
} -result {DATASHEET DATASHEET DATASHEET DATASHEET DATASHEET}

test datasheet-trim-1 "dies in corner and die order" -body {
    datasheet::trim_dies [run_tree run] {tt slow_cold fast_hot}
} -result {{tt 2 40.5 58.0 51.0 29.0} {tt 10 35.0 55.5 50.25 31.0} {fast_hot 1 38.0 49.0 44.0 33.0} {fast_hot 2 33.1 52.0 47.5 30.0}}

test datasheet-trim-2 "a rejected die, a folder of no known corner and a run without dies fail" -body {
    list [fails {datasheet::trim_dies [run_tree rejected] {tt slow_cold fast_hot}} "*has no after_db"] \
        [fails {datasheet::trim_dies [run_tree stray] {tt slow_cold fast_hot}} "*typical_sample_2 is no die*"] \
        [fails {datasheet::trim_dies [file join $cases no_such_run] {tt}} "no trim bench folder*"]
} -result {DATASHEET DATASHEET DATASHEET}

# Model bench files

test datasheet-model-1 "sweep levels and phasors after the header" -body {
    datasheet::read_sweep [file join $cases sweep_good.txt]
} -result {{-0.1 0.0 0.1} {-0.03 0.0001 0.03} {0.004 0.0 -0.004}}

test datasheet-model-2 "a short sweep row, a missing sweep and unreadable plusargs fail" -body {
    list [fails {datasheet::read_sweep [file join $cases sweep_short_row.txt]} "*line 3*"] \
        [fails {datasheet::read_sweep [file join $cases no_such_sweep.txt]}] \
        [fails {datasheet::read_args [file join $cases args_unparsed.txt]} "*line 2*"] \
        [fails {datasheet::read_args [file join $cases args_garbled.txt]} "*fast*"]
} -result {DATASHEET DATASHEET DATASHEET DATASHEET}

test datasheet-model-3 "plusargs one a line" -body {
    datasheet::read_args [file join $cases args_good.txt]
} -result {+f0=1.1e7 +q=0.6 +a1_re=0.3}

test datasheet-transfer-1 "x - 0.1 x^3: magnitude and slope at both signs, and with a rotated phase" -body {
    set real {a1 {1 0} a3 {-0.1 0} a5 {0 0}}
    set rotated {a1 {0 2} a3 {0 -0.2} a5 {0 0}}
    set result {}
    foreach x {1.0 -1.0 0.0} {
        lassign [datasheet::transfer $real $x] magnitude slope
        lappend result [near $magnitude [expr {abs($x - 0.1 * $x ** 3)}] 1e-12] [near $slope [expr {1 - 0.3 * $x ** 2}] 1e-12]
    }
    lassign [datasheet::transfer $rotated 1.0] magnitude slope
    lappend result [near $magnitude 1.8 1e-12] [near $slope 0.7 1e-12]
} -result {ok ok ok ok ok ok ok ok}

test datasheet-transfer-2 "slope of a quadrature cubic equals the difference quotient of the magnitude" -body {
    set coefficients {a1 {0.3 -0.07} a3 {-0.03 0.05} a5 {-0.013 0.013}}
    set result {}
    foreach x {0.2 -0.35 0.45} {
        set step 1e-6
        set upper [lindex [datasheet::transfer $coefficients [expr {abs($x) + $step}]] 0]
        set lower [lindex [datasheet::transfer $coefficients [expr {abs($x) - $step}]] 0]
        set expected [expr {($upper - $lower) / (2 * $step) / hypot(0.3, -0.07)}]
        lappend result [near [lindex [datasheet::transfer $coefficients $x] 1] $expected 1e-6]
    }
    set result
} -result {ok ok ok}

# Template and generated files

test datasheet-fill-1 "placeholders filled; one without a value and a value without a placeholder fail" -body {
    set template [datasheet::read_text [file join $cases template.txt]]
    list [datasheet::fill $template {TITLE dumtanh COUNT 3}] \
        [fails {datasheet::fill $template {TITLE dumtanh}} "*@COUNT@*"] \
        [fails {datasheet::fill $template {TITLE dumtanh COUNT 3 RUN x}} "*@RUN@*"]
} -result [list "dumtanh with 3 rows\n" DATASHEET DATASHEET]

proc png_chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}

test datasheet-png-1 "the generator's note goes in a tEXt chunk after IHDR, with its CRC" -body {
    set path [file join [temporaryDirectory] datasheet_note.png]
    set channel [open $path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n[png_chunk IHDR [binary format IIccccc 1 1 8 0 0 0 0]][png_chunk IDAT [zlib compress \x00\x00]][png_chunk IEND {}]"
    close $channel
    datasheet::png_comment $path "Generated by make datasheet"
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    file delete $path
    set chunks {}
    set index 8
    while {$index < [string length $data]} {
        binary scan $data @${index}Ia4 length type
        set body [string range $data $index+8 [expr {$index + 7 + $length}]]
        binary scan $data @[expr {$index + 8 + $length}]Iu crc
        lappend chunks $type [expr {$crc == [zlib crc32 $type$body]}]
        if {$type eq "tEXt"} {
            lappend chunks [string map {\x00 |} $body]
        }
        incr index [expr {12 + $length}]
    }
    set chunks
} -result {IHDR 1 tEXt 1 {Comment|Generated by make datasheet} IDAT 1 IEND 1}

test datasheet-png-2 "a file that is no PNG fails" -body {
    fails {datasheet::png_comment [file join $cases template.txt] text} "*not a PNG"
} -result DATASHEET

foreach tree $trees {
    file delete -force $tree
}
cleanupTests
