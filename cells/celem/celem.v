// enqlatch Muller C-elements: functional models (supply pins for power-aware netlists).
// While A != B the plain cells hold Y with a weak keeper (static), modelled as a held value.
// The clock-gated cell has no keeper: it releases Y (1'bz), as its node is written or held by
// something else too (the latch's transmission gate); alone it keeps only its node's charge.
`timescale 1ns/1ps

`define ENQ_MCE2(name) \
module name (input A, input B, output reg Y, inout VDD, inout VSS); \
  always @* \
    case ({A, B}) \
      2'b00: Y = 1'b1; \
      2'b11: Y = 1'b0; \
      2'b01, 2'b10: ;       /* hold */ \
      default: Y = 1'bx;    /* an unknown input may or may not switch the node */ \
    endcase \
endmodule

`ENQ_MCE2(enq_mce2_1)
`ENQ_MCE2(enq_mce2_2)

// Drives only in latch hold (GATE = 0, GATE_N = 1) and only while A == B: one driver per stack.
module enq_mce2g_1 (input A, input B, input GATE, input GATE_N, output Y, inout VDD, inout VSS);
  bufif1 pull_up (Y, 1'b1, ~A & ~B & ~GATE);
  bufif1 pull_down (Y, 1'b0, A & B & GATE_N);
endmodule
