foreach {name file} {
    wobbit::liberty liberty.tcl
    wobbit::header  header.tcl
    wobbit::spice   spice.tcl
    wobbit::char    char.tcl
    wobbit::grid    grid.tcl
    wobbit::unseen  unseen.tcl
    wobbit::report  report.tcl
    wobbit::build   build.tcl
    wobbit::pending pending.tcl
    wobbit::dcalc   dcalc.tcl
    wobbit::bench   bench.tcl
    wobbit::reference reference.tcl
    wobbit::paths     paths.tcl
    wobbit::fit       fit.tcl
    wobbit::sens      sens.tcl
    wobbit::mapping   mapping.tcl
    wobbit::rings     rings.tcl
    wobbit::pincap    pincap.tcl
    wobbit::stages    stages.tcl
    wobbit::offsets   offsets.tcl
    wobbit::chain     chain.tcl
    wobbit::stageset  stageset.tcl
    wobbit::steps     steps.tcl
    wobbit::compare   compare.tcl
    wobbit::dwell     dwell.tcl
    wobbit::scale     scale.tcl
    wobbit::jitter    jitter.tcl
    wobbit::sigma     sigma.tcl
} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
