// enqlatch tap: ties the wells to the rails; supply pins only.
module enq_tap (inout VDD, inout VSS);
endmodule
