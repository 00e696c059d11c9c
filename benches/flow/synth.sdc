create_clock -name clk_beat -period 500 [get_ports clk_beat]
