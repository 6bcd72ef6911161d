`timescale 1ns / 1ps

module tb_model_phase;

  localparam real T_CLK = 31.25;
  localparam real STEP = 0.25;
  localparam real T_SLEEP = 500.0;
  localparam real T_AWAKE = 1000.0;
  localparam real BAND = 0.02;

  logic clk_pin = 1'b0;
  logic en;
  logic ref_en, servo_en, core_en, ready;
  real i_lna_ma, gain_db, nf_db;
  logic settled;

  real t_en, t_exit, t_ready, i_final;
  real worst_wake = 0.0, worst_margin = 1e9, worst_settle = 0.0;
  real phase_wake = 0.0, phase_margin = 0.0;
  int fd;
  string out;

  skobal_seq u_seq (
      .clk         (clk_pin & en),
      .rst_n       (en),
      .low_gain    (1'b0),
      .low_power   (1'b0),
      .ref_en      (ref_en),
      .servo_en    (servo_en),
      .core_en     (core_en),
      .ready       (ready),
      .low_gain_en (),
      .low_power_en()
  );

  skobal_afe_model u_afe (
      .ref_en   (ref_en),
      .servo_en (servo_en),
      .core_en  (core_en),
      .low_gain (1'b0),
      .low_power(1'b0),
      .i_lna_ma (i_lna_ma),
      .settled  (settled),
      .gain_db  (gain_db),
      .nf_db    (nf_db),
      .iip3_dbm ()
  );

  initial begin
    #10.5;
    forever begin
      clk_pin = 1'b1;
      #(T_CLK / 2);
      clk_pin = 1'b0;
      #(T_CLK / 2);
    end
  end

  // last exit from the 2 % band around the model's own final current, and the READY edge
  always @(i_lna_ma)
    if (en === 1'b1 && (i_lna_ma < (1.0 - BAND) * i_final || i_lna_ma > (1.0 + BAND) * i_final))
      t_exit = $realtime;

  always @(posedge ready) t_ready = $realtime;

  initial begin
    real phase, wake, margin;
    if (!$value$plusargs("out=%s", out)) out = "model_phase.txt";
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model_phase: cannot write %s", out);
    $fdisplay(fd, "phase_ns t_settle_ns t_ready_ns t_wake_ns ready_margin_ns");

    // one wake to learn the final current
    #0.05 en = 1'b0;
    i_final = 1e9;
    #(T_SLEEP) en = 1'b1;
    #(T_AWAKE) i_final = i_lna_ma;
    if (i_final <= 0.0) $fatal(1, "tb_model_phase: the model's LNA current is %f mA", i_final);

    // EN rises at every phase of the clock, from settled sleep
    for (phase = 0.0; phase < T_CLK - 1e-6; phase = phase + STEP) begin
      en = 1'b0;
      #(T_SLEEP);
      #(T_CLK - ($realtime - 10.5) + T_CLK * $floor(($realtime - 10.5) / T_CLK) + phase);
      t_en = $realtime;
      t_exit = t_en;
      t_ready = -1.0;
      en = 1'b1;
      #(T_AWAKE);
      if (t_ready < 0.0) $fatal(1, "tb_model_phase: no READY at phase %f ns", phase);
      wake = ((t_exit > t_ready) ? t_exit : t_ready) - t_en;
      margin = t_ready - t_exit;
      $fdisplay(fd, "%.2f %.2f %.2f %.2f %.2f", phase, t_exit - t_en, t_ready - t_en, wake, margin);
      if (wake > worst_wake) begin
        worst_wake = wake;
        phase_wake = phase;
      end
      if (margin < worst_margin) begin
        worst_margin = margin;
        phase_margin = phase;
      end
      if (t_exit - t_en > worst_settle) worst_settle = t_exit - t_en;
    end
    $fclose(fd);
    $display("t_wake_ns = %.2f", worst_wake);
    $display("t_wake_phase_ns = %.2f", phase_wake);
    $display("ready_margin_ns = %.2f", worst_margin);
    $display("ready_margin_phase_ns = %.2f", phase_margin);
    $display("t_settle_ns = %.2f", worst_settle);
    $finish;
  end

endmodule
