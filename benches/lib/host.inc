* HOST CLOCK AND RESET
vclk clk_level 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vrst rst_level 0 pwl(0 0 2u 0 2.005u {vddl})

.include host_pins.inc
