# WORD CLOCK GATE
# The word clock is created on a buffer after the divider register, because a generated
# clock on the register's own output crashes the clock tree builder. The buffer is kept
# through buffer removal and resizing, and is marked as a netlist cell, because the tree
# builder skips a net whose driver is a buffer that the timing repair inserted (CTS-0105).
set gate [sta::sta_to_db_inst [insert_buffer -net clk_word -buffer_cell BUFx4f_ASAP7_75t_R \
                                  -buffer_name clk_word_gate]]
$gate rename clk_word_gate
$gate setSourceType NETLIST
set_dont_touch [get_cells clk_word_gate]

# WHOLE CONSTRAINTS
read_sdc $::env(FLOW_SDC)
