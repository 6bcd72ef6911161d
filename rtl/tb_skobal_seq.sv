// tb_skobal_seq: self-checking Icarus Verilog bench of skobal_seq.
//
// The bench drives the sequencer as the control wrapper does: clk = CLK and EN (the clock
// gate), rst_n = EN and not POR. Two copies run side by side: the default counts, and
// unequal counts (ref 1, servo 2, core 4, ready 6) so that a swapped or shared output shows.
// A checker per copy counts the edges the copy takes with rst_n high and, at every falling
// edge of the free clock, compares the four outputs with what that count makes; outputs may
// rise only at a clock edge and fall only as rst_n falls. Known answers: ready follows EN by
// exactly 13 periods less the EN phase, for EN just after a clock edge.
// Prints "seq_failures = N" and "reset_unknowns = N" and exits non-zero unless both are 0.
// With +define+GATES (make -C rtl test-gates) it runs the synthesised netlist on the kit's
// Verilog cell models, at the default counts only.

`timescale 1ns / 1ps

module seq_check (
    input int         REF,     // the counts under test
    input int         SERVO,
    input int         CORE,
    input int         READY,
    input logic       clk,
    input logic       rst_n,
    input logic       sample,  // falling edge: outputs are checked
    input logic       doubt,   // the release met a clock edge in the same instant
    input logic [3:0] out,     // {ref_en, servo_en, core_en, ready}
    output int        fails,
    output int        unknowns,
    output realtime   t_ready
);
  int k = 0;  // edges taken with rst_n high since the last reset (the release edge is k = 2)
  realtime t_pos = -1.0, t_fall = -1.0;
  logic [3:0] last = 4'b0000;

  initial begin
    fails = 0;
    unknowns = 0;
    t_ready = -1.0;
  end

  function automatic logic [3:0] expect_at(int kk);
    return {kk >= 2 + REF, kk >= 2 + SERVO, kk >= 2 + CORE, kk >= 2 + READY};
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) k <= 0;
    else k <= k + 1;

  always @(posedge clk) t_pos = $realtime;

  // Reset applied: every output 0 at once, none unknown.
  always @(negedge rst_n) begin
    t_fall = $realtime;
    #0.01;
    for (int i = 0; i < 4; i++) if (out[i] !== 1'b0 && out[i] !== 1'b1) unknowns++;
    if (out !== 4'b0000) begin
      fails++;
      $display("FAIL %m t=%0.3f: outputs %b just after reset, want 0000", $realtime, out);
    end
  end

  always @(negedge sample) begin
    if (rst_n === 1'b1 && !doubt && out !== expect_at(k)) begin
      fails++;
      $display("FAIL %m t=%0.3f: edge %0d outputs %b, want %b", $realtime, k, out, expect_at(k));
    end
    if (rst_n === 1'b1 && doubt && out !== expect_at(k) && out !== expect_at(k - 1) && out !== expect_at(k + 1)) begin
      fails++;
      $display("FAIL %m t=%0.3f: edge %0d (+-1) outputs %b, want %b", $realtime, k, out, expect_at(k));
    end
  end

  // Outputs move only at a clock edge (up) or as reset is applied (down).
  always @(out) begin
    for (int i = 0; i < 4; i++) begin
      if (last[i] === 1'b0 && out[i] === 1'b1 && $realtime != t_pos) begin
        fails++;
        $display("FAIL %m t=%0.3f: output %0d rose away from a clock edge", $realtime, 3 - i);
      end
      if (last[i] === 1'b1 && out[i] === 1'b0 && $realtime != t_fall) begin
        fails++;
        $display("FAIL %m t=%0.3f: output %0d fell with no reset", $realtime, 3 - i);
      end
    end
    if (last[0] === 1'b0 && out[0] === 1'b1) t_ready = $realtime;
    last = out;
  end
endmodule


module tb_skobal_seq;
  localparam realtime T = 31.25;  // 32 MHz
  localparam realtime WAKE_MAX = 500.0;  // the wake-up budget, ns

  logic clk_free = 1'b1;  // rises at 0, T, 2T, ...
  logic en_c;  // EN as the clock gate sees it
  logic en_r;  // EN as the reset gate sees it
  logic por;
  logic doubt = 1'b0;
  logic clk, rst_n;
  logic [3:0] out_a, out_b;
  int fails_a, fails_b, unk_a, unk_b, fails_tb = 0;
  realtime ready_a, ready_b;

  always #(T / 2) clk_free = ~clk_free;
  assign clk   = clk_free & en_c;
  assign rst_n = en_r & ~por;

  skobal_seq dut (
      .clk(clk), .rst_n(rst_n),
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .ready(out_a[0])
  );

`ifdef GATES
  // The synthesised netlist (kit cell models) has no parameters left: the default counts.
  seq_check check_a (
      .REF(0), .SERVO(3), .CORE(3), .READY(11),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .out(out_a),
      .fails(fails_a), .unknowns(unk_a), .t_ready(ready_a)
  );
  initial begin
    fails_b = 0;
    unk_b   = 0;
  end
`else
  skobal_seq #(.REF_COUNT(1), .SERVO_COUNT(2), .CORE_COUNT(4), .READY_COUNT(6)) dut_b (
      .clk(clk), .rst_n(rst_n),
      .ref_en(out_b[3]), .servo_en(out_b[2]), .core_en(out_b[1]), .ready(out_b[0])
  );

  seq_check check_a (
      .REF(int'(dut.REF_COUNT)), .SERVO(int'(dut.SERVO_COUNT)), .CORE(int'(dut.CORE_COUNT)),
      .READY(int'(dut.READY_COUNT)),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .out(out_a),
      .fails(fails_a), .unknowns(unk_a), .t_ready(ready_a)
  );
  seq_check check_b (
      .REF(int'(dut_b.REF_COUNT)), .SERVO(int'(dut_b.SERVO_COUNT)), .CORE(int'(dut_b.CORE_COUNT)),
      .READY(int'(dut_b.READY_COUNT)),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .out(out_b),
      .fails(fails_b), .unknowns(unk_b), .t_ready(ready_b)
  );
`endif

  // A known answer: ready rises at want_ns after t_en_ns (default counts).
  task automatic expect_ready(string what, realtime t_en_ns, realtime want_ns);
    realtime got = ready_a - t_en_ns;
    $display("%s: ready %0.3f ns after EN (want %0.3f)", what, got, want_ns);
    if (ready_a < t_en_ns || got > want_ns + 0.001 || got < want_ns - 0.001) begin
      fails_tb++;
      $display("FAIL %s: ready at %0.3f ns after EN, want %0.3f", what, got, want_ns);
    end
    if (got > WAKE_MAX) begin
      fails_tb++;
      $display("FAIL %s: ready %0.3f ns after EN, over the %0.0f ns budget", what, got, WAKE_MAX);
    end
  endtask

  // EN falls: the clock gate and the reset both, with the clock running.
  task automatic sleep(realtime hold_ns);
    en_c  = 1'b0;
    en_r  = 1'b0;
    doubt = 1'b0;
    #(hold_ns);
  endtask

  // EN rises at offset_ns after a rising edge of the free clock; the reset gate sees it
  // skew_ns later (negative: earlier; 0: the same instant). Returns the time EN rose.
  task automatic wake(realtime offset_ns, realtime skew_ns, output realtime t_en);
    @(posedge clk_free);
    #(offset_ns);
    t_en = $realtime;
    if (skew_ns > 0) begin
      en_c = 1'b1;
      #(skew_ns) en_r = 1'b1;
    end else if (skew_ns < 0) begin
      en_r = 1'b1;
      #(-skew_ns) en_c = 1'b1;
    end else begin
      doubt = clk_free;  // a runt edge and the release in one instant
      en_c  = 1'b1;
      en_r  = 1'b1;
    end
  endtask

  realtime t_en;

  initial begin
    // 1. EN high from t = 0, with the clock starting high with it: reset only by a
    //    1 ps power-on pulse. The runt edge at 0 falls inside the reset, so the release edge
    //    is the edge at 2T and ready rises at 13T.
    #0;  // every process waits on its edges first
    por  = 1'b1;
    en_c = 1'b1;
    en_r = 1'b1;
    #0.001 por = 1'b0;
    #(20 * T);
    expect_ready("EN high from t = 0", 0.0, 13 * T);

    // 2. EN just after a clock edge (the worst phase), the clock gate first: the runt edge
    //    comes while reset holds, so ready rises 13 periods after the edge before EN.
    sleep(3 * T);
    wake(0.1, 0.05, t_en);
    #(20 * T);
    expect_ready("EN 0.1 ns after an edge, clock first", t_en, 13 * T - 0.1);

    // 3. The same with the reset released first: the runt edge counts, one period sooner.
    sleep(3 * T);
    wake(0.1, -0.05, t_en);
    #(20 * T);
    expect_ready("EN 0.1 ns after an edge, reset first", t_en, 12 * T - 0.1);

    // 4. Runt edge and release in the same instant: either count is right.
    sleep(3 * T);
    wake(0.1, 0.0, t_en);
    #(20 * T);
    $display("EN 0.1 ns after an edge, same instant: ready %0.3f ns after EN", ready_a - t_en);
    if (ready_a - t_en < 12 * T - 0.101 || ready_a - t_en > 13 * T - 0.099) begin
      fails_tb++;
      $display("FAIL same instant: ready at %0.3f ns after EN", ready_a - t_en);
    end

    // 5. EN just before a clock edge (the best phase, no runt).
    sleep(3 * T);
    wake(T - 0.1, 0.05, t_en);
    #(20 * T);
    expect_ready("EN 0.1 ns before an edge", t_en, 12 * T + 0.1);

    // 6. Reset mid-wake after every count, by EN (clock stopped) and by POR (clock running).
    for (int stop = 0; stop <= 15; stop++) begin
      for (int by_por = 0; by_por <= 1; by_por++) begin
        sleep(2 * T);
        wake(3.0, 0.05, t_en);
        repeat (stop) @(posedge clk_free);
        #(7.3 + 0.9 * stop);  // at some phase within the period
        if (by_por != 0) begin
          por = 1'b1;
          #(2 * T + 1.7) por = 1'b0;  // released with the clock running: restarts from count 0
          #(20 * T);
        end else begin
          sleep(2 * T);
        end
      end
    end

    // 7. A new wake after the mid-wake resets still takes the full count.
    sleep(3 * T);
    wake(0.1, 0.05, t_en);
    #(20 * T);
    expect_ready("EN after the mid-wake resets", t_en, 13 * T - 0.1);

    // 8. A 1 ns POR glitch while ready: all outputs fall at once, then the full count again.
    #(T / 3);
    por = 1'b1;
    #1.0 por = 1'b0;
    #(20 * T);

    sleep(2 * T);
    $display("seq_failures = %0d", fails_a + fails_b + fails_tb);
    $display("reset_unknowns = %0d", unk_a + unk_b);
    if (fails_a + fails_b + fails_tb != 0 || unk_a + unk_b != 0) $fatal(1, "the sequencer failed its bench");
    $finish;
  end

  // A bench that stops short is a failure too.
  initial begin
    #200000;
    $fatal(1, "the bench ran out of time");
  end
endmodule
