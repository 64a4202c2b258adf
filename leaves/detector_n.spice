* Clock-loss detector, pull-down half
.subckt detector_n P1 P2 TA TB RUN STOP SINK VSS
XRA1 MA P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XRA2 TA P1 MA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XRB1 MB P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XRB2 TB P2 MB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XNB RUN TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XNA RUN TA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XINV STOP RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XSW SINK STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
