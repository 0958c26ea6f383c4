set nominal 1.8

dict create \
    kit sky130A \
    supply [list nominal [expr {$nominal *}] tolerance 0.1]
