# the figure lines that the plot script reads from its runs

set probe $scratch/plots_probe.tcl
set channel [open $probe w]
puts $channel {
source scripts/plots.tcl
set text "standby_pa = 2.795\nratio               =  2.525e-02\nvg_standby          =  3.98e-01 at=  1.00000e-09\nnoise = nan\n"
set found [figures $text]
puts "[figure $found standby_pa log] [figure $found ratio log] [figure $found vg_standby log]"
figure $found [lindex $argv 0] log
}
close $channel

lassign [run tclsh $probe standby_pa] code output
check plots_figures_known [expr {$code == 0 && [lindex [split $output \n] 0] eq "2.795 2.525e-02 3.98e-01"}] $output
lassign [run tclsh $probe noise] code output
check plots_figure_garbled_fails [expr {$code != 0 && [string match "*not a number*" $output]}] $output
lassign [run tclsh $probe footers_on_pa] code output
check plots_figure_missing_fails [expr {$code != 0 && [string match "*prints no footers_on_pa*" $output]}] $output
