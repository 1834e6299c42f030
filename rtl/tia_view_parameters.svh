// Parameters of the channel's behavioural views, included in the parameter lists of tia_view,
// tia_macro_view and tia4_view. The defaults are the model bench's figures at tt.
    // FEEDBACK BRANCHES
    parameter real LOW_RESISTANCE     = 499436.0,     // 500 kOhm replica resistor (Ohm)
    parameter real LOW_GATE           = 551.0,        // gate on-resistance with IN at VREF (Ohm)
    parameter real LOW_CAPACITANCE    = 1.68467e-12,  // F
    parameter real HIGH_RESISTANCE    = 3896910.0,
    parameter real HIGH_GATE          = 3120.0,
    parameter real HIGH_CAPACITANCE   = 5.2795e-13,

    // OP-AMP
    parameter real OPEN_LOOP_GAIN     = 639200.0,
    parameter real UNITY_HZ           = 4951990.0,
    parameter real OFFSET             = 450.885e-6,   // input offset at the middle code (V)
    parameter real CODE_STEP          = 905.899e-6,   // input offset per trim code (V)
    parameter real LEAKAGE            = 0.512123e-12, // drawn from IN by the bank (A)
    parameter real VREF               = 0.2,
    parameter real SOURCE_CAPACITANCE = 10e-12,       // sense mirror at IN

    // SIMULATION
    parameter real TIME_STEP_NS       = 10.0,
    parameter real RETURN_DELAY_NS    = 20.0          // amp_en through the shifters back to amp_ok
