namespace eval ::char {}

# process, supply (V), temperature (C), the delay of an inverter into 2 fF, which bounds the
# first estimate's window, the simulator's absolute current tolerance (A), and the estimated
# delays that each transient holds its start state before the first edge
# At 1.8 V an abstol of 1e-16 A stops the first time point of a cell with side inputs
# ("timestep too small"), so the nominal corners keep ngspice's default.
set char::corners {
    tt_025C_0v40 {process tt vdd 0.40 temp 25 scale 1.6e-6 abstol 1e-16 hold 60}
    ss_n40C_0v40 {process ss vdd 0.40 temp -40 scale 1.2e-3 abstol 1e-16 hold 60}
    tt_025C_1v80 {process tt vdd 1.80 temp 25 scale 17e-12 abstol 1e-12 hold 0}
    ss_100C_1v60 {process ss vdd 1.60 temp 100 scale 40e-12 abstol 1e-12 hold 0}
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "char: unknown corner '$name'"
    }
    dict get $corners $name
}
