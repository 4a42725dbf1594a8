* enq_fill_1: hand-written schematic. No devices.
.SUBCKT enq_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
