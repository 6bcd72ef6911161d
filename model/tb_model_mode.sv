`timescale 1ns / 1ps

module tb_model_mode;

  // the mode_change bench's stimulus: clock edges at 10.5 + k 31.25 ns, EN and pins as in
  // benches/mode_change.sp
  localparam real T_CLK = 31.25;
  localparam real T_END = 4627.0;
  localparam real T_SAMPLE = 0.1;

  logic clk_pin = 1'b0;
  logic en;
  logic low_power = 1'b0, low_gain = 1'b0;
  logic ref_en, servo_en, core_en, ready, low_gain_en, low_power_en;
  real i_lna_ma, gain_db, nf_db, iip3_dbm;
  logic settled;
  int fd;
  string out;

  skobal_seq u_seq (
      .clk         (clk_pin & en),
      .rst_n       (en),
      .low_gain    (low_gain),
      .low_power   (low_power),
      .ref_en      (ref_en),
      .servo_en    (servo_en),
      .core_en     (core_en),
      .ready       (ready),
      .low_gain_en (low_gain_en),
      .low_power_en(low_power_en)
  );

  skobal_afe_model u_afe (
      .ref_en   (ref_en),
      .servo_en (servo_en),
      .core_en  (core_en),
      .low_gain (low_gain_en),
      .low_power(low_power_en),
      .i_lna_ma (i_lna_ma),
      .settled  (settled),
      .gain_db  (gain_db),
      .nf_db    (nf_db),
      .iip3_dbm (iip3_dbm)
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

  // every edge at the middle of its 1 ns ramp in the deck; EN's first fall resets the sequencer
  initial begin
    #0.05 en = 1'b0;
    #1027.575 en = 1'b1;
    #1000.0 low_power = 1'b1;
    #1000.0 low_power = 1'b0;
    #1000.0 low_gain = 1'b1;
  end

  // gain, NF and IIP3 at each READY
  always @(posedge ready)
    $display("at_ready t=%.2f gain_db = %.4f nf_db = %.4f iip3_dbm = %.4f", $realtime, gain_db, nf_db, iip3_dbm);

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "model_mode.txt";
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model_mode: cannot write %s", out);
    $fdisplay(fd, "time v(en) v(lp) v(lg) v(ready) i_lna");
    #(T_SAMPLE);
    while ($realtime <= T_END) begin
      $fdisplay(fd, "%.4e %0d %0d %0d %0d %.6e", $realtime * 1e-9, en, low_power, low_gain, ready, i_lna_ma * 1e-3);
      #(T_SAMPLE);
    end
    $fclose(fd);
    $finish;
  end

endmodule
