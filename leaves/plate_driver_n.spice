* Booster plate driver, pull-down half: one finger
.subckt plate_driver_n IN OUT VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
