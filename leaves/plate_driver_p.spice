* Booster plate driver, pull-up half: two fingers in parallel
.subckt plate_driver_p IN OUT VDRV
XM1 OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XM2 OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
.ends
