// sec_xor2c_1: XOR with true and complement inputs, X = A ^ B.
// Legal inputs have A_N = !A and B_N = !B; with any other combination one of the
// transistor networks floats or fights, and the model gives x.
`timescale 1ns/1ps
`celldefine
module sec_xor2c_1 (A, A_N, B, B_N, X);
  input A, A_N, B, B_N;
  output X;

  wire legal = (A ^ A_N) & (B ^ B_N);
  assign X = (legal === 1'b1) ? (A ^ B) : 1'bx;

  specify
    (A => X) = (0.339, 0.278);
    (A_N => X) = (0.343, 0.283);
    (B => X) = (0.329, 0.291);
    (B_N => X) = (0.348, 0.272);
  endspecify
endmodule
`endcelldefine
