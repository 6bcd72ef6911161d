`timescale 1ns / 1ps

module skobal_seq #(
    // counts after release: the reference starts 3 periods ahead of the servo, the bias gets 8
    parameter int unsigned REF_COUNT   = 0,
    parameter int unsigned SERVO_COUNT = 3,
    parameter int unsigned CORE_COUNT  = 3,
    parameter int unsigned READY_COUNT = 11
) (
    input  logic clk,
    input  logic rst_n,
    output logic ref_en,
    output logic servo_en,
    output logic core_en,
    output logic ready
);

  // saturating count
  localparam int unsigned LAST12 = (REF_COUNT > SERVO_COUNT) ? REF_COUNT : SERVO_COUNT;
  localparam int unsigned LAST34 = (CORE_COUNT > READY_COUNT) ? CORE_COUNT : READY_COUNT;
  localparam int unsigned LAST = (LAST12 > LAST34) ? LAST12 : LAST34;
  localparam int unsigned W = (LAST < 2) ? 1 : $clog2(LAST + 1);
  localparam logic [W-1:0] LAST_W = W'(LAST);

  // A runt first edge of a clock that starts with EN is taken by sync_q[0] or not; the second flop
  // absorbs the doubt.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else sync_q <= {sync_q[0], 1'b1};
  end

  // count 0 at the release edge
  logic [W-1:0] count_q, count_d;
  logic run_d;
  assign run_d   = sync_q[0];  // the value sync_q[1] takes at this edge
  assign count_d = !sync_q[1] ? '0 : (count_q == LAST_W) ? count_q : count_q + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_q <= '0;
    else count_q <= count_d;
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_en   <= 1'b0;
      servo_en <= 1'b0;
      core_en  <= 1'b0;
      ready    <= 1'b0;
    end else begin
      /* verilator lint_off UNSIGNED */
      ref_en   <= run_d && (32'(count_d) >= REF_COUNT);
      servo_en <= run_d && (32'(count_d) >= SERVO_COUNT);
      core_en  <= run_d && (32'(count_d) >= CORE_COUNT);
      ready    <= run_d && (32'(count_d) >= READY_COUNT);
      /* verilator lint_on UNSIGNED */
    end
  end

endmodule
