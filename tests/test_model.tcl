# the real-number model, its parameter file and the model bench's figures

source scripts/model_bench.tcl

proc model_case {name parameter_file} {
    global scratch
    if {[catch {model::predict $parameter_file [file join $scratch model_$name]} result]} {
        return [list 1 $result]
    }
    return [list 0 $result]
}

# a copy of a parameter file with one value scaled
proc scaled_parameters {source target scales} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set out [open $target w]
    foreach line $lines {
        if {[llength $line] == 2 && [dict exists $scales [lindex $line 0]]} {
            set line "[lindex $line 0] [expr {[lindex $line 1] * [dict get $scales [lindex $line 0]]}]"
        }
        puts $out $line
    }
    close $out
    return $target
}

# known answer: wl to se pin 2.2 ns, se at the columns 0.2 ns later, split
# capped at vdd, so 2.6 ns; early read 0.5 + 0.2 ns, split 40 uA x 0.7 ns /
# 50 fF = 0.56 V, t_sense 0.3 + ln(1.4) / ln(2.5) x (0.2 - 0.3) = 0.26328 ns;
# standby 16 x 200 pA in the array and 800 pA in the periphery, against
# 16 x 1000 + 800 pA with every footer on
lassign [model_case known tests/cases/model_known.parameters] code figures
check model_known_runs [expr {$code == 0}] $figures
if {$code == 0} {
    check model_known_clocked [expr {abs([dict get $figures model_clocked_access_ns] - 2.6) < 1e-4}] $figures
    check model_known_early [expr {abs([dict get $figures model_early_access_ns] - 0.96328) < 1e-4}] $figures
    check model_known_leakage [expr {abs([dict get $figures model_standby_leakage_pa] - 4000) < 1e-6}] $figures
    check model_known_array_leakage [expr {abs([dict get $figures model_array_leakage_pa] - 3200) < 1e-6}] $figures
    check model_known_ratio [expr {abs([dict get $figures model_leakage_ratio] - 0.2) < 1e-9}] $figures
    check model_known_macro_ratio [expr {abs([dict get $figures model_macro_ratio] - 4000.0 / 16800) < 1e-6}] $figures
    check model_known_vg [expr {abs([dict get $figures model_vg_standby_v] - 0.45) < 1e-9}] $figures
    check model_known_data [expr {[dict get $figures model_data_errors] == 0}] $figures
}

# no file, a garbled value and a missing parameter stop the model
foreach {name file} [list missing $scratch/no_such.parameters garbled tests/cases/model_garbled.parameters \
        short tests/cases/model_short.parameters] {
    lassign [model_case $name $file] code output
    check model_${name}_fails [expr {$code != 0}] $output
}

# the worse of the two errors, in either order, and inputs that cannot be compared
check model_error_early_worse [expr {abs([model::access_error_pct 2.0 1.2 2.0 1.0] - 20.0) < 1e-9}]
check model_error_clocked_worse [expr {abs([model::access_error_pct 1.5 1.0 2.0 1.0] - 25.0) < 1e-9}]
check model_error_signless [expr {abs([model::access_error_pct 2.0 0.8 2.0 1.0] - 20.0) < 1e-9}]
foreach {name values} {zero {2.0 1.0 0.0 1.0} text {2.0 1.0 2.0 x} nan {2.0 nan 2.0 1.0}} {
    check model_error_${name}_fails [catch {model::access_error_pct {*}$values}]
}

# the block runs at tt against the transistor reads of the same corner
# (3.057 and 1.3459 ns, whole macro on the extracted array): the file as
# it is agrees, and a factor of 2 in the sense delay must not
set transistor {3.057 1.3459}
proc agreement {name file} {
    global transistor
    lassign [model_case $name $file] code figures
    if {$code != 0} {
        return -1
    }
    return [model::access_error_pct [dict get $figures model_clocked_access_ns] \
        [dict get $figures model_early_access_ns] {*}$transistor]
}
set error [agreement tt tests/cases/model_tt.parameters]
check model_tt_agrees [expr {$error >= 0 && $error <= 15}] $error
set file [scaled_parameters tests/cases/model_tt.parameters $scratch/model_slow_sense.parameters \
    {t_sense_1_ns 2 t_sense_2_ns 2 t_sense_3_ns 2}]
set error [agreement slow_sense $file]
check model_slow_sense_fails [expr {$error > 15}] $error

# at tt the latch's delay moves by 49 ps from a split of 90 mV to 1.08 V,
# and the early read's split is past 1 V, so half the read current moves
# the early read by a few picoseconds; the bitline_split row sees it instead
set file [scaled_parameters tests/cases/model_tt.parameters $scratch/model_weak_read.parameters {i_read_ua 0.5}]
set error [agreement weak_read $file]
listed_miss model_weak_read_fails [expr {$error > 15}] "half the read current gives access_error_pct [format %.2f $error] %"

# parameter file lines, and the retention cases of a log
set figures [model::figures tests/cases/model_retention.log {vg split_min}]
check model_figures_last [expr {[dict get $figures split_min] == 1.28 && [dict get $figures vg] == 0.43}] $figures
set figures [model::figures tests/cases/model_retention.log {split_min} first]
check model_figures_first [expr {[dict get $figures split_min] == 1.35}] $figures
check model_figures_absent_fails [catch {model::figures tests/cases/model_retention.log {t_wl_ns}}]
check model_figures_no_log_fails [catch {model::figures $scratch/no_such.log {vg}}]
check model_figures_nan_fails [catch {model::figures tests/cases/model_nan.log {t_wl_ns}}]
check model_retention_least [expr {[model::retention tests/cases/model_retention.log] == 1.21}]
check model_retention_errors [expr {[model::retention tests/cases/model_retention_errors.log] == 0.0}]
foreach case {short garbled} {
    check model_retention_${case}_fails [catch {model::retention tests/cases/model_retention_$case.log}]
}

# the slower of a 1 read and a 0 read, in either order, and inputs that are
# not positive delays
check model_slower_second [expr {[model::slower 0.393 0.512] == 0.512}]
check model_slower_first [expr {[model::slower 0.512 0.393] == 0.512}]
foreach {name values} {zero {0 0.5} negative {0.4 -0.5} text {0.4 x} empty {{} 0.4}} {
    check model_slower_${name}_fails [catch {model::slower {*}$values}]
}

# deck assembly: library cells dropped, $ROOT written out, vdd left to the
# header, overrides in place, and an override the deck lacks fails
set env(SIGNOFF_HEADER) /header.spice
set env(SIGNOFF_NETLIST) /cells.spice
set deck $scratch/model_deck.sp
model::assemble tests/cases/model_deck.sp $deck {c_bl 29f}
set text [read_text $deck]
check model_deck_header [string match "*\n.include /header.spice\n.include /cells.spice\n*" $text] $text
check model_deck_drops_cells [expr {![string match "*decoder.spice*" $text]}] $text
check model_deck_root [string match "*simulation=\"$model::root/build/sequencer/sequencer_cosim.so\"*" $text] $text
check model_deck_params [string match "*\n.param c_bl=29f split1=0.1\n*" $text] $text
check model_deck_override_absent_fails [catch {model::assemble tests/cases/model_deck.sp $deck {early 1n}}]
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
check model_deck_no_header_fails [catch {model::assemble tests/cases/model_deck.sp $deck {}}]
