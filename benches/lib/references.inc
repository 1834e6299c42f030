* REFERENCES
iibias refsupply ibias 10u
vvref vref_level 0 0.2
xvref vref vref_level static_pin
