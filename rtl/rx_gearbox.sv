// Eight demux bits at 2 GHz to sixteen-symbol receive words with a symbol slip.
module rx_gearbox (
    input  logic        ck2_i,
    input  logic        arst_n,        // asynchronous, released on ck2_i inside
    input  logic        q_uck0,
    input  logic        q_uck1,
    input  logic        q_lck0,
    input  logic        q_lck1,
    input  logic        q_ucb0,
    input  logic        q_ucb1,
    input  logic        q_lcb0,
    input  logic        q_lcb1,
    input  logic [ 3:0] slip,          // from the word clock, changed only while quiet
    output logic        rst_n,         // this block's reset after release, for the FIFO write side
    output logic        word_enable,   // one ck2_i cycle in four, for the FIFO write side
    output logic [15:0] word_upper,    // bit j = symbol j, received in order of j
    output logic [15:0] word_lower
);

  // RESET
  reset_sync reset_release (
      .clk   (ck2_i),
      .arst_n(arst_n),
      .rst_n (rst_n)
  );

  // RETIMING
  // q_ucb0 and q_lcb0 change on ck2_i rising, so they are taken on its falling edge and
  // join the other six, taken on the rising edge, in the group of the next rising edge.
  logic uck0, uck1, lck0, lck1, ucb1, lcb1;
  logic ucb0_late, lcb0_late;

  always_ff @(posedge ck2_i or negedge rst_n) begin
    if (!rst_n) begin
      {uck0, uck1, lck0, lck1, ucb1, lcb1} <= 6'd0;
    end else begin
      {uck0, uck1, lck0, lck1} <= {q_uck0, q_uck1, q_lck0, q_lck1};
      {ucb1, lcb1}             <= {q_ucb1, q_lcb1};
    end
  end

  always_ff @(negedge ck2_i or negedge rst_n) begin
    if (!rst_n) {ucb0_late, lcb0_late} <= 2'd0;
    else {ucb0_late, lcb0_late} <= {q_ucb0, q_lcb0};
  end

  // SYMBOL ORDER
  // Oldest first: (uck0, lck0), (ucb1, lcb1), (uck1, lck1), (ucb0, lcb0).
  logic [3:0] group_upper;
  logic [3:0] group_lower;

  assign group_upper = {ucb0_late, uck1, ucb1, uck0};
  assign group_lower = {lcb0_late, lck1, lcb1, lck0};

  // SLIP SYNCHRONISER
  // The slip is taken only when two samples in a row agree, so a change seen half way
  // through its bits never reaches the word. It is held one-hot, so the word's selection is
  // an AND-OR of 16 inputs with no decoder in the 2 GHz path.
  logic [ 3:0] slip_meta;
  logic [ 3:0] slip_sync;
  logic [ 3:0] slip_last;
  logic [15:0] slip_used;

  always_ff @(posedge ck2_i or negedge rst_n) begin
    if (!rst_n) begin
      slip_meta <= 4'd0;
      slip_sync <= 4'd0;
      slip_last <= 4'd0;
      slip_used <= 16'd1;
    end else begin
      slip_meta <= slip;
      slip_sync <= slip_meta;
      slip_last <= slip_sync;
      if (slip_sync == slip_last) slip_used <= 16'd1 << slip_last;
    end
  end

  // WORD ASSEMBLY
  // A word changes at count 3 and the FIFO takes it two ck2_i periods later, at count 1.
  logic [ 1:0] count;
  logic [11:0] gathered_upper;
  logic [11:0] gathered_lower;
  logic [15:0] last_upper;
  logic [15:0] last_lower;
  logic [15:0] full_upper;
  logic [15:0] full_lower;
  logic [30:0] window_upper;           // slip 15 reaches bit 30
  logic [30:0] window_lower;
  logic [15:0] slipped_upper;
  logic [15:0] slipped_lower;

  assign full_upper   = {group_upper, gathered_upper};
  assign full_lower   = {group_lower, gathered_lower};
  assign window_upper = {full_upper[14:0], last_upper};
  assign window_lower = {full_lower[14:0], last_lower};

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : selection
    assign slipped_upper[bit_index] = |(slip_used & window_upper[bit_index+:16]);
    assign slipped_lower[bit_index] = |(slip_used & window_lower[bit_index+:16]);
  end

  always_ff @(posedge ck2_i or negedge rst_n) begin
    if (!rst_n) begin
      count          <= 2'd0;
      gathered_upper <= 12'd0;
      gathered_lower <= 12'd0;
      last_upper     <= 16'd0;
      last_lower     <= 16'd0;
      word_upper     <= 16'd0;
      word_lower     <= 16'd0;
      word_enable    <= 1'b0;
    end else begin
      count       <= count + 2'd1;
      word_enable <= (count == 2'd0);
      if (count == 2'd3) begin
        last_upper <= full_upper;
        last_lower <= full_lower;
        word_upper <= slipped_upper;
        word_lower <= slipped_lower;
      end else begin
        gathered_upper[{count, 2'b00}+:4] <= group_upper;
        gathered_lower[{count, 2'b00}+:4] <= group_lower;
      end
    end
  end

endmodule
