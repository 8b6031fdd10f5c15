// sec_dly6_1: delay element of 6 inverters in series; X follows A after tau.
`timescale 1ns/1ps
`celldefine
module sec_dly6_1 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.704, 0.767);
  endspecify
endmodule
`endcelldefine
