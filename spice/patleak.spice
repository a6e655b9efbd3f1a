.subckt patleak VDD VSS VPRE VTH RST_N ACK REQ MISS
* BIAS
XBIAS IB_COMP IB_OS RDY VTH VDD VSS patleak_bias

* REPLICA, SWITCH AND COMPARATOR
XCORE SN VPRE VTH PRE_B FIRE IB_COMP VDD VSS patleak_core

* PRECHARGE PULSE
XONESHOT FIRE RDY PRE PRE_B IB_OS VDD VSS patleak_oneshot

* REQUEST LOGIC
XCTRL PRE ACK RST_N RDY REQ MISS VDD VSS patleak_ctrl

* WIRE LOADS
* estimated until the top level is drawn
CW_PRE PRE VSS 5f
CW_PRE_B PRE_B VSS 5f
CW_IB_COMP IB_COMP VSS 5f
CW_IB_OS IB_OS VSS 5f
.ends patleak
