// sec_dly8_1: delay element of 8 inverters in series; X follows A after tau.
`timescale 1ns/1ps
`celldefine
module sec_dly8_1 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.927, 0.992);
  endspecify
endmodule
`endcelldefine
