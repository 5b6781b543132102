// Sixteen transmit symbols a word to four-symbol groups at 2 GHz, with the post-cursor rails.
module tx_gearbox (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        clk_2g,
    input  logic        rst_2g_n,
    input  logic [15:0] word_up,    // bit j = symbol j of the word, sent in order of j
    input  logic [15:0] word_dn,
    output logic [ 3:0] d_up,       // bit k = symbol 4m+k
    output logic [ 3:0] d_dn,
    output logic [ 3:0] d_up_post,  // symbol 4m+k-1 in slot k
    output logic [ 3:0] d_dn_post
);

  // WORD REGISTER
  // The toggle marks each new word for the 2 GHz side. held_up and held_dn are read on the second
  // ck0 edge after the word edge, because the word clock's and ck0's trees are not balanced against
  // each other. Their paths into the 2 GHz side are a multicycle of 2 for setup and 1 for hold, so
  // hold is still checked on the launch edge. The toggle's own path is a single cycle.
  logic [15:0] held_up;
  logic [15:0] held_dn;
  logic        word_toggle;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      held_up     <= 16'hFFFF;
      held_dn     <= 16'hFFFF;
      word_toggle <= 1'b0;
    end else begin
      held_up     <= word_up;
      held_dn     <= word_dn;
      word_toggle <= ~word_toggle;
    end
  end

  // GROUP SELECT
  // The first ck0 edge after a word edge catches the toggle and the second loads the word, and the
  // other three groups come from a copy on the 2 GHz side.
  logic        toggle_caught;
  logic        toggle_used;
  logic        new_word;
  logic [ 1:0] group;
  logic [15:0] copy_up;
  logic [15:0] copy_dn;
  logic [ 3:0] next_up;
  logic [ 3:0] next_dn;

  assign new_word = (toggle_caught != toggle_used);

  always @* begin
    if (new_word) begin
      next_up = held_up[3:0];
      next_dn = held_dn[3:0];
    end else begin
      next_up = copy_up[{group, 2'b00}+:4];
      next_dn = copy_dn[{group, 2'b00}+:4];
    end
  end

  // OUTPUT GROUPS
  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      toggle_caught <= 1'b0;
      toggle_used   <= 1'b0;
      group         <= 2'd0;
      copy_up       <= 16'hFFFF;
      copy_dn       <= 16'hFFFF;
      d_up          <= 4'hF;
      d_dn          <= 4'hF;
      d_up_post     <= 4'hF;
      d_dn_post     <= 4'hF;
    end else begin
      toggle_caught <= word_toggle;
      toggle_used   <= toggle_caught;
      if (new_word) begin
        copy_up <= held_up;
        copy_dn <= held_dn;
        group   <= 2'd1;
      end else begin
        group <= group + 2'd1;
      end
      d_up      <= next_up;
      d_dn      <= next_dn;
      d_up_post <= {next_up[2:0], d_up[3]};
      d_dn_post <= {next_dn[2:0], d_dn[3]};
    end
  end

endmodule
