// sec_dly10_1: delay element of 10 inverters in series; X follows A after tau.
`timescale 1ns/1ps
`celldefine
module sec_dly10_1 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (1.151, 1.217);
  endspecify
endmodule
`endcelldefine
