// d_cosim takes the first node of an A-element's vector as the most significant bit, and vlnggen
// orders a model's ports its own way, so the ports are packed into one vector each way.

`timescale 1ns / 1ps

module skobal_seq_cosim_wrap (
    input  logic [3:0] in_v,   // {clk, rst_n, low_gain, low_power}
    output logic [5:0] out_v   // {ref_en, servo_en, core_en, ready, low_gain_en, low_power_en}
);

  skobal_seq u_seq (
      .clk         (in_v[3]),
      .rst_n       (in_v[2]),
      .low_gain    (in_v[1]),
      .low_power   (in_v[0]),
      .ref_en      (out_v[5]),
      .servo_en    (out_v[4]),
      .core_en     (out_v[3]),
      .ready       (out_v[2]),
      .low_gain_en (out_v[1]),
      .low_power_en(out_v[0])
  );

endmodule
