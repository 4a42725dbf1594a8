* enq_tap: hand-written schematic. Well and substrate ties only, no devices.
.SUBCKT enq_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
