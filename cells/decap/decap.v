// enqlatch decap: no logic; supply pins only.
module enq_decap_5 (inout VDD, inout VSS);
endmodule
