// Asynchronous receive FIFO from the strobe's divided clock into the word clock.
module rx_fifo #(
    parameter int WIDTH = 32,
    parameter int ADDRESS_BITS = 3
) (
    input  logic                    write_clock,
    input  logic                    write_rst_n,   // released in the write clock's domain
    input  logic                    write_enable,  // low while write_rst_n is low
    input  logic [       WIDTH-1:0] write_data,
    input  logic                    read_clock,
    input  logic                    read_rst_n,    // asynchronous, from rst_n
    input  logic                    read_clear,    // synchronous hold of the read side
    output logic [       WIDTH-1:0] read_data,
    output logic                    read_valid,
    output logic [ADDRESS_BITS:0]   occupancy,     // seen from the write side
    output logic                    overflow,      // sticky until the write side is reset
    output logic                    underflow      // sticky until the read side is cleared
);

  localparam int DEPTH = 1 << ADDRESS_BITS;

  function automatic logic [ADDRESS_BITS:0] to_gray(input logic [ADDRESS_BITS:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [ADDRESS_BITS:0] from_gray(input logic [ADDRESS_BITS:0] value);
    logic [ADDRESS_BITS:0] result;
    result[ADDRESS_BITS] = value[ADDRESS_BITS];
    for (int i = ADDRESS_BITS - 1; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  logic [WIDTH-1:0] memory[DEPTH];

  // WRITE SIDE
  // Every write-side register moves only with write_enable, so the side behaves as if clocked at
  // the enable's rate, synchroniser included. The flow's SDC relies on this: paths among these
  // registers are a multicycle of four ck2_i periods.
  logic [ADDRESS_BITS:0] write_binary;
  logic [ADDRESS_BITS:0] write_gray;
  logic [ADDRESS_BITS:0] read_gray_meta;
  logic [ADDRESS_BITS:0] read_gray_sync;
  logic [ADDRESS_BITS:0] read_gray;
  logic                  full;

  assign full = (write_gray == {~read_gray_sync[ADDRESS_BITS:ADDRESS_BITS-1],
                                read_gray_sync[ADDRESS_BITS-2:0]});
  assign occupancy = write_binary - from_gray(read_gray_sync);

  always_ff @(posedge write_clock or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_binary   <= '0;
      write_gray     <= '0;
      read_gray_meta <= '0;
      read_gray_sync <= '0;
      overflow       <= 1'b0;
    end else if (write_enable) begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      if (full) begin
        overflow <= 1'b1;
      end else begin
        write_binary <= write_binary + 1'b1;
        write_gray   <= to_gray(write_binary + 1'b1);
      end
    end
  end

  always_ff @(posedge write_clock) begin
    if (write_enable && !full) memory[write_binary[ADDRESS_BITS-1:0]] <= write_data;
  end

  // READ SIDE
  // Reading starts once two words are seen and then goes on every cycle, so the latency stays
  // fixed even when a pointer edge lands on the synchroniser's sampling edge.
  logic [ADDRESS_BITS:0] read_binary;
  logic [ADDRESS_BITS:0] write_gray_meta;
  logic [ADDRESS_BITS:0] write_gray_sync;
  logic [ADDRESS_BITS:0] read_level;
  logic                  empty;
  logic                  started;

  assign empty      = (read_gray == write_gray_sync);
  assign read_level = from_gray(write_gray_sync) - read_binary;

  always_ff @(posedge read_clock or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_binary     <= '0;
      read_gray       <= '0;
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      started         <= 1'b0;
      read_valid      <= 1'b0;
      read_data       <= '0;
      underflow       <= 1'b0;
    end else if (read_clear) begin
      read_binary     <= '0;
      read_gray       <= '0;
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      started         <= 1'b0;
      read_valid      <= 1'b0;
      underflow       <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      read_valid      <= 1'b0;
      if (started || read_level >= 2) begin
        started <= 1'b1;
        if (empty) begin
          underflow <= 1'b1;
        end else begin
          read_data   <= memory[read_binary[ADDRESS_BITS-1:0]];
          read_valid  <= 1'b1;
          read_binary <= read_binary + 1'b1;
          read_gray   <= to_gray(read_binary + 1'b1);
        end
      end
    end
  end

`ifndef SYNTHESIS
  // CHECKS
  logic checking;

  always_ff @(posedge write_clock or negedge write_rst_n) begin
    if (!write_rst_n) checking <= 1'b0;
    else if (write_enable) checking <= 1'b1;
  end

  always @(posedge write_clock) begin
    if (checking && write_enable) begin
      if (int'(occupancy) > DEPTH) $display("ASSERTION rx_fifo: occupancy %0d over depth %0d", occupancy, DEPTH);
      if (full) $display("ASSERTION rx_fifo: write into a full FIFO");
    end
  end

  // ENABLE SPACING
  logic [1:0] since_enable;

  always_ff @(posedge write_clock or negedge write_rst_n) begin
    if (!write_rst_n) since_enable <= 2'd3;
    else if (write_enable) since_enable <= 2'd0;
    else if (since_enable != 2'd3) since_enable <= since_enable + 2'd1;
  end

  always @(posedge write_clock) begin
    if (write_enable && since_enable != 2'd3)
      $display("ASSERTION rx_fifo: write enables less than four cycles apart");
  end
`endif

endmodule
