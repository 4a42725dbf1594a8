* enq_fill_4: hand-written schematic. No devices.
.SUBCKT enq_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
