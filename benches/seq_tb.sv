// HARLEV sequencer self-checking bench
`timescale 1ns / 1ps

// Drives rtl/harlev_seq.sv and two copies of the reference model
// (benches/seq_model.sv) from one 4 MHz clock and compares RST0, RST1 and
// READY with the model in the time step of every event of CLK, PD or any
// output, 5 ps after it, once that step has settled. PD moves on a 10 ps
// grid, so nothing else happens in those 5 ps. A release on a rising CLK edge may count that edge or not, so each
// release is compared with both copies and the closer one is taken; away
// from an edge the two copies agree. The RTL's own times are held to the
// table as well: READY 2.625 to 2.875 us after the release, pulses of one
// high phase, RST1 500 ns after S, RST0 500 ns after RST1, a 1 us refresh.
// Prints "failures = N" at the end; stops with $fatal if it covered too
// little to judge.
module seq_tb;

  localparam longint Period    = 250_000;  // ps, 4 MHz
  localparam longint High      = 125_000;  // ps, one CLK high phase
  localparam longint FirstRise = 100_000;  // ps
  localparam longint Grid      = 10;       // ps; the model needs CLK and PD on it
  localparam longint ReadyMin  = 2_625_000;  // ps after the release
  localparam longint ReadyMax  = 2_875_000;
  localparam longint Gap       = 500_000;  // ps, S to RST1, and RST1 to RST0
  localparam int     Shown     = 20;       // mismatches printed in full

  logic clk;
  logic pd;
  logic rst0, rst1, ready;
  logic a_rst0, a_rst1, a_ready;
  logic b_rst0, b_rst1, b_ready;

  harlev_seq dut (.clk, .pd, .rst0, .rst1, .ready);
  harlev_seq_model #(.CountCoincident(1'b1)) model_a (
    .clk, .pd, .rst0(a_rst0), .rst1(a_rst1), .ready(a_ready));
  harlev_seq_model #(.CountCoincident(1'b0)) model_b (
    .clk, .pd, .rst0(b_rst0), .rst1(b_rst1), .ready(b_ready));

  // ---- time in integer picoseconds

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  function automatic longint rise_ps(longint k);
    return FirstRise + k * Period;
  endfunction

  // index of the first rising edge at or after t
  function automatic longint edge_from(longint t);
    if (t <= FirstRise) return 0;
    return (t - FirstRise + Period - 1) / Period;
  endfunction

  // ---- clock, rising edges at FirstRise + k * Period

  initial begin
    clk = 1'b0;
    #(FirstRise / 1000.0);
    forever begin
      clk = 1'b1;
      #(High / 1000.0);
      clk = 1'b0;
      #((Period - High) / 1000.0);
    end
  end

  // ---- stimulus primitives

  longint releases = 0, coincident = 0, short_pulses = 0;
  longint t_release = 0;
  longint t_assert = 0;

  // move PD at time t, which lies on the grid and not in the past
  task automatic pd_at(input longint t, input logic value);
    if (t % Grid != 0) $fatal(1, "seq_tb: PD time %0d ps is off the %0d ps grid", t, Grid);
    if (t < now_ps()) $fatal(1, "seq_tb: PD time %0d ps is in the past", t);
    #((t - now_ps()) / 1000.0);
    pd = value;
    if (value == 1'b0) begin
      releases++;
      t_release = t;
      if ((t - FirstRise) % Period == 0) coincident++;
      if (t - t_assert < Period) short_pulses++;
    end else begin
      t_assert = t;
    end
  endtask

  // release at t, assert PD again at t_on
  task automatic episode(input longint t, input longint t_on);
    pd_at(t, 1'b0);
    pd_at(t_on, 1'b1);
  endtask

  // next rising edge with at least `hold` of PD high before it
  function automatic longint base_after(longint hold);
    return edge_from(now_ps() + hold);
  endfunction

  // ---- comparison with the model, once a time step

  longint checks = 0, fail_a = 0, fail_b = 0, mismatches = 0, shown = 0;
  bit     armed = 1'b0;  // from PD's first assertion on

  always @(clk or pd or rst0 or rst1 or ready or a_rst0 or a_rst1 or a_ready
           or b_rst0 or b_rst1 or b_ready) begin
    #0.005;
    if (armed) begin
      checks++;
      if ({rst0, rst1, ready} !== {a_rst0, a_rst1, a_ready}) fail_a++;
      if ({rst0, rst1, ready} !== {b_rst0, b_rst1, b_ready}) fail_b++;
      if ({rst0, rst1, ready} !== {a_rst0, a_rst1, a_ready} &&
          {rst0, rst1, ready} !== {b_rst0, b_rst1, b_ready} && shown < Shown) begin
        shown++;
        $display("seq_tb: mismatch at %0.3f ns, release at %0.3f ns: RST0 RST1 READY %b%b%b, model %b%b%b or %b%b%b",
                 $realtime, t_release / 1000.0, rst0, rst1, ready,
                 a_rst0, a_rst1, a_ready, b_rst0, b_rst1, b_ready);
      end
    end
  end

  // close an episode at each assertion: the closer copy counts
  longint counted = 0, missed = 0;

  task automatic close_episode();
    mismatches += (fail_a < fail_b) ? fail_a : fail_b;
    if (fail_a == 0 && fail_b != 0) counted++;
    if (fail_b == 0 && fail_a != 0) missed++;
    fail_a = 0;
    fail_b = 0;
  endtask

  always @(posedge pd) begin
    close_episode();
    armed = 1'b1;
  end

  // ---- the table's times, measured on the RTL alone

  longint misses = 0;
  longint t_s, t_r1, t_r0, t_r1_up, t_r0_up;

  task automatic miss(input string what, input longint got, input longint want);
    misses++;
    if (shown < Shown) begin
      shown++;
      $display("seq_tb: %s at %0.3f ns, release at %0.3f ns: %0.3f ns, table %0.3f ns",
               what, $realtime, t_release / 1000.0, got / 1000.0, want / 1000.0);
    end
  endtask

  always @(negedge pd) begin
    t_s = -1;
    t_r1 = -1;
    t_r0 = -1;
    t_r1_up = -1;
    t_r0_up = -1;
  end

  always @(posedge ready) begin
    #0.005;
    if (pd === 1'b0 && now_ps() - 5 - t_release < ReadyMin)
      miss("READY early", now_ps() - 5 - t_release, ReadyMin);
    if (pd === 1'b0 && now_ps() - 5 - t_release > ReadyMax)
      miss("READY late", now_ps() - 5 - t_release, ReadyMax);
  end

  always @(negedge rst1) begin
    #0.005;
    if (pd === 1'b0) begin
      if (t_s < 0) t_s = now_ps() - 5;
      else if (t_r1_up >= 0 && now_ps() - 5 - t_r1_up != High)
        miss("RST1 width", now_ps() - 5 - t_r1_up, High);
    end
  end

  always @(negedge rst0) begin
    #0.005;
    if (pd === 1'b0 && t_r0_up >= 0 && now_ps() - 5 - t_r0_up != High)
      miss("RST0 width", now_ps() - 5 - t_r0_up, High);
  end

  always @(posedge rst1) begin
    #0.005;
    if (pd === 1'b0) begin
      t_r1_up = now_ps() - 5;
      if (t_s < 0) miss("RST1 rise before S", t_r1_up - t_release, Gap);
      else if (t_r1 < 0 && t_r1_up - t_s != Gap)
        miss("first RST1 after S", t_r1_up - t_s, Gap);
      else if (t_r1 >= 0 && t_r1_up - t_r1 != 2 * Gap)
        miss("RST1 period", t_r1_up - t_r1, 2 * Gap);
      t_r1 = t_r1_up;
    end
  end

  always @(posedge rst0) begin
    #0.005;
    if (pd === 1'b0) begin
      t_r0_up = now_ps() - 5;
      if (t_r1 < 0) miss("RST0 before any RST1", t_r0_up - t_s, 2 * Gap);
      else if (t_r0_up - t_r1 != Gap)
        miss("RST0 after RST1", t_r0_up - t_r1, Gap);
      t_r0 = t_r0_up;
    end
  end

  // ---- coverage, counted on the model

  longint ready_rises = 0, refreshes = 0, pd_in_pulse = 0, pd_in_count = 0;

  always @(posedge a_ready) ready_rises++;
  always @(posedge a_rst0 or posedge a_rst1) if (pd === 1'b0) refreshes++;
  always @(posedge pd) begin
    if (a_rst0 === 1'b1 && a_rst1 === 1'b0 || a_rst1 === 1'b1 && a_rst0 === 1'b0) pd_in_pulse++;
    if (a_ready === 1'b0 && a_rst0 === 1'b0 && a_rst1 === 1'b0) pd_in_count++;
  end

  // ---- cases

  integer seed = 20_251_224;
  longint k, t, w;

  // draw 0 to n - 1 from the fixed seed
  function automatic longint draw(longint n);
    return longint'($unsigned($random(seed))) % n;
  endfunction

  // release offsets from a rising edge, and PD pulse widths, in ps
  longint offsets[] = '{0, -10, 10, -1_000, 1_000, High, High - 10, High + 10,
                        62_500, 187_500, 30_000, 240_000, 249_990};
  longint widths[] = '{10, 50_000, 100_000, 200_000, 249_990, 1_000};

  initial begin
    pd = 1'bx;
    #1;
    pd = 1'b1;
    t_assert = now_ps();

    // release at each phase of the clock: on, just before and just after
    // either edge, and between edges
    $display("seq_tb: release phases");
    foreach (offsets[i]) begin
      k = base_after(300_000) + 1;
      episode(rise_ps(k) + offsets[i], rise_ps(k + 16) + 30_000);
    end

    // PD pulses shorter than one clock period, each from the running state
    $display("seq_tb: short PD pulses");
    k = base_after(300_000);
    pd_at(rise_ps(k) - 62_500, 1'b0);
    foreach (widths[i]) begin
      foreach (offsets[j]) begin
        k = k + 15;
        t = rise_ps(k) + offsets[j];
        pd_at(t, 1'b1);
        pd_at(t + widths[i], 1'b0);
      end
    end
    pd_at(rise_ps(k + 15) + 30_000, 1'b1);

    // PD asserted in the n-th refresh pulse and on its edges; released
    // before a rising edge k, S is edge k + 1 and pulse n starts at edge
    // k + 1 + 2n
    $display("seq_tb: PD during refresh pulses");
    for (int n = 1; n <= 8; n++) begin
      foreach (offsets[j]) begin
        if (offsets[j] < 0 || offsets[j] > High) continue;
        k = base_after(300_000) + 1;
        episode(rise_ps(k) - 62_500, rise_ps(k + 1 + 2 * n) + offsets[j]);
      end
    end

    // PD asserted during the READY count, at each edge and phase
    $display("seq_tb: PD during the READY count");
    for (int n = 0; n <= 12; n++) begin
      foreach (offsets[j]) begin
        k = base_after(300_000) + 1;
        t = rise_ps(k) - 62_500;
        pd_at(t, 1'b0);
        pd_at(rise_ps(k + n) + (offsets[j] < 0 ? Period + offsets[j] : offsets[j]), 1'b1);
      end
    end

    // a long run: 500 refreshes of each capacitor
    $display("seq_tb: long run");
    k = base_after(300_000);
    episode(rise_ps(k) + 37_500, rise_ps(k + 2003) + 62_500);

    // random releases, run lengths and PD pulses, on the grid
    $display("seq_tb: random episodes");
    for (int e = 0; e < 400; e++) begin
      // PD high for 10 ps to 250 ns or 250 ns to 1.5 us, then released for
      // 0 to 20, 20 to 60 or 100 to 400 cycles and a fraction
      if (draw(2) == 0) w = 10 * (1 + draw(25_000));
      else w = 10 * (25_000 + draw(125_000));
      t = now_ps() + w;
      case (draw(10))
        0:       w = Period * (100 + draw(300));
        1, 2:    w = Period * (20 + draw(40));
        default: w = Period * draw(20);
      endcase
      w = w + 10 * (1 + draw(25_000));
      episode(t, t + w);
    end

    #1000;
    close_episode();

    $display("seq_tb: %0d releases (%0d on a rising edge, %0d after a pulse under one period)",
             releases, coincident, short_pulses);
    $display("seq_tb: a release on a rising edge counted that edge %0d times and missed it %0d times",
             counted, missed);
    $display("seq_tb: %0d comparisons, %0d READY rises, %0d refresh pulses",
             checks, ready_rises, refreshes);
    $display("seq_tb: PD asserted %0d times in a refresh pulse, %0d times in the READY count",
             pd_in_pulse, pd_in_count);
    $display("seq_tb: %0d comparisons missed, %0d times off the table", mismatches, misses);
    if (checks < 40_000 || releases < 700 || coincident < 4 || short_pulses < 200 ||
        ready_rises < 400 || refreshes < 9_000 || pd_in_pulse < 150 || pd_in_count < 180)
      $fatal(1, "seq_tb: the cases covered too little to judge");
    $display("failures = %0d", mismatches + misses);
    $finish;
  end

endmodule
