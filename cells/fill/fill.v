// enqlatch fillers: no logic; supply pins only.
module enq_fill_1 (inout VDD, inout VSS);
endmodule
module enq_fill_2 (inout VDD, inout VSS);
endmodule
module enq_fill_4 (inout VDD, inout VSS);
endmodule
