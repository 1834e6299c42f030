* ENABLES HELD FROM VDDL THROUGH THE LEVEL SHIFTERS
vhigh high 0 {vddl}
xbias_en bias_en high static_pin
xamp_en amp_en high static_pin
