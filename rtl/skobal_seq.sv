// skobal_seq: the wake-up sequencer of the skobal receive front end.
//
// Runs on the 32 MHz system clock (T = 31.25 ns), gated by EN outside this module.
// rst_n (= EN and not POR, made outside) resets every flop at once, asynchronously.
// A two-flop reset-release synchroniser takes the release onto the clock; the edge at
// which its second flop rises is count 0. From there a saturating counter counts clock
// edges, and each output is a flop that rises at its count and stays high until rst_n falls:
//
//   count 0 (release edge) : ref_en    the constant-gm reference starts
//   count 3                : servo_en, core_en   the replica servo and the LNA core
//   count 11               : ready     the front end may be used
//
// Count 0 is the second clock edge that the first synchroniser flop takes after EN, so ready
// follows EN by (1 + READY_COUNT) periods plus the wait for that first edge: at most
// (2 + READY_COUNT) * T = 13 * 31.25 ns = 406 ns (a runt first edge lost), plus the gates'
// delays, inside the 500 ns wake-up budget. doc/sequencer.md gives the phases simulated.

`timescale 1ns / 1ps

module skobal_seq #(
    // Edges after release at which each output rises. First-cut values, to be moved as the
    // analog settling is simulated: 3 periods (94 ns) for the reference to start before
    // the servo and core are enabled, then 8 periods (250 ns) for the bias to settle.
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

  // The counter saturates at the last count that any output waits for.
  localparam int unsigned LAST12 = (REF_COUNT > SERVO_COUNT) ? REF_COUNT : SERVO_COUNT;
  localparam int unsigned LAST34 = (CORE_COUNT > READY_COUNT) ? CORE_COUNT : READY_COUNT;
  localparam int unsigned LAST = (LAST12 > LAST34) ? LAST12 : LAST34;
  localparam int unsigned W = (LAST < 2) ? 1 : $clog2(LAST + 1);
  localparam logic [W-1:0] LAST_W = W'(LAST);

  // Reset-release synchroniser: D tied high. A runt first edge of a clock that starts
  // with EN either is taken by sync_q[0] or is not; the second flop absorbs the doubt.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else sync_q <= {sync_q[0], 1'b1};
  end

  // Count of edges since release: 0 at the release edge, then up by one an edge, held at LAST.
  logic [W-1:0] count_q, count_d;
  logic run_d;
  assign run_d   = sync_q[0];  // the value sync_q[1] takes at this edge
  assign count_d = !sync_q[1] ? '0 : (count_q == LAST_W) ? count_q : count_q + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_q <= '0;
    else count_q <= count_d;
  end

  // Registered outputs, decoded from the count that this edge makes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_en   <= 1'b0;
      servo_en <= 1'b0;
      core_en  <= 1'b0;
      ready    <= 1'b0;
    end else begin
      // A count of 0 makes its comparison always true, as meant.
      /* verilator lint_off UNSIGNED */
      ref_en   <= run_d && (32'(count_d) >= REF_COUNT);
      servo_en <= run_d && (32'(count_d) >= SERVO_COUNT);
      core_en  <= run_d && (32'(count_d) >= CORE_COUNT);
      ready    <= run_d && (32'(count_d) >= READY_COUNT);
      /* verilator lint_on UNSIGNED */
    end
  end

endmodule
