# oscillator clock period to declare, ns
set osc_clk_period 71.4ns
