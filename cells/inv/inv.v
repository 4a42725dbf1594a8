// enqlatch inverters: functional models (supply pins for power-aware netlists).
`timescale 1ns/1ps
`define ENQ_INV(name) \
module name (input A, output Y, inout VDD, inout VSS); \
  assign Y = ~A; \
endmodule
`ENQ_INV(enq_inv_1)
`ENQ_INV(enq_inv_2)
`ENQ_INV(enq_inv_4)
