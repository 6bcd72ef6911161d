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
    input int         GAIN,
    input logic       clk,
    input logic       rst_n,
    input logic       sample,  // falling edge of the free clock
    input logic       doubt,   // the release met a clock edge in the same instant
    input logic       hold,    // a pin changed at a clock edge: no edge check until the next reset
    input logic [1:0] pins,    // {low_gain, low_power}
    input logic [5:0] out,     // {low_gain_en, low_power_en, ref_en, servo_en, core_en, ready}
    output int        fails,
    output int        unknowns,
    output realtime   t_ready,
    output realtime   t_drop   // READY's last fall at a clock edge
);
  string name[6] = '{"ready", "core_en", "servo_en", "ref_en", "low_power_en", "low_gain_en"};

  // The expected state after each edge: k edges taken with rst_n high since the last reset (the
  // release edge is k = 2), the count (-1 before the release), the modes, and the pins as taken
  // at the last edge and the one before.
  int k = 0;
  int count = -1;
  logic [1:0] mode = 2'b00, pins_1 = 2'b00, pins_2 = 2'b00;
  realtime t_pos = -1.0, t_fall = -1.0;
  logic [5:0] last = 6'b000000;

  initial begin
    fails = 0;
    unknowns = 0;
    t_ready = -1.0;
    t_drop = -1.0;
  end

  function automatic logic [3:0] enables(int c);
    return {c >= REF, c >= SERVO, c >= CORE, c >= READY};
  endfunction

  // with the pins static since the release
  function automatic logic [3:0] expect_at(int kk);
    return enables((kk < 2) ? -1 : kk - 2);
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      k = 0;
      count = -1;
      mode = 2'b00;
      pins_1 = 2'b00;
      pins_2 = 2'b00;
    end else begin
      k++;
      if (k == 2) begin
        count = 0;
        mode = pins_1;
      end else if (k > 2) begin
        if (count + 1 >= READY && pins_2 != mode) begin
          count = (pins_2[0] != mode[0]) ? CORE : READY - GAIN;
          mode = pins_2;
        end else if (count < READY) count++;
      end
      pins_2 = pins_1;
      pins_1 = pins;
    end

  always @(posedge clk) t_pos = $realtime;

  // reset applied
  always @(negedge rst_n) begin
    t_fall = $realtime;
    #0.01;
    for (int i = 0; i < 6; i++) if (out[i] !== 1'b0 && out[i] !== 1'b1) unknowns++;
    if (out !== 6'b000000) begin
      fails++;
      $display("FAIL %m t=%0.3f: outputs %b just after reset, want 000000", $realtime, out);
    end
  end

  always @(negedge sample) begin
    if (rst_n === 1'b1 && !doubt && !hold && out !== {mode, enables(count)}) begin
      fails++;
      $display("FAIL %m t=%0.3f: edge %0d outputs %b, want %b", $realtime, k, out, {mode, enables(count)});
    end
    if (rst_n === 1'b1 && doubt && !hold && (out[5:4] !== mode || (out[3:0] !== expect_at(k)
        && out[3:0] !== expect_at(k - 1) && out[3:0] !== expect_at(k + 1)))) begin
      fails++;
      $display("FAIL %m t=%0.3f: edge %0d (+-1) outputs %b, want %b", $realtime, k, out, {mode, expect_at(k)});
    end
  end

  // Every output changes only at a clock edge or with reset. The enables fall only with reset.
  always @(out) begin
    for (int i = 0; i < 6; i++) begin
      if (last[i] === 1'b0 && out[i] === 1'b1 && $realtime != t_pos) begin
        fails++;
        $display("FAIL %m t=%0.3f: %s rose away from a clock edge", $realtime, name[i]);
      end
      if (last[i] === 1'b1 && out[i] === 1'b0 && $realtime != t_fall
          && (i == 1 || i == 2 || i == 3 || $realtime != t_pos)) begin
        fails++;
        $display("FAIL %m t=%0.3f: %s fell with no reset", $realtime, name[i]);
      end
    end
    if (last[0] === 1'b0 && out[0] === 1'b1) t_ready = $realtime;
    if (last[0] === 1'b1 && out[0] === 1'b0 && $realtime != t_fall) t_drop = $realtime;
    last = out;
  end
endmodule


// READY against the model's 2 % band, widened by the model's own settling error at the corner:
// after a wake by its error on the whole bench, after a mode change by its error on the
// mode_change bench
module settle_check (
    input logic   ready,
    input logic   settled,
    input logic   change,        // READY's next rise ends a mode change, not a wake
    input real    guard,         // model against transistors, |t_settle difference| after a wake (ns)
    input real    guard_change,  // the same after a LOW_POWER change (ns)
    output int    fails,
    output real   margin_min,    // READY after the current entered its band less the guard, least over the wakes
    output real   margin_change_min  // the same over the mode changes
);
  realtime t_in = -1.0, t_ready = -1.0;
  bit early = 1'b0, early_change = 1'b0;

  initial begin
    fails = 0;
    margin_min = 1.0e9;
    margin_change_min = 1.0e9;
  end

  task automatic note(input bit after_change, input real m);
    if (after_change && m < margin_change_min) margin_change_min = m;
    if (!after_change && m < margin_min) margin_min = m;
  endtask

  always @(posedge settled) begin
    t_in = $realtime;
    if (early) note(early_change, t_ready - t_in - (early_change ? guard_change : guard));
    early = 1'b0;
  end

  always @(posedge ready) begin
    real g;
    bit c;
    t_ready = $realtime;
    c = change;
    g = c ? guard_change : guard;
    #0;
    if (settled === 1'b1 && t_ready - t_in >= g) begin
      note(c, t_ready - t_in - g);
    end else if (settled === 1'b1) begin
      fails++;
      note(c, t_ready - t_in - g);
      $display("FAIL %m t=%0.3f: READY rose %0.3f ns after the model settled, inside the model's %0.3f ns error",
               $realtime, t_ready - t_in, g);
    end else begin
      fails++;
      early = 1'b1;
      early_change = c;
      $display("FAIL %m t=%0.3f: READY rose with the model unsettled (LNA current or gain state)", $realtime);
    end
  end

  always @(negedge ready) early = 1'b0;

  always @(negedge settled)
    if (ready === 1'b1) begin
      fails++;
      $display("FAIL %m t=%0.3f: the model left its settled state while READY was high", $realtime);
    end
endmodule


module tb_skobal_seq;
  localparam realtime T = 31.25;  // 32 MHz
  localparam realtime WAKE_MAX = 500.0;
  localparam realtime SKEW = 0.05;  // between the clock gate and the reset gate
  localparam realtime REST = 300.0;  // sleep before a wake from rest
  localparam realtime NAP = 2 * T;  // sleep in the mode cases; the model clears with its enables
  localparam realtime AWAKE = 16 * T;

  logic clk_free = 1'b1;  // rises at 0, T, 2T, ...
  logic en_c;  // EN at the clock gate
  logic en_r;  // EN at the reset gate
  logic por;
  logic doubt = 1'b0;
  logic hold = 1'b0;
  logic low_gain = 1'b0, low_power = 1'b0;
  logic clk, rst_n;
  logic [5:0] out_a, out_b;  // {low_gain_en, low_power_en, ref_en, servo_en, core_en, ready}
  int fails_a, fails_b, unk_a, unk_b;
  realtime ready_a, ready_b, drop_a, drop_b;

  always #(T / 2) clk_free = ~clk_free;
  assign clk   = clk_free & en_c;
  assign rst_n = en_r & ~por;

  // the design and a copy with unequal counts
`ifdef GATES
  // The netlist keeps no parameters, so its counts are read from an RTL copy at the defaults.
  logic [5:0] out_r;
  int fails_r, unk_r;
  realtime ready_r, drop_r;

  skobal_seq_gates dut (
      .clk(clk), .rst_n(rst_n), .low_gain(low_gain), .low_power(low_power),
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .ready(out_a[0]),
      .low_gain_en(out_a[5]), .low_power_en(out_a[4])
  );
  skobal_seq counts (
      .clk(clk), .rst_n(rst_n), .low_gain(low_gain), .low_power(low_power),
      .ref_en(out_r[3]), .servo_en(out_r[2]), .core_en(out_r[1]), .ready(out_r[0]),
      .low_gain_en(out_r[5]), .low_power_en(out_r[4])
  );
  `define COUNTS counts
`else
  skobal_seq dut (
      .clk(clk), .rst_n(rst_n), .low_gain(low_gain), .low_power(low_power),
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .ready(out_a[0]),
      .low_gain_en(out_a[5]), .low_power_en(out_a[4])
  );
  `define COUNTS dut
`endif

  skobal_seq #(.REF_COUNT(1), .SERVO_COUNT(2), .CORE_COUNT(4), .READY_COUNT(6), .GAIN_COUNT(1)) dut_b (
      .clk(clk), .rst_n(rst_n), .low_gain(low_gain), .low_power(low_power),
      .ref_en(out_b[3]), .servo_en(out_b[2]), .core_en(out_b[1]), .ready(out_b[0]),
      .low_gain_en(out_b[5]), .low_power_en(out_b[4])
  );

  int ready_count, core_count, gain_count;
  assign ready_count = int'(`COUNTS.READY_COUNT);
  assign core_count  = int'(`COUNTS.CORE_COUNT);
  assign gain_count  = int'(`COUNTS.GAIN_COUNT);

  seq_check check_a (
      .REF(int'(`COUNTS.REF_COUNT)), .SERVO(int'(`COUNTS.SERVO_COUNT)), .CORE(core_count),
      .READY(ready_count), .GAIN(gain_count),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .hold(hold),
      .pins({low_gain, low_power}), .out(out_a),
      .fails(fails_a), .unknowns(unk_a), .t_ready(ready_a), .t_drop(drop_a)
  );
  seq_check check_b (
      .REF(int'(dut_b.REF_COUNT)), .SERVO(int'(dut_b.SERVO_COUNT)), .CORE(int'(dut_b.CORE_COUNT)),
      .READY(int'(dut_b.READY_COUNT)), .GAIN(int'(dut_b.GAIN_COUNT)),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .hold(hold),
      .pins({low_gain, low_power}), .out(out_b),
      .fails(fails_b), .unknowns(unk_b), .t_ready(ready_b), .t_drop(drop_b)
  );
`ifdef GATES
  seq_check check_r (
      .REF(int'(counts.REF_COUNT)), .SERVO(int'(counts.SERVO_COUNT)), .CORE(int'(counts.CORE_COUNT)),
      .READY(int'(counts.READY_COUNT)), .GAIN(int'(counts.GAIN_COUNT)),
      .clk(clk), .rst_n(rst_n), .sample(clk_free), .doubt(doubt), .hold(hold),
      .pins({low_gain, low_power}), .out(out_r),
      .fails(fails_r), .unknowns(unk_r), .t_ready(ready_r), .t_drop(drop_r)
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
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .low_gain(out_a[5]), .low_power(out_a[4]),
      .i_lna_ma(i_tt), .gain_db(), .nf_db(), .iip3_dbm(), .settled(settled[0])
  );
  skobal_afe_model #(.PARAMS(`PARAMS(ss_cold))) model_ss_cold (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .low_gain(out_a[5]), .low_power(out_a[4]),
      .i_lna_ma(i_ss_cold), .gain_db(), .nf_db(), .iip3_dbm(), .settled(settled[1])
  );
  skobal_afe_model #(.PARAMS(`PARAMS(ss_hot))) model_ss_hot (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .low_gain(out_a[5]), .low_power(out_a[4]),
      .i_lna_ma(i_ss_hot), .gain_db(), .nf_db(), .iip3_dbm(), .settled(settled[2])
  );
  skobal_afe_model #(.PARAMS(`PARAMS(ff_hot))) model_ff_hot (
      .ref_en(out_a[3]), .servo_en(out_a[2]), .core_en(out_a[1]), .low_gain(out_a[5]), .low_power(out_a[4]),
      .i_lna_ma(i_ff_hot), .gain_db(), .nf_db(), .iip3_dbm(), .settled(settled[3])
  );

  // the model's settling errors at a corner, written beside its parameters by the model bench
  function automatic real settle_error(input string file, input string want);
    int fd, n;
    string line, name;
    real value, found;
    found = -1.0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_skobal_seq: cannot open parameter file '%s'", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 3 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s = %f", name, value);
      if (n == 2 && name == want) found = value;
    end
    $fclose(fd);
    if (found < 0.0) $fatal(1, "tb_skobal_seq: %s gives no %s", file, want);
    return found;
  endfunction

  real guard[4], guard_change[4];
  real margin_change[4];
  initial begin
    guard[0] = settle_error(`PARAMS(tt), "settle_err_ns");
    guard[1] = settle_error(`PARAMS(ss_cold), "settle_err_ns");
    guard[2] = settle_error(`PARAMS(ss_hot), "settle_err_ns");
    guard[3] = settle_error(`PARAMS(ff_hot), "settle_err_ns");
    guard_change[0] = settle_error(`PARAMS(tt), "mode_settle_err_ns");
    guard_change[1] = settle_error(`PARAMS(ss_cold), "mode_settle_err_ns");
    guard_change[2] = settle_error(`PARAMS(ss_hot), "mode_settle_err_ns");
    guard_change[3] = settle_error(`PARAMS(ff_hot), "mode_settle_err_ns");
  end

  // A mode change is taken with ref_en already high; at a wake the modes load with ref_en.
  logic after_change = 1'b0;
  realtime t_ref = -1.0, t_mode = -1.0;
  always @(posedge out_a[3]) begin
    t_ref = $realtime;
    after_change = 1'b0;
  end
  always @(out_a[5:4]) begin
    t_mode = $realtime;
    if (out_a[3] === 1'b1 && $realtime != t_ref) after_change = 1'b1;
  end

  for (genvar c = 0; c < 4; c++) begin : settle
    settle_check check (
        .ready(out_a[0]), .settled(settled[c]), .change(after_change), .guard(guard[c]),
        .guard_change(guard_change[c]), .fails(settle_fails[c]), .margin_min(margin[c]),
        .margin_change_min(margin_change[c])
    );
  end

  // READY within the budget of the last EN rise or POR release, or of the last pin change. A change
  // seen before the count saturates waits for it, so those cases have exact counts only.
  realtime t_wake = 0.0, t_pin = -1.0, lag_max = 0.0, change_lag_max = 0.0, late_lag_max = 0.0;
  bit late = 1'b0;
  int wake_fails = 0, known_fails = 0;

  always @(posedge out_a[0]) begin
    if (late) begin
      if ($realtime - t_wake > late_lag_max) late_lag_max = $realtime - t_wake;
    end else if (t_pin > t_wake) begin
      if ($realtime - t_pin > change_lag_max) change_lag_max = $realtime - t_pin;
      if ($realtime - t_pin > WAKE_MAX) begin
        wake_fails++;
        $display("FAIL t=%0.3f: READY %0.3f ns after a pin change, over %0.0f ns", $realtime,
                 $realtime - t_pin, WAKE_MAX);
      end
    end else begin
      if ($realtime - t_wake > lag_max) lag_max = $realtime - t_wake;
      if ($realtime - t_wake > WAKE_MAX) begin
        wake_fails++;
        $display("FAIL t=%0.3f: READY %0.3f ns after the wake, over %0.0f ns", $realtime,
                 $realtime - t_wake, WAKE_MAX);
      end
    end
  end

  // A known answer: the release comes phase_ns after a rising edge of the free clock, and
  // runt says whether a runt edge of the gated clock follows it within that period.
  function automatic realtime want_ready(realtime phase_ns, bit runt);
    return T - phase_ns + (ready_count + (runt ? 0 : 1)) * T;
  endfunction

  function automatic bit near(realtime got, realtime want);
    return got > want - 0.001 && got < want + 0.001;
  endfunction

  task automatic expect_ready(string what, realtime want_ns);
    realtime got = ready_a - t_wake;
    if (ready_a < t_wake || !near(got, want_ns)) begin
      known_fails++;
      $display("FAIL %s: READY %0.3f ns after the wake, want %0.3f", what, got, want_ns);
    end
  endtask

  // after a wake: the modes follow the pins, set at count 0 with ref_en
  task automatic expect_modes(string what);
    if (out_a[5:4] !== {low_gain, low_power} || out_a[0] !== 1'b1) begin
      known_fails++;
      $display("FAIL %s: modes %b and READY %b, want %b and 1", what, out_a[5:4], out_a[0],
               {low_gain, low_power});
    end else if (out_a[5:4] != 2'b00 && t_mode != t_ref) begin
      known_fails++;
      $display("FAIL %s: modes set at %0.3f, ref_en at %0.3f", what, t_mode, t_ref);
    end
  endtask

  task automatic set_pins(logic [1:0] pins);
    t_pin = $realtime;
    {low_gain, low_power} = pins;
  endtask

  // periods from a change to READY: LOW_POWER re-runs the bias, LOW_GAIN alone waits for the switch
  function automatic int change_periods(logic [1:0] from, logic [1:0] to);
    return (from[0] != to[0]) ? ready_count - core_count : gain_count;
  endfunction

  // A change with READY high, phase_ns after a rising edge of the free clock. The third edge
  // after it finds the synchronised pins unequal to the modes: READY falls and the modes change
  // there, 3 T - phase_ns after the pins, and READY returns change_periods later.
  task automatic mode_change(string what, logic [1:0] pins, realtime phase_ns);
    int periods;
    periods = change_periods({low_gain, low_power}, pins);
    @(posedge clk_free);
    #(phase_ns);
    set_pins(pins);
    #((3 + periods + 2) * T);
    if (drop_a < t_pin || !near(drop_a - t_pin, 3 * T - phase_ns)) begin
      known_fails++;
      $display("FAIL %s: READY fell %0.3f ns after the pins, want %0.3f", what, drop_a - t_pin,
               3 * T - phase_ns);
    end
    if (ready_a < drop_a || !near(ready_a - drop_a, periods * T)) begin
      known_fails++;
      $display("FAIL %s: READY back %0.3f ns after its fall, want %0.3f", what, ready_a - drop_a,
               periods * T);
    end
    if (out_a[5:4] !== pins || out_a[0] !== 1'b1 || t_mode != drop_a) begin
      known_fails++;
      $display("FAIL %s: modes %b changed at %0.3f, READY %b and fell at %0.3f, want %b", what,
               out_a[5:4], t_mode, out_a[0], drop_a, pins);
    end
  endtask

  task automatic sleep(realtime hold_ns);
    en_c  = 1'b0;
    en_r  = 1'b0;
    doubt = 1'b0;
    hold  = 1'b0;
    #(hold_ns);
  endtask

  // EN rises phase_ns after a rising edge of the free clock (t_edge), at the reset gate skew_ns
  // later (negative: earlier; 0: the same instant)
  realtime t_edge;
  task automatic wake(realtime phase_ns, realtime skew_ns);
    @(posedge clk_free);
    t_edge = $realtime;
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

  // Pins set 7.3 ns after the free clock edge that is edges edges after t_edge, in a wake with EN
  // 3 ns after t_edge. The release is the edge at t_edge + 2 T, and the modes take the pins as they
  // were at t_edge + T. From edges 1 on the third edge after the change sees it, and the change is
  // taken there or at count READY_COUNT, whichever is later.
  task automatic change_in_wake(string what, logic [1:0] from, logic [1:0] pins, int edges);
    int periods, take;
    realtime want;
    set_pins(from);
    sleep(NAP);
    wake(3.0, SKEW);
    periods = change_periods(from, pins);
    take = (edges + 3 > ready_count + 2) ? edges + 3 : ready_count + 2;
    late = edges > 0 && take == ready_count + 2;
    #(t_edge + edges * T + 7.3 - $realtime);
    // before the release the pins are part of the wake
    if (edges == 0) {low_gain, low_power} = pins;
    else set_pins(pins);
    want = (edges == 0) ? (ready_count + 2) * T : (take + periods) * T;
    #(t_edge + (take + periods + 2) * T - $realtime);
    if (ready_a < t_edge || !near(ready_a - t_edge, want) || out_a[5:4] !== pins) begin
      known_fails++;
      $display("FAIL %s: READY %0.3f ns after the clock edge before EN, modes %b, want %0.3f and %b",
               what, ready_a - t_edge, out_a[5:4], want, pins);
    end
    if (edges + 3 > ready_count + 2 && (drop_a < t_edge || !near(drop_a - t_edge, take * T))) begin
      known_fails++;
      $display("FAIL %s: READY fell %0.3f ns after the clock edge before EN, want %0.3f", what,
               drop_a - t_edge, take * T);
    end
    late = 1'b0;
  endtask

  realtime pulse_ns[13] = '{0.2, 0.5, 3.0, 10.0, 20.0, 31.25, 45.0, 70.0, 100.0, 150.0, 220.0, 300.0, 360.0};
  realtime gap_ns[4] = '{1.0, 12.0, 40.0, 250.0};
  logic [1:0] held[3] = '{2'b01, 2'b10, 2'b11};
  logic [1:0] flips[3] = '{2'b10, 2'b01, 2'b11};
  string pin_name[4] = '{"no pin", "LOW_POWER", "LOW_GAIN", "both pins"};
  realtime phase, lag_sum = 0.0;
  int wakes = 0, held_wakes = 0, changes = 0;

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

    // Pins held high through sleep: every wake is an ordinary one in that mode. LOW_POWER at
    // every EN phase, LOW_GAIN and both at every fifth.
    for (int h = 0; h < 3; h++) begin
      set_pins(held[h]);
      for (int step = 0; step < 125; step += (h == 0) ? 1 : 5) begin
        phase = step * T / 125;
        sleep(NAP);
        wake(phase, (step % 2 == 0) ? SKEW : -SKEW);
        #(AWAKE);
        expect_ready($sformatf("%s held high, EN at phase %0.3f ns", pin_name[held[h]], phase),
                     want_ready(phase, step % 2 != 0 && phase + SKEW < T / 2));
        expect_modes($sformatf("%s held high, EN at phase %0.3f ns", pin_name[held[h]], phase));
        held_wakes++;
      end
    end

    // Changes with READY high at 25 phases over the period, each pin and both together, rising and
    // falling in turn, then LOW_GAIN and LOW_POWER crossing.
    set_pins(2'b00);
    sleep(NAP);
    wake(5.0, SKEW);
    #(AWAKE);
    for (int f = 0; f < 3; f++)
      for (int j = 0; j < 25; j++) begin
        phase = 0.1 + j * T / 25;
        mode_change($sformatf("%s to %b at phase %0.3f ns", pin_name[flips[f]], {low_gain, low_power} ^ flips[f], phase),
                    {low_gain, low_power} ^ flips[f], phase);
        changes++;
      end
    set_pins(2'b10);
    sleep(NAP);
    wake(5.0, SKEW);
    #(AWAKE);
    for (int j = 0; j < 5; j++) begin
      phase = 0.4 + j * T / 5;
      mode_change($sformatf("crossing to %b at phase %0.3f ns", ~{low_gain, low_power}, phase),
                  ~{low_gain, low_power}, phase);
      changes++;
    end

    // a change at a clock edge: taken two or three edges later, READY back on its count
    for (int f = 0; f < 3; f++) begin
      set_pins(2'b00);
      sleep(NAP);
      wake(5.0, SKEW);
      #(AWAKE);
      @(posedge clk_free);
      hold = 1'b1;
      set_pins(flips[f]);
      #((3 + change_periods(2'b00, flips[f]) + 2) * T);
      if (!(near(drop_a - t_pin, 2 * T) || near(drop_a - t_pin, 3 * T))
          || !near(ready_a - drop_a, change_periods(2'b00, flips[f]) * T) || out_a[5:4] !== flips[f]) begin
        known_fails++;
        $display("FAIL %s at a clock edge: READY fell %0.3f ns after the pins and rose %0.3f ns later, modes %b",
                 pin_name[flips[f]], drop_a - t_pin, ready_a - drop_a, out_a[5:4]);
      end
    end

    // changes during a wake, at every edge of it, and pulses shorter than the count
    for (int f = 0; f < 3; f++) begin
      for (int edges = 0; edges <= 14; edges++)
        change_in_wake($sformatf("%s to %b after %0d edges of a wake", pin_name[flips[f]], flips[f], edges),
                       2'b00, flips[f], edges);
      change_in_wake($sformatf("%s to 00 after 14 edges of a wake", pin_name[flips[f]]), flips[f], 2'b00, 14);
      set_pins(2'b00);
      sleep(NAP);
      wake(3.0, SKEW);
      #(t_edge + 4 * T + 7.3 - $realtime);
      set_pins(flips[f]);
      #(4 * T);
      set_pins(2'b00);
      #(t_edge + AWAKE - $realtime);
      expect_ready($sformatf("%s pulse during a wake", pin_name[flips[f]]), want_ready(3.0, 1'b0));
      if (drop_a > t_wake || out_a[5:4] !== 2'b00) begin
        known_fails++;
        $display("FAIL %s pulse during a wake: READY fell at %0.3f, modes %b", pin_name[flips[f]], drop_a,
                 out_a[5:4]);
      end
    end

    // pins changed while POR holds the logic, and at its release: an ordinary wake in the new mode
    for (int stop = 0; stop < 8; stop++) begin
      set_pins(held[stop % 3]);
      sleep(NAP);
      wake(3.0, SKEW);
      repeat (stop * 2) @(posedge clk_free);
      #(5.1 + 1.3 * stop);
      phase = 2.2 + 3.1 * stop;
      por = 1'b1;
      #(15.0);
      if (stop < 4) set_pins(held[(stop + 1) % 3]);
      #(10.0 * stop);
      @(posedge clk_free);
      #(phase);
      por = 1'b0;
      if (stop >= 4) set_pins(held[(stop + 1) % 3] ^ 2'b11);
      t_wake = $realtime;
      #(AWAKE);
      expect_ready($sformatf("pins changed at POR, case %0d", stop), want_ready(phase, 1'b0));
      expect_modes($sformatf("pins changed at POR, case %0d", stop));
    end

    // EN low or POR in the middle of a change: the next release is an ordinary wake
    for (int f = 0; f < 4; f++) begin
      set_pins(2'b00);
      sleep(NAP);
      wake(5.0, SKEW);
      #(AWAKE);
      @(posedge clk_free);
      #(9.0);
      set_pins(held[f % 3]);
      #((4 + f) * T);
      if (f < 2) begin
        sleep(NAP);
        phase = 11.0 + 4.0 * f;
        wake(phase, SKEW);
      end else begin
        phase = 4.0 * f;
        por_pulse(40.0, phase);
      end
      #(AWAKE);
      expect_ready($sformatf("reset during a change, case %0d", f), want_ready(phase, 1'b0));
      expect_modes($sformatf("reset during a change, case %0d", f));
    end

    set_pins(2'b00);
    sleep(REST);
    $display("wakes from rest: %0d, READY %0.3f ns after EN on average, %0.3f ns at most",
             wakes, lag_sum / wakes, lag_max);
    $display("wakes with pins held high through sleep: %0d; changes with READY high: %0d", held_wakes, changes);
    for (int c = 0; c < 4; c++)
      $display("model %s: READY %0.3f ns at least after the 2 %% band and the model's %0.3f ns error, %0.3f ns after a mode change and its %0.3f ns error, %0d settling failures",
               corner[c], margin[c], guard[c], margin_change[c], guard_change[c], settle_fails[c]);

    $display("count_failures = %0d", fails_a + fails_b + fails_r + known_fails);
    $display("wake_failures = %0d", wake_fails);
    $display("settle_failures = %0d", settle_fails[1]);
    $display("settle_failures_other = %0d", settle_fails[0] + settle_fails[2] + settle_fails[3]);
    $display("ready_lag_max_ns = %0.3f", lag_max);
    $display("ready_margin_ns = %0.3f", margin[1]);
    $display("mode_margin_ns = %0.3f", margin_change[1]);
    $display("change_lag_max_ns = %0.3f", change_lag_max);
    $display("wake_change_lag_max_ns = %0.3f", late_lag_max);
    $display("failures = %0d", fails_a + fails_b + fails_r + known_fails + wake_fails
             + settle_fails[0] + settle_fails[1] + settle_fails[2] + settle_fails[3]);
    $display("reset_unknowns = %0d", unk_a + unk_b + unk_r);
    $finish;
  end

  // a bench that stops short fails
  initial begin
    #1000000;
    $fatal(1, "the bench ran out of time");
  end
endmodule
