# Collects run R of the datasheet from the build folder of a clean-clone CI run:
#   tclsh runs/datasheet.tcl CLONE COMMIT > runs/datasheet.txt

lassign $argv clone commit
if {$commit eq ""} {
    puts stderr "usage: tclsh runs/datasheet.tcl CLONE COMMIT"
    exit 1
}
set root [file join $clone build signoff]

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "datasheet.tcl: no $path"
        exit 1
    }
    set f [open $path]
    set text [read -nonewline $f]
    close $f
    return $text
}

# Figures that a command bench printed, "name = value" alone on a line
proc printed {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^[a-z_0-9]+ = \S+$} $line]} { lappend lines $line }
    }
    if {$lines eq {}} {
        puts stderr "datasheet.tcl: no figures in $path"
        exit 1
    }
    join $lines \n
}

puts "# Run R behind doc/datasheet.md and the README's results: signoff run signoff/spelt.toml in the clean-clone CI run (bash .ci/run, empty HOME)"
puts "# of commit $commit, every cell as drawn and extracted by Magic (capacitance only), MOS fingers merged by layout/merge_fingers.py."
puts "# Written by runs/datasheet.tcl from the values.csv that signoff wrote, the figures that the model and compression benches printed, and the"
puts "# other configurations' runs; 'configured' in the last column is signoff's word for a run on the configured netlists, 'layout' for a cell's own extraction."
puts ""
puts "## values.csv"
puts [slurp [file join $root spelt spec values.csv]]
foreach corner {tt ss_cold ff_hot} {
    puts ""
    puts "## model bench at $corner (command.log)"
    puts [printed [file join $root spelt spec model $corner command.log]]
}
puts ""
puts "## compression bench at tt (command.log)"
puts [printed [file join $root spelt spec compression tt command.log]]
foreach config {helper_loop lna_core bias_ref test_mux ldo detector} {
    puts ""
    puts "## signoff run signoff/$config.toml in the same CI run (values.csv)"
    puts [slurp [file join $root $config spec values.csv]]
}
