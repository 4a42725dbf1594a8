// enqlatch tie cells: functional models.
`timescale 1ns/1ps
module enq_tiehi (output L_HI, inout VDD, inout VSS);
  assign L_HI = 1'b1;
endmodule
module enq_tielo (output L_LO, inout VDD, inout VSS);
  assign L_LO = 1'b0;
endmodule
