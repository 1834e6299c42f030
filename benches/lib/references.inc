* REFERENCES
vvref vref_level 0 0.2
xvref vref vref_level static_pin

