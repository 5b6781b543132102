// Open runs and the period between like edges along one 128-code sweep.
module edge_tracker #(
    parameter int MIN_GAP = 4                  // closed codes that end a run
) (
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
  logic       gap_seen;        // closed samples since the last open code of the run
  logic [6:0] run_start;
  logic       start_is_edge;
  logic [6:0] last_open;
  logic [1:0] rises;
  logic [6:0] rise_first;
  logic [6:0] rise_second;
  logic [1:0] falls;
  logic [6:0] fall_first;
  logic [6:0] fall_second;

  // RUN CLOSING
  // At an eye's edge the checker may find a clean alignment on one code and none on the next, so
  // a closed stretch shorter than MIN_GAP codes inside a run is taken as open. A run therefore
  // closes at the first open code after a long enough gap, or at the end of the sweep. A last
  // run of code 127 alone after such a gap is dropped, because it holds no eye.
  logic       gap_ends_run;
  logic       closing;
  logic [6:0] close_start;
  logic [6:0] close_end;
  logic       close_bounded;
  logic [7:0] close_length;
  logic       opening;
  logic       opening_edge;

  assign opening_edge = started ? 1'b1 : ends_are_edges;
  assign gap_ends_run = in_run && gap_seen && open && ({1'b0, code} - {1'b0, last_open} > 8'(MIN_GAP));

  always @* begin
    closing       = 1'b0;
    close_start   = run_start;
    close_end     = last_open;
    close_bounded = start_is_edge;
    if (sample && gap_ends_run) begin
      closing = 1'b1;
    end else if (sample && open && code == 7'd127 && !in_run) begin
      closing       = 1'b1;
      close_start   = code;
      close_end     = code;
      close_bounded = opening_edge && ends_are_edges;
    end else if (sample && code == 7'd127 && in_run) begin
      closing = 1'b1;
      if (open) begin
        close_end     = code;
        close_bounded = start_is_edge && ends_are_edges;
      end
    end
    close_length = {1'b0, close_end} - {1'b0, close_start} + 8'd1;
    opening      = sample && open && (!in_run || gap_ends_run);
  end

  // TRACKING
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started       <= 1'b0;
      in_run        <= 1'b0;
      gap_seen      <= 1'b0;
      run_start     <= 7'd0;
      start_is_edge <= 1'b0;
      last_open     <= 7'd0;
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
      gap_seen     <= 1'b0;
      rises        <= 2'd0;
      falls        <= 2'd0;
      best_length  <= 8'd0;
      any_length   <= 8'd0;
      bounded_seen <= 1'b0;
    end else if (sample) begin
      started <= 1'b1;

      if (open) begin
        last_open <= code;
        gap_seen  <= 1'b0;
      end else if (in_run) begin
        gap_seen <= 1'b1;
      end

      if (opening) begin
        in_run        <= 1'b1;
        run_start     <= code;
        start_is_edge <= opening_edge;
        if (started) begin
          if (rises == 2'd0) rise_first <= code;
          if (rises == 2'd1) rise_second <= code;
          if (rises != 2'd2) rises <= rises + 2'd1;
        end
      end else if (closing) begin
        in_run <= 1'b0;
      end

      if (closing) begin
        if (!(open && code == 7'd127 && !gap_ends_run)) begin
          if (falls == 2'd0) fall_first <= close_end;
          if (falls == 2'd1) fall_second <= close_end;
          if (falls != 2'd2) falls <= falls + 2'd1;
        end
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
