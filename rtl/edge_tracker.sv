// Open runs and the period between like edges along one sweep of increasing codes.
module edge_tracker #(
    parameter int MIN_GAP = 4                  // closed codes that end a run
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,           // start of a sweep
    input  logic       ends_are_edges,  // ladder sweeps: a run may end at code 0 or 127
    input  logic       sample,
    input  logic [6:0] code,            // increasing along the sweep
    input  logic       last,            // with the sweep's last sample
    input  logic       open,
    output logic [6:0] best_start,      // widest run with an edge at both ends
    output logic [7:0] best_length,     // 0 when there is none
    output logic [6:0] any_start,       // widest run of any kind
    output logic [7:0] any_length,
    output logic [7:0] period,          // 0 until two like edges are seen
    output logic       period_settled,  // two runs between a rise and a fall seen
    output logic       bounded_seen
);

  logic       started;
  logic       in_run;
  logic [6:0] run_start;
  logic       start_is_edge;
  logic       start_is_rise;   // the run opened after a closed code
  logic [6:0] last_open;
  logic [1:0] rises;
  logic [6:0] rise_first;
  logic [6:0] rise_second;
  logic [1:0] falls;
  logic [6:0] fall_first;
  logic [6:0] fall_second;
  logic [1:0] whole_runs;          // runs between a rise and a fall
  logic [7:0] centre_first;        // start + end of a whole run, twice its centre
  logic [7:0] centre_second;

  // RUN CLOSING
  // At an eye's edge the checker may find a clean alignment on one code and none on the next, so
  // a closed stretch shorter than MIN_GAP codes inside a run is taken as open. A run therefore
  // closes at the first closed code MIN_GAP codes past its last open one, or at the end of the
  // sweep. Closing as soon as the gap is long enough, rather than at the next open code, lets the
  // sequencer see a finished run before it decides whether to refine the next edge. A run still
  // open at the last code has no falling edge.
  logic       gap_closes;
  logic       closing;
  logic [6:0] close_start;
  logic [6:0] close_end;
  logic       close_bounded;
  logic [7:0] close_length;
  logic       close_edge;
  logic       opening;
  logic       opening_edge;

  assign opening_edge = started ? 1'b1 : ends_are_edges;
  assign gap_closes   = in_run && !open && ({1'b0, code} - {1'b0, last_open} >= 8'(MIN_GAP));

  always @* begin
    closing       = 1'b0;
    close_start   = run_start;
    close_end     = last_open;
    close_bounded = start_is_edge;
    close_edge    = 1'b1;
    if (sample && gap_closes) begin
      closing = 1'b1;
    end else if (sample && open && last && !in_run) begin
      closing       = 1'b1;
      close_start   = code;
      close_end     = code;
      close_bounded = opening_edge && ends_are_edges;
      close_edge    = 1'b0;
    end else if (sample && last && in_run) begin
      closing = 1'b1;
      if (open) begin
        close_end     = code;
        close_bounded = start_is_edge && ends_are_edges;
        close_edge    = 1'b0;
      end
    end
    close_length = {1'b0, close_end} - {1'b0, close_start} + 8'd1;
    opening      = sample && open && !in_run;
  end

  // TRACKING
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started       <= 1'b0;
      in_run        <= 1'b0;
      run_start     <= 7'd0;
      start_is_edge <= 1'b0;
      start_is_rise <= 1'b0;
      last_open     <= 7'd0;
      rises         <= 2'd0;
      rise_first    <= 7'd0;
      rise_second   <= 7'd0;
      falls         <= 2'd0;
      fall_first    <= 7'd0;
      fall_second   <= 7'd0;
      whole_runs    <= 2'd0;
      centre_first  <= 8'd0;
      centre_second <= 8'd0;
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
      whole_runs   <= 2'd0;
      best_length  <= 8'd0;
      any_length   <= 8'd0;
      bounded_seen <= 1'b0;
    end else if (sample) begin
      started <= 1'b1;
      if (open) last_open <= code;

      if (opening) begin
        in_run        <= !last;
        run_start     <= code;
        start_is_edge <= opening_edge;
        start_is_rise <= started;
        if (started) begin
          if (rises == 2'd0) rise_first <= code;
          if (rises == 2'd1) rise_second <= code;
          if (rises != 2'd2) rises <= rises + 2'd1;
        end
      end else if (closing) begin
        in_run <= 1'b0;
      end

      if (closing) begin
        if (close_edge) begin
          if (falls == 2'd0) fall_first <= close_end;
          if (falls == 2'd1) fall_second <= close_end;
          if (falls != 2'd2) falls <= falls + 2'd1;
        end
        if (close_edge && start_is_rise) begin
          if (whole_runs == 2'd0) centre_first <= {1'b0, close_start} + {1'b0, close_end};
          if (whole_runs == 2'd1) centre_second <= {1'b0, close_start} + {1'b0, close_end};
          if (whole_runs != 2'd2) whole_runs <= whole_runs + 2'd1;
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
  // Neighbouring eyes along the delay line are taken by the ck and ckb slicers on opposite symbol
  // phases, so their widths differ a little about the same centre. The distance between the
  // centres of two whole runs is therefore taken first, then that between two like edges.
  assign period_settled = (whole_runs == 2'd2);

  always @* begin
    if (whole_runs == 2'd2) period = (centre_second - centre_first + 8'd1) >> 1;
    else if (rises == 2'd2) period = {1'b0, rise_second - rise_first};
    else if (falls == 2'd2) period = {1'b0, fall_second - fall_first};
    else period = 8'd0;
  end

endmodule
