// enq_maj3_1: majority voter (combinational).
`timescale 1ns/1ps
module enq_maj3_1 (input A, input B, input C, output Y, inout VDD, inout VSS);
  assign Y = (A & B) | (B & C) | (A & C);
endmodule
