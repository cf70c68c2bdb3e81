cell fr272__inv_1 corner tt_025C_1v80 vdd 1.80 temp 25
loads {1e-15 4e-15}
leakage {{{A 0} 1e-10} {{A 1} 3e-10}}
pins {A {rise_capacitance 1.5e-15 fall_capacitance 2.5e-15}}
arcs {{input A output Y sense negative_unate slews {10e-12 40e-12} tables {
    cell_rise {{20e-12 30e-12} {25e-12 35e-12}}
    rise_transition {{15e-12 40e-12} {20e-12 45e-12}}
    rise_power {{3e-15 3.2e-15} {3.5e-15 3.7e-15}}
    cell_fall {{12e-12 18e-12} {16e-12 22e-12}}
    fall_transition {{10e-12 28e-12} {14e-12 32e-12}}
    fall_power {{1e-15 1.1e-15} {1.4e-15 1.5e-15}}
}}}
