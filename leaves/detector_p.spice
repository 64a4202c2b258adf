* Clock-loss detector, pull-up half: NOR and inverter pull-ups, and the two timers
.subckt detector_p TA TB RUN STOP VBB
XPA MID TA VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XPB RUN TB MID VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XINV STOP RUN VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XLB TB VBB VBB VBB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6
XCB VBB TB VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=2
XLA TA VBB VBB VBB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6
XCA VBB TA VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=2
.ends
