// Open runs and the period between like edges along one 128-code sweep.
module edge_tracker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,           // start of a sweep
    input  logic       ends_are_edges,  // ladder sweeps: a run may end at code 0 or 127
    input  logic       sample,
    input  logic [6:0] code,            // increasing along the sweep, ending at 127
    input  logic       open,
    output logic [6:0] best_start,      // widest run with an edge at both ends
    output logic [7:0] best_length,     // 0 when there is none
    output logic [6:0] any_start,       // widest run of any kind
    output logic [7:0] any_length,
    output logic [7:0] period,          // 0 until two like edges are seen
    output logic       bounded_seen
);

  logic       started;
  logic       in_run;
  logic [6:0] run_start;
  logic       start_is_edge;
  logic [6:0] last_code;
  logic [1:0] rises;
  logic [6:0] rise_first;
  logic [6:0] rise_second;
  logic [1:0] falls;
  logic [6:0] fall_first;
  logic [6:0] fall_second;

  // RUN CLOSING
  logic       closing;
  logic [6:0] close_start;
  logic [6:0] close_end;
  logic       close_bounded;
  logic [7:0] close_length;
  logic       opening_edge;

  assign opening_edge = started ? 1'b1 : ends_are_edges;

  always @* begin
    closing       = 1'b0;
    close_start   = run_start;
    close_end     = last_code;
    close_bounded = start_is_edge;
    if (sample && open && code == 7'd127) begin
      closing       = 1'b1;
      close_start   = in_run ? run_start : code;
      close_end     = code;
      close_bounded = (in_run ? start_is_edge : opening_edge) && ends_are_edges;
    end else if (sample && !open && in_run) begin
      closing = 1'b1;
    end
    close_length = {1'b0, close_end} - {1'b0, close_start} + 8'd1;
  end

  // TRACKING
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started       <= 1'b0;
      in_run        <= 1'b0;
      run_start     <= 7'd0;
      start_is_edge <= 1'b0;
      last_code     <= 7'd0;
      rises         <= 2'd0;
      rise_first    <= 7'd0;
      rise_second   <= 7'd0;
      falls         <= 2'd0;
      fall_first    <= 7'd0;
      fall_second   <= 7'd0;
      best_start    <= 7'd0;
      best_length   <= 8'd0;
      any_start     <= 7'd0;
      any_length    <= 8'd0;
      bounded_seen  <= 1'b0;
    end else if (clear) begin
      started      <= 1'b0;
      in_run       <= 1'b0;
      rises        <= 2'd0;
      falls        <= 2'd0;
      best_length  <= 8'd0;
      any_length   <= 8'd0;
      bounded_seen <= 1'b0;
    end else if (sample) begin
      started   <= 1'b1;
      last_code <= code;

      if (open && !in_run) begin
        in_run        <= 1'b1;
        run_start     <= code;
        start_is_edge <= opening_edge;
        if (started) begin
          if (rises == 2'd0) rise_first <= code;
          if (rises == 2'd1) rise_second <= code;
          if (rises != 2'd2) rises <= rises + 2'd1;
        end
      end

      if (!open && in_run) begin
        in_run <= 1'b0;
        if (falls == 2'd0) fall_first <= last_code;
        if (falls == 2'd1) fall_second <= last_code;
        if (falls != 2'd2) falls <= falls + 2'd1;
      end

      if (closing) begin
        if (close_length > any_length) begin
          any_start  <= close_start;
          any_length <= close_length;
        end
        if (close_bounded) begin
          bounded_seen <= 1'b1;
          if (close_length > best_length) begin
            best_start  <= close_start;
            best_length <= close_length;
          end
        end
      end
    end
  end

  // PERIOD
  always @* begin
    if (rises == 2'd2) period = {1'b0, rise_second - rise_first};
    else if (falls == 2'd2) period = {1'b0, fall_second - fall_first};
    else period = 8'd0;
  end

endmodule
