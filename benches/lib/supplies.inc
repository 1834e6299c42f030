* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsupply refsupply 0 {vdd}

.include references.inc
