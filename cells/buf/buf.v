// enqlatch buffers: functional models.
`timescale 1ns/1ps
`define ENQ_BUF(name) \
module name (input A, output X, inout VDD, inout VSS); \
  assign X = A; \
endmodule
`ENQ_BUF(enq_buf_1)
`ENQ_BUF(enq_buf_2)
`ENQ_BUF(enq_buf_4)
