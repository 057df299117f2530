// HARLEV sequencer reference model
`timescale 1ns / 1ps

// The sequencer as the Sequencer table of architecture.md states it, counted
// in rising CLK edges since the release. It shares no code with
// rtl/harlev_seq.sv and is not synthesisable.
//
// Evaluate 1 ps after the inputs move, so that a release and a CLK edge in
// the same time step are seen together whatever order the simulator runs
// them in; drive CLK and PD on a 10 ps grid. A rising edge in the same time
// step as the release is metastable in the silicon: CountCoincident says
// whether this copy counts it as after the release.
module harlev_seq_model #(
  parameter bit CountCoincident = 1'b1
) (
  input  logic clk,
  input  logic pd,
  output logic rst0,
  output logic rst1,
  output logic ready
);

  localparam int SyncEdges  = 2;   // S is the 2nd rising edge after the release
  localparam int ReadyEdges = 11;  // READY on the falling edge after the 11th
  localparam int Refresh    = 4;   // cycles between refreshes of one capacitor
  localparam int Rst1Start  = 2;   // first RST1 pulse at S + 2 cycles
  localparam int Rst0Start  = 4;   // first RST0 pulse at S + 4 cycles

  int   edges = 0;      // rising CLK edges since the release
  int   cycles;         // whole cycles since S
  logic clk_q = 1'b0;   // inputs at the last evaluation
  logic pd_q  = 1'b1;
  logic rise, fall, released;

  initial begin
    rst0  = 1'b1;
    rst1  = 1'b1;
    ready = 1'b0;
  end

  always @(clk or pd) begin
    #0.001;
    rise     = (clk === 1'b1) && (clk_q !== 1'b1);
    fall     = (clk === 1'b0) && (clk_q === 1'b1);
    released = (pd === 1'b0) && (pd_q !== 1'b0);
    clk_q    = clk;
    pd_q     = pd;

    // count edges while released; PD clears the count and READY
    if (pd !== 1'b0) begin
      edges = 0;
      ready = 1'b0;
    end else begin
      if (rise && !(released && !CountCoincident)) edges = edges + 1;
      if (fall && edges >= ReadyEdges) ready = 1'b1;
    end

    // hold both resets until S, then pulse each for one CLK high phase
    cycles = edges - SyncEdges;
    if (pd !== 1'b0 || edges < SyncEdges) begin
      rst0 = 1'b1;
      rst1 = 1'b1;
    end else begin
      rst1 = clk && cycles >= Rst1Start && (cycles - Rst1Start) % Refresh == 0;
      rst0 = clk && cycles >= Rst0Start && (cycles - Rst0Start) % Refresh == 0;
    end
  end

endmodule
