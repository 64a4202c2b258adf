* Converter parts with terminals in either order
.subckt converter_2to1 VBB VSS CLK VOUT

* Flying and output MIM units
XCF1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF2 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCO2 VSS VOUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCH VBOOST VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Booster MIM units, one side with more units than the other
XCA1 N1 PA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCA2 PA N1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB1 PB N2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Switches, each with drain and source swapped once
XS1A VBB G1 TOP VBB sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1
XS1B TOP G1 VBB VBB sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1
XS2A BOT G2 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XS2B VOUT G2 BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XS3A TOP G3 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XS3B VOUT G3 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XS4A BOT G4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XS4B VSS G4 BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* Devices that are no switch
XR1 VOUT VOUT VSS VOUT sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1
XN1 BOT G2 VOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XP1 VOUT G1 TOP VBB sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1

* Wiring capacitance
C1 TOP BOT 5f
C2 BOT TOP 3f
C3 TOP VSS 2f
C4 VSS BOT 1f
C5 VOUT VSS 7f
C6 TOP VOUT 11f
C7 PA N1 4f
C8 N2 PB 6f
C9 N1 VSS 13f
.ends converter_2to1
