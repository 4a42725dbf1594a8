* enq_fill_2: hand-written schematic. No devices.
.SUBCKT enq_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
