// HARLEV sequencers for co-simulation
`timescale 1ns / 1ps

// Four sequencers on one clock behind one input and one output vector, so
// that a deck needs one d_cosim instance for up to four macros. Unused
// channels take the same PD as a used one.
module harlev_seq_bank (
  input  logic [4:0]  in,   // {clk, pd[3:0]}
  output logic [11:0] out   // {rst0[3:0], rst1[3:0], ready[3:0]}
);

  for (genvar k = 0; k < 4; k++) begin : channel
    harlev_seq sequencer (
      .clk  (in[4]),
      .pd   (in[k]),
      .rst0 (out[8 + k]),
      .rst1 (out[4 + k]),
      .ready(out[k])
    );
  end

endmodule
