`timescale 1ns / 1ps

module tb_model_wake;

  // the whole bench's stimulus: clock edges at 10.5 + k 31.25 ns, EN as in benches/whole.sp
  localparam real T_CLK = 31.25;
  localparam real T_END = 5000.0;
  localparam real T_SAMPLE = 0.1;

  logic clk_pin = 1'b0;
  logic en;
  logic por = 1'b0;
  logic ref_en, servo_en, core_en, ready;
  real i_lna_ma, gain_db, nf_db;
  logic settled;
  real gain_at_ready = -100.0, nf_at_ready = 100.0;
  int fd;
  string out;

  skobal_seq u_seq (
      .clk         (clk_pin & en),
      .rst_n       (en & ~por),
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

  // EN at its VDD/2 crossings in the whole bench; the first fall resets the sequencer
  initial begin
    #0.05 en = 1'b0;
    #1027.575 en = 1'b1;
    #1500.0 en = 1'b0;
    #1000.0 en = 1'b1;
    #200.0 en = 1'b0;
    #50.0 en = 1'b1;
  end

  // the first READY of the run: gain and NF seen then
  initial begin
    @(posedge ready);
    gain_at_ready = gain_db;
    nf_at_ready = nf_db;
  end

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "model_wake.txt";
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model_wake: cannot write %s", out);
    $fdisplay(fd, "time v(en) v(ready) i_lna");
    #(T_SAMPLE);
    while ($realtime <= T_END) begin
      $fdisplay(fd, "%.4e %0d %0d %.6e", $realtime * 1e-9, en, ready, i_lna_ma * 1e-3);
      #(T_SAMPLE);
    end
    $fclose(fd);
    $display("gain_at_ready_db = %.4f", gain_at_ready);
    $display("nf_at_ready_db = %.4f", nf_at_ready);
    $finish;
  end

endmodule
