current_design slice_logic

# CLOCKS
# clk_word is ck0 divided by four in the slice, so its edges fall on clk_2g edges.
create_clock -name clk_word -period 2000 [get_ports clk_word]
create_clock -name clk_2g -period 500 [get_ports clk_2g]
create_clock -name ck2_i -period 500 [get_ports ck2_i]

# The ck-slicer demuxes switch on ck2_q, which the strobe divider moves a quarter period after
# ck2_i. The logic has no register on ck2_q, so it is a virtual clock here.
create_clock -name ck2_q -period 500 -waveform {125 375}

# The strobe divider has no fixed phase to ck0, and its words reach the word clock through the FIFO.
set_clock_groups -asynchronous -group {clk_word clk_2g} -group {ck2_i ck2_q}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORD HANDOVER
# tx_gearbox loads each word on the second ck0 edge after the word clock's edge, because the word
# clock's tree is not balanced against the 2 GHz tree. Hold stays on the launch edge, because a
# setup multicycle alone would move it to the next ck0 edge, 500 ps later. The toggle that marks a
# new word is caught on the first ck0 edge and keeps its single cycle.
set word_registers [get_cells {transmit.held_up* transmit.held_dn*}]
set_multicycle_path 2 -setup -from $word_registers -to [get_clocks clk_2g]
set_multicycle_path 1 -hold -from $word_registers -to [get_clocks clk_2g]

# RECEIVE WORD
# rx_gearbox loads a word at count 3 and the FIFO writes it with the enable two ck2_i periods
# later, at count 1, so the word has two periods to reach the FIFO memory.
set receive_words [get_cells {receive.word_upper* receive.word_lower*}]
set_multicycle_path 2 -setup -from $receive_words -to [get_cells fifo.memory*]
set_multicycle_path 1 -hold -from $receive_words -to [get_cells fifo.memory*]

# FIFO WRITE SIDE
# Every write-side register of the FIFO, its memory included, loads only with the write enable,
# one ck2_i edge in four (an assertion in rx_fifo watches this), so paths among them have four
# periods for setup and keep hold on the launch edge.
set fifo_write [get_cells {fifo.write_binary* fifo.write_gray* fifo.read_gray_meta* fifo.read_gray_sync* fifo.overflow* fifo.memory*}]
set_multicycle_path 4 -setup -from $fifo_write -to $fifo_write
set_multicycle_path 3 -hold -from $fifo_write -to $fifo_write

# SERIALISER INPUTS
# Launched on ck0 rising and settled 20 ps before the serialiser's latch closes on ck0 falling,
# and held 20 ps past it. d2 and d3 close later, on ck90 falling, so this budget covers them too.
set serialiser_inputs [get_ports {d_up[*] d_dn[*] d_up_post[*] d_dn_post[*]}]
set_output_delay 20 -max -clock clk_2g -clock_fall $serialiser_inputs
set_output_delay -20 -min -clock clk_2g -clock_fall $serialiser_inputs

# DEMUX OUTPUTS
# Each demux output moves 18 to 47 ps after its clock edge (ff and ss), q0 after the rising edge
# and q1 after the falling edge, and holds for one ck2 period.
set demux_min 18
set demux_max 47
foreach {clock edge ports} {
  ck2_i {} {q_ucb0 q_lcb0}
  ck2_i -clock_fall {q_ucb1 q_lcb1}
  ck2_q {} {q_uck0 q_lck0}
  ck2_q -clock_fall {q_uck1 q_lck1}
} {
  set_input_delay $demux_max -max -clock $clock {*}$edge [get_ports $ports]
  set_input_delay $demux_min -min -clock $clock {*}$edge [get_ports $ports]
}

# HOST AND SLICE CONTROL PORTS
# The slice's codes and enables are word-clock registers, held at 20% of the word like the host's.
set word_budget [expr {0.2 * 2000}]
set_input_delay $word_budget -clock clk_word \
  [get_ports {rst_n reg_write reg_read reg_addr[*] reg_wdata[*] tx_word[*] zq_cmp}]
set_output_delay $word_budget -clock clk_word [get_ports {
  reg_rdata[*] rx_word[*] rx_valid done
  seg_en[*] tap_en[*] pt_en[*] zq_pu[*] zq_pd[*] zq_step zq_swap
  dly[*] code_h[*] code_l[*] trim_*[*] cal div_reset
}]
