// HARLEV reset sequencer

module harlev_seq (
  input  logic clk,
  input  logic pd,
  output logic rst0,
  output logic rst1,
  output logic ready
);

  // The synchroniser takes the first two of the eleven rising edges
  // that precede READY, so nine more are counted after the start.
  localparam logic [3:0] WakeCycles = 4'd9;

  logic       sync_meta;
  logic       start;
  logic [1:0] phase;
  logic [3:0] wake_count;
  logic       refresh0_en;
  logic       refresh1_en;
  logic       ready_q;

  // synchronise the release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync_meta <= 1'b0;
      start     <= 1'b0;
    end else begin
      sync_meta <= 1'b1;
      start     <= sync_meta;
    end
  end

  // count cycles from the start
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      phase      <= 2'd0;
      wake_count <= 4'd0;
    end else if (start) begin
      phase <= phase + 2'd1;
      if (wake_count != WakeCycles) wake_count <= wake_count + 4'd1;
    end
  end

  // Change the enables on the falling edge, so that ANDed with CLK they
  // give clean pulses of one high phase.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      refresh0_en <= 1'b0;
      refresh1_en <= 1'b0;
      ready_q     <= 1'b0;
    end else begin
      refresh1_en <= (phase == 2'd1);
      refresh0_en <= (phase == 2'd3);
      ready_q     <= (wake_count == WakeCycles);
    end
  end

  // hold both resets until the start, then refresh in turn
  assign rst0  = ~start | (refresh0_en & clk);
  assign rst1  = ~start | (refresh1_en & clk);
  assign ready = ready_q;

endmodule
