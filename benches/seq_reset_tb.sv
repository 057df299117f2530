// HARLEV sequencer reset test
`timescale 1ns / 1ps

// 86 copies of rtl/harlev_seq.sv on one 4 MHz clock, each from power-up with
// no initial values and its own PD. PD is unknown until 1 ns, as a pin
// before its driver wakes. Each copy is checked from its first PD assertion
// to the end: an X or Z on RST0, RST1 or READY in the time step of any event
// of CLK, PD or an output counts once per output.
//
// The state after a release is set by the rising CLK edges since the release
// and the CLK level; past READY, which follows the 11th edge, it repeats
// every 4 edges. So the 80 state copies assert PD after 0 to 19 edges, each
// in the low phase, on the rising edge, in the high phase and on the falling
// edge. 2 more release in the high phase and assert PD in it and on the
// falling edge, before any rising edge. The 4 power-up copies keep PD low
// from 1 ns, so that the clock runs through unknown flops, and assert PD
// first at the same 4 positions.
// Every copy then releases again, runs 20 cycles, and powers down.
// Prints "unknown_outputs = N"; stops with $fatal if a copy was never
// checked.
module seq_reset_tb;

  localparam int     Counts    = 20;       // rising edges before the assertion
  localparam int     Positions = 4;
  localparam int     States    = Counts * Positions;
  localparam int     Early     = 2;        // released in the high phase
  localparam int     PowerUps  = Positions;
  localparam int     Copies    = States + Early + PowerUps;
  localparam longint Period    = 250_000;  // ps, 4 MHz
  localparam longint High      = 125_000;  // ps
  localparam longint FirstRise = 250_000;  // ps; CLK is unknown until 50 ns
  localparam int     Release   = 2;        // first release before this edge
  localparam int     Rerelease = 30;       // second release before this edge
  localparam int     Last      = 50;       // last assertion after this edge
  localparam int     Shown     = 20;


  logic              clk;
  logic [Copies-1:0] pd;
  wire  [Copies-1:0] rst0, rst1, ready;

  for (genvar i = 0; i < Copies; i++) begin : copy
    harlev_seq dut (.clk, .pd(pd[i]), .rst0(rst0[i]), .rst1(rst1[i]), .ready(ready[i]));
  end

  function automatic longint rise_ps(longint k);
    return FirstRise + k * Period;
  endfunction

  // assertion offset from a rising edge: low phase, rising edge, high
  // phase, falling edge
  function automatic longint offset(int position);
    case (position)
      0: return -31_250;
      1: return 0;
      2: return 62_500;
      default: return High;
    endcase
  endfunction

  // ---- clock: unknown at power-up, low from 50 ns

  initial begin
    clk = 1'bx;
    #50;
    clk = 1'b0;
    #((FirstRise - 50_000) / 1000.0);
    forever begin
      clk = 1'b1;
      #(High / 1000.0);
      clk = 1'b0;
      #((Period - High) / 1000.0);
    end
  end

  // ---- each copy's PD

  for (genvar i = 0; i < Copies; i++) begin : drive
    // edges and position of the first assertion after a release
    localparam int     N = i / Positions;
    localparam bit     PowerUp = i >= States + Early;
    localparam longint R = (i < States) ? rise_ps(Release) - 62_500 : rise_ps(Release) + 30_000;
    localparam longint A = (i < States) ? rise_ps(Release + N) + offset(i % Positions)
                         : PowerUp ? rise_ps(Release + 3) + offset(i - States - Early)
                                   : rise_ps(Release) + offset(i - States + 2);
    initial begin
      pd[i] = 1'bx;
      #1;
      if (!PowerUp) begin
        pd[i] = 1'b1;
        #((R - 1_000) / 1000.0);
      end
      pd[i] = 1'b0;
      #((A - $realtime * 1000.0) / 1000.0);
      pd[i] = 1'b1;
      #((rise_ps(Rerelease) - 62_500 - A) / 1000.0);
      pd[i] = 1'b0;
      #((rise_ps(Last) + 62_500 - rise_ps(Rerelease) + 62_500) / 1000.0);
      pd[i] = 1'b1;
    end
  end

  // ---- X and Z from each copy's first assertion on

  logic [Copies-1:0] armed = '0;
  longint            checks = 0, unknown = 0, shown = 0;

  for (genvar i = 0; i < Copies; i++) begin : arm
    always @(posedge pd[i]) armed[i] = 1'b1;
  end

  always @(clk or pd or rst0 or rst1 or ready) begin
    #0.005;
    checks++;
    for (int i = 0; i < Copies; i++) begin
      if (!armed[i]) continue;
      if ($isunknown(rst0[i])) unknown++;
      if ($isunknown(rst1[i])) unknown++;
      if ($isunknown(ready[i])) unknown++;
      if ($isunknown({rst0[i], rst1[i], ready[i]}) && shown < Shown) begin
        shown++;
        $display("seq_reset_tb: copy %0d unknown at %0.3f ns: PD %b, RST0 RST1 READY %b%b%b",
                 i, $realtime, pd[i], rst0[i], rst1[i], ready[i]);
      end
    end
  end

  initial begin
    $display("seq_reset_tb: %0d copies, PD asserted after 0 to %0d edges at %0d positions",
             Copies, Counts - 1, Positions);
    #((rise_ps(Last + 4)) / 1000.0);
    $display("seq_reset_tb: %0d time steps checked, %0d copies armed", checks, $countones(armed));
    if (armed !== '1 || checks < 120)
      $fatal(1, "seq_reset_tb: some copies were never checked");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
