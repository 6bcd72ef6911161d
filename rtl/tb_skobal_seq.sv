`timescale 1ns / 1ps

`ifndef PARAMS_DIR
`define PARAMS_DIR model/params
`endif
`define PARAMS(corner) `"`PARAMS_DIR/corner.txt`"

// exact edge of every output
module seq_check (
    input int         REF,
    input int         SERVO,
    input int         CORE,
    input int         READY,
    input logic       clk,
    input logic       rst_n,
    input logic       sample,  // falling edge of the free clock
    input logic       doubt,   // the release met a clock edge in the same instant
    input logic [3:0] out,     // {ref_en, servo_en, core_en, ready}
    output int        fails,
    output int        unknowns,
    output realtime   t_ready
);
  int k = 0;  // edges taken with rst_n high since the last reset; the release edge is k = 2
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

  // reset applied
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

  // up only at a clock edge, down only with reset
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


// READY against the model's 2 % band, widened by the model's own settling error at the corner
module settle_check (
    input logic   ready,
    input logic   settled,
    input real    guard,      // model against transistors, |t_settle difference| (ns)
    output int    fails,
    output real   margin_min  // READY after the current entered its band less the guard, least over the wakes
);
  realtime t_in = -1.0, t_ready = -1.0;
  bit early = 1'b0;

  initial begin
    fails = 0;
    margin_min = 1.0e9;
  end

  always @(posedge settled) begin
    t_in = $realtime;
    if (early && t_ready - t_in - guard < margin_min) margin_min = t_ready - t_in - guard;
    early = 1'b0;
  end

  always @(posedge ready) begin
    t_ready = $realtime;
    #0;
    if (settled === 1'b1 && t_ready - t_in >= guard) begin
      if (t_ready - t_in - guard < margin_min) margin_min = t_ready - t_in - guard;
    end else if (settled === 1'b1) begin
      fails++;
      if (t_ready - t_in - guard < margin_min) margin_min = t_ready - t_in - guard;
      $display("FAIL %m t=%0.3f: READY rose %0.3f ns after the LNA current entered its 2 %% band, inside the model's %0.3f ns error",
               $realtime, t_ready - t_in, guard);
    end else begin
      fails++;
      early = 1'b1;
      $display("FAIL %m t=%0.3f: READY rose with the LNA current outside its 2 %% band", $realtime);
    end
  end

  always @(negedge ready) early = 1'b0;

  always @(negedge settled)
    if (ready === 1'b1) begin
      fails++;
      $display("FAIL %m t=%0.3f: the LNA current left its 2 %% band while READY was high", $realtime);
    end
endmodule


module tb_skobal_seq;
  localparam realtime T = 31.25;  // 32 MHz
  localparam realtime WAKE_MAX = 500.0;
  localparam realtime SKEW = 0.05;  // between the clock gate and the reset gate
  localparam realtime REST = 300.0;  // sleep before a wake from rest
  localparam realtime AWAKE = 16 * T;

  logic clk_free = 1'b1;  // rises at 0, T, 2T, ...
  logic en_c;  // EN at the clock gate
  logic en_r;  // EN at the reset gate
  logic por;
  logic doubt = 1'b0;
  logic clk, rst_n;
  logic [3:0] out_a, out_b;
  int fails_a, fails_b, unk_a, unk_b;
  realtime ready_a, ready_b;

  always #(T / 2) clk_free = ~clk_free;
  assign clk   = clk_free & en_c;
  assign rst_n = en_r & ~por;

  // the design and a copy with unequal counts
`ifdef GATES
  // The netlist keeps no parameters, so its counts are read from an RTL copy at the defaults.
  logic [3:0] out_r;
  int fails_r, unk_r;
  realtime ready_r;

  skobal_seq_gates dut (
      .clk(clk), .rst_n(rst_n),
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .ready(out_a[0])
  );
  skobal_seq counts (
      .clk(clk), .rst_n(rst_n),
      .ref_en(out_r[3]), .servo_en(out_r[2]), .core_en(out_r[1]), .ready(out_r[0])
  );
  `define COUNTS counts
`else
  skobal_seq dut (
      .clk(clk), .rst_n(rst_n),
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .ready(out_a[0])
  );
  `define COUNTS dut
`endif

  skobal_seq #(.REF_COUNT(1), .SERVO_COUNT(2), .CORE_COUNT(4), .READY_COUNT(6)) dut_b (
      .clk(clk), .rst_n(rst_n),
      .ref_en(out_b[3]), .servo_en(out_b[2]), .core_en(out_b[1]), .ready(out_b[0])
  );

  int ready_count;
  assign ready_count = int'(`COUNTS.READY_COUNT);

  seq_check check_a (
      .REF(int'(`COUNTS.REF_COUNT)), .SERVO(int'(`COUNTS.SERVO_COUNT)),
      .CORE(int'(`COUNTS.CORE_COUNT)), .READY(ready_count),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .out(out_a),
      .fails(fails_a), .unknowns(unk_a), .t_ready(ready_a)
  );
  seq_check check_b (
      .REF(int'(dut_b.REF_COUNT)), .SERVO(int'(dut_b.SERVO_COUNT)), .CORE(int'(dut_b.CORE_COUNT)),
      .READY(int'(dut_b.READY_COUNT)),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .out(out_b),
      .fails(fails_b), .unknowns(unk_b), .t_ready(ready_b)
  );
`ifdef GATES
  seq_check check_r (
      .REF(int'(counts.REF_COUNT)), .SERVO(int'(counts.SERVO_COUNT)), .CORE(int'(counts.CORE_COUNT)),
      .READY(int'(counts.READY_COUNT)),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .out(out_r),
      .fails(fails_r), .unknowns(unk_r), .t_ready(ready_r)
  );
`else
  int fails_r = 0, unk_r = 0;
`endif

  // the model at each corner, all driven by the design
  real i_tt, i_ss_cold, i_ss_hot, i_ff_hot;
  logic [3:0] settled;
  int settle_fails[4];
  real margin[4];
  string corner[4] = '{"tt", "ss_cold", "ss_hot", "ff_hot"};

  skobal_afe_model #(.PARAMS(`PARAMS(tt))) model_tt (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]),
      .i_lna_ma(i_tt), .gain_db(), .nf_db(), .settled(settled[0])
  );
  skobal_afe_model #(.PARAMS(`PARAMS(ss_cold))) model_ss_cold (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]),
      .i_lna_ma(i_ss_cold), .gain_db(), .nf_db(), .settled(settled[1])
  );
  skobal_afe_model #(.PARAMS(`PARAMS(ss_hot))) model_ss_hot (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]),
      .i_lna_ma(i_ss_hot), .gain_db(), .nf_db(), .settled(settled[2])
  );
  skobal_afe_model #(.PARAMS(`PARAMS(ff_hot))) model_ff_hot (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]),
      .i_lna_ma(i_ff_hot), .gain_db(), .nf_db(), .settled(settled[3])
  );

  // the model's settling error at a corner, written beside its parameters by the model bench
  function automatic real settle_error(input string file);
    int fd, n;
    string line, name;
    real value, found;
    found = -1.0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_skobal_seq: cannot open parameter file '%s'", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 3 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s = %f", name, value);
      if (n == 2 && name == "settle_err_ns") found = value;
    end
    $fclose(fd);
    if (found < 0.0) $fatal(1, "tb_skobal_seq: %s gives no settle_err_ns", file);
    return found;
  endfunction

  real guard[4];
  initial begin
    guard[0] = settle_error(`PARAMS(tt));
    guard[1] = settle_error(`PARAMS(ss_cold));
    guard[2] = settle_error(`PARAMS(ss_hot));
    guard[3] = settle_error(`PARAMS(ff_hot));
  end

  for (genvar c = 0; c < 4; c++) begin : settle
    settle_check check (
        .ready(out_a[0]), .settled(settled[c]), .guard(guard[c]), .fails(settle_fails[c]),
        .margin_min(margin[c])
    );
  end

  // READY within the budget of the last EN rise or POR release
  realtime t_wake = 0.0, lag_max = 0.0;
  int wake_fails = 0, known_fails = 0;

  always @(posedge out_a[0]) begin
    if ($realtime - t_wake > lag_max) lag_max = $realtime - t_wake;
    if ($realtime - t_wake > WAKE_MAX) begin
      wake_fails++;
      $display("FAIL t=%0.3f: READY %0.3f ns after the wake, over %0.0f ns", $realtime,
               $realtime - t_wake, WAKE_MAX);
    end
  end

  // A known answer: the release comes phase_ns after a rising edge of the free clock, and
  // runt says whether a runt edge of the gated clock follows it within that period.
  function automatic realtime want_ready(realtime phase_ns, bit runt);
    return T - phase_ns + (ready_count + (runt ? 0 : 1)) * T;
  endfunction

  task automatic expect_ready(string what, realtime want_ns);
    realtime got = ready_a - t_wake;
    if (ready_a < t_wake || got > want_ns + 0.001 || got < want_ns - 0.001) begin
      known_fails++;
      $display("FAIL %s: READY %0.3f ns after the wake, want %0.3f", what, got, want_ns);
    end
  endtask

  task automatic sleep(realtime hold_ns);
    en_c  = 1'b0;
    en_r  = 1'b0;
    doubt = 1'b0;
    #(hold_ns);
  endtask

  // EN rises phase_ns after a rising edge of the free clock, at the reset gate skew_ns later
  // (negative: earlier; 0: the same instant)
  task automatic wake(realtime phase_ns, realtime skew_ns);
    @(posedge clk_free);
    #(phase_ns);
    t_wake = $realtime;
    if (skew_ns > 0) begin
      en_c = 1'b1;
      #(skew_ns) en_r = 1'b1;
    end else if (skew_ns < 0) begin
      en_r = 1'b1;
      #(-skew_ns) en_c = 1'b1;
    end else begin
      doubt = clk_free;
      en_c  = 1'b1;
      en_r  = 1'b1;
    end
  endtask

  // POR held for hold_ns, released phase_ns after a rising edge, EN high throughout
  task automatic por_pulse(realtime hold_ns, realtime phase_ns);
    por = 1'b1;
    #(hold_ns);
    @(posedge clk_free);
    #(phase_ns);
    por = 1'b0;
    t_wake = $realtime;
  endtask

  realtime pulse_ns[13] = '{0.2, 0.5, 3.0, 10.0, 20.0, 31.25, 45.0, 70.0, 100.0, 150.0, 220.0, 300.0, 360.0};
  realtime gap_ns[4] = '{1.0, 12.0, 40.0, 250.0};
  realtime phase, lag_sum = 0.0;
  int wakes = 0;

  initial begin
    // EN high from power-up, POR released with the clock running
    #0;
    por  = 1'b1;
    en_c = 1'b1;
    en_r = 1'b1;
    #(5 * T + 8.3) por = 1'b0;
    t_wake = $realtime;
    #(AWAKE);
    expect_ready("EN high from power-up", want_ready(8.3, 1'b0));

    // EN at every phase of the clock, from rest, clock gate and reset gate first in turn
    for (int step = 0; step < 125; step++) begin
      phase = step * T / 125;
      sleep(REST);
      wake(phase, (step % 2 == 0) ? SKEW : -SKEW);
      #(AWAKE);
      expect_ready($sformatf("EN at phase %0.3f ns", phase),
                   want_ready(phase, step % 2 != 0 && phase + SKEW < T / 2));
      lag_sum += ready_a - t_wake;
      wakes++;
    end

    // runt edge and release in one instant: either count is right
    sleep(REST);
    wake(0.1, 0.0);
    #(AWAKE);
    if (ready_a - t_wake < want_ready(0.1, 1'b1) - 0.001 || ready_a - t_wake > want_ready(0.1, 1'b0) + 0.001) begin
      known_fails++;
      $display("FAIL same instant: READY %0.3f ns after EN", ready_a - t_wake);
    end

    // short EN pulses, each followed by a full wake
    for (int p = 0; p < 13; p++) begin
      sleep(REST);
      wake(2.1 + 2.3 * p, SKEW);
      #(pulse_ns[p]);
      sleep(gap_ns[p % 4]);
      phase = 7.7 + 1.9 * p;
      wake(phase, SKEW);
      #(AWAKE);
      expect_ready($sformatf("wake after a %0.2f ns pulse", pulse_ns[p]), want_ready(phase, 1'b0));
    end

    // POR mid-wake after every count, released with EN high
    for (int stop = 0; stop <= 15; stop++) begin
      sleep(REST);
      wake(3.0, SKEW);
      repeat (stop) @(posedge clk_free);
      #(7.3 + 0.9 * stop);
      phase = 1.3 + 1.7 * stop;
      por_pulse(20.0 + 9.0 * stop, phase);
      #(AWAKE);
      expect_ready($sformatf("POR after %0d edges", stop), want_ready(phase, 1'b0));
    end

    // a 1 ns POR glitch while READY is high
    @(posedge clk_free);
    #(T / 3) por = 1'b1;
    #1.0 por = 1'b0;
    t_wake = $realtime;
    #(AWAKE);
    expect_ready("POR glitch", want_ready(T / 3 + 1.0, 1'b0));

    sleep(REST);
    $display("wakes from rest: %0d, READY %0.3f ns after EN on average, %0.3f ns at most",
             wakes, lag_sum / wakes, lag_max);
    for (int c = 0; c < 4; c++)
      $display("model %s: READY %0.3f ns at least after the 2 %% band and the model's %0.3f ns error, %0d settling failures",
               corner[c], margin[c], guard[c], settle_fails[c]);

    $display("count_failures = %0d", fails_a + fails_b + fails_r + known_fails);
    $display("wake_failures = %0d", wake_fails);
    $display("settle_failures = %0d", settle_fails[1]);
    $display("settle_failures_other = %0d", settle_fails[0] + settle_fails[2] + settle_fails[3]);
    $display("ready_lag_max_ns = %0.3f", lag_max);
    $display("ready_margin_ns = %0.3f", margin[1]);
    $display("failures = %0d", fails_a + fails_b + fails_r + known_fails + wake_fails
             + settle_fails[0] + settle_fails[1] + settle_fails[2] + settle_fails[3]);
    $display("reset_unknowns = %0d", unk_a + unk_b + unk_r);
    $finish;
  end

  // a bench that stops short fails
  initial begin
    #500000;
    $fatal(1, "the bench ran out of time");
  end
endmodule
