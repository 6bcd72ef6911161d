// d_cosim takes the first node of an A-element's vector as the most significant bit, and vlnggen
// orders a model's ports its own way, so the ports are packed into one vector each way.

`timescale 1ns / 1ps

module skobal_seq_cosim_wrap (
    input  logic [1:0] in_v,   // {clk, rst_n}
    output logic [3:0] out_v   // {ref_en, servo_en, core_en, ready}
);

  skobal_seq u_seq (
      .clk     (in_v[1]),
      .rst_n   (in_v[0]),
      .ref_en  (out_v[3]),
      .servo_en(out_v[2]),
      .core_en (out_v[1]),
      .ready   (out_v[0])
  );

endmodule
