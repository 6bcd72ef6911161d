`timescale 1ns / 1ps

module skobal_seq #(
    // counts after release: the reference starts 3 periods ahead of the servo, the bias gets 8
    parameter int unsigned REF_COUNT   = 0,
    parameter int unsigned SERVO_COUNT = 3,
    parameter int unsigned CORE_COUNT  = 3,
    parameter int unsigned READY_COUNT = 11,
    // periods from a gain step to READY
    parameter int unsigned GAIN_COUNT  = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic low_gain,
    input  logic low_power,
    output logic ref_en,
    output logic servo_en,
    output logic core_en,
    output logic ready,
    output logic low_gain_en,
    output logic low_power_en
);

  // A mode change reloads the count, to CORE_COUNT or to GAIN_COUNT short of READY, and every
  // enable must stay up through it.
  if (REF_COUNT > CORE_COUNT || SERVO_COUNT > CORE_COUNT || GAIN_COUNT < 1
      || CORE_COUNT + GAIN_COUNT > READY_COUNT) begin : bad_counts
    $error("skobal_seq: counts out of order");
  end

  // saturating count
  localparam int unsigned W = (READY_COUNT < 2) ? 1 : $clog2(READY_COUNT + 1);
  localparam logic [W-1:0] LAST_W = W'(READY_COUNT);
  localparam logic [W-1:0] POWER_W = W'(CORE_COUNT);
  localparam logic [W-1:0] GAIN_W = W'(READY_COUNT - GAIN_COUNT);

  // A runt first edge of a clock that starts with EN is taken by sync_q[0] or not; the second flop
  // absorbs the doubt. The pin synchronisers reset and start on the same edges, so at the release
  // edge their first flops hold the pins and their second flops still read 0.
  logic [1:0] sync_q, gain_q, power_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_q  <= 2'b00;
      gain_q  <= 2'b00;
      power_q <= 2'b00;
    end else begin
      sync_q  <= {sync_q[0], 1'b1};
      gain_q  <= {gain_q[0], low_gain};
      power_q <= {power_q[0], low_power};
    end
  end

  // mode changes, taken only at the edge that saturates the count or after it
  logic [W-1:0] count_q, count_d;
  logic saturated, gain_change, power_change;
  assign saturated    = sync_q[1] && (count_q >= LAST_W - 1'b1);
  assign gain_change  = saturated && (gain_q[1] != low_gain_en);
  assign power_change = saturated && (power_q[1] != low_power_en);

  // count 0 at the release edge
  logic run_d;
  assign run_d = sync_q[0];  // the value sync_q[1] takes at this edge
  assign count_d = !sync_q[1] ? '0
                 : power_change ? POWER_W
                 : gain_change ? GAIN_W
                 : (count_q == LAST_W) ? count_q : count_q + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_q <= '0;
    else count_q <= count_d;
  end

  // Before and at the release the modes load from the first pin flops with no change event, so a
  // pin held high through sleep wakes in its mode on the ordinary counts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_gain_en  <= 1'b0;
      low_power_en <= 1'b0;
    end else if (!sync_q[1]) begin
      low_gain_en  <= gain_q[0];
      low_power_en <= power_q[0];
    end else if (gain_change || power_change) begin
      low_gain_en  <= gain_q[1];
      low_power_en <= power_q[1];
    end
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
