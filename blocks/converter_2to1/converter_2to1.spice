* 2:1 series-parallel converter
.subckt converter_2to1 VBB VSS CLK VOUT

* Non-overlap clock generator on VBB
XNON CLK CLKB A1 A2 P1 P1B P1S P2 P2B P2S VSS nonoverlap_n
XPON CLK CLKB A1 A2 P1 P1B P1S P2 P2B P2S VBB nonoverlap_p

* Level shifters into the VBOOST domain, each fed the complement of its phase
XLS2N P1B P1 X2 X2B L2 VSS level_shifter_n
XLS2P P1B P1 X2 X2B L2 VBOOST level_shifter_p
XLS3N P2B P2 X3 X3B L3 VSS level_shifter_n
XLS3P P2B P2 X3 X3B L3 VBOOST level_shifter_p

* S1, VBB to TOP in phase 1, six drivers on VBB fed from the generator's P1S trunk
XD1N1 P1S G1 VSS switch_driver_n
XD1N2 P1S G1 VSS switch_driver_n
XD1N3 P1S G1 VSS switch_driver_n
XD1N4 P1S G1 VSS switch_driver_n
XD1N5 P1S G1 VSS switch_driver_n
XD1N6 P1S G1 VSS switch_driver_n
XD1P1 P1S G1 VBB switch_driver_p
XD1P2 P1S G1 VBB switch_driver_p
XD1P3 P1S G1 VBB switch_driver_p
XD1P4 P1S G1 VBB switch_driver_p
XD1P5 P1S G1 VBB switch_driver_p
XD1P6 P1S G1 VBB switch_driver_p
XS1F1 VBB G1 TOP VBB switch_p_finger
XS1F2 VBB G1 TOP VBB switch_p_finger

* S2, BOT to VOUT in phase 1, driver on VBOOST
XD2N L2 G2 VSS switch_driver_n
XD2P L2 G2 VBOOST switch_driver_p
XS2F1 BOT G2 VOUT VSS switch_n_finger
XS2F2 BOT G2 VOUT VSS switch_n_finger
XS2F3 BOT G2 VOUT VSS switch_n_finger
XS2F4 BOT G2 VOUT VSS switch_n_finger
XS2F5 BOT G2 VOUT VSS switch_n_finger
XS2F6 BOT G2 VOUT VSS switch_n_finger
XS2F7 BOT G2 VOUT VSS switch_n_finger
XS2F8 BOT G2 VOUT VSS switch_n_finger
XS2F9 BOT G2 VOUT VSS switch_n_finger
XS2F10 BOT G2 VOUT VSS switch_n_finger

* S3, TOP to VOUT in phase 2, driver on VBOOST
XD3N L3 G3 VSS switch_driver_n
XD3P L3 G3 VBOOST switch_driver_p
XS3F1 TOP G3 VOUT VSS switch_n_finger
XS3F2 TOP G3 VOUT VSS switch_n_finger
XS3F3 TOP G3 VOUT VSS switch_n_finger
XS3F4 TOP G3 VOUT VSS switch_n_finger
XS3F5 TOP G3 VOUT VSS switch_n_finger
XS3F6 TOP G3 VOUT VSS switch_n_finger
XS3F7 TOP G3 VOUT VSS switch_n_finger
XS3F8 TOP G3 VOUT VSS switch_n_finger
XS3F9 TOP G3 VOUT VSS switch_n_finger
XS3F10 TOP G3 VOUT VSS switch_n_finger

* S4, BOT to VSS in phase 2: an inverter of two pull-ups beside it turns the P2S trunk into Q4,
* so that a falling trunk edge turns S4 off, and two drivers on VBB
XQ4N P2S Q4 VSS plate_driver_n
XQ4P P2S Q4 VBB plate_driver_p
XD4N1 Q4 G4 VSS switch_driver_n
XD4N2 Q4 G4 VSS switch_driver_n
XD4P1 Q4 G4 VBB switch_driver_p
XD4P2 Q4 G4 VBB switch_driver_p
XS4F1 VSS G4 BOT VSS switch_n_finger
XS4F2 VSS G4 BOT VSS switch_n_finger
XS4F3 VSS G4 BOT VSS switch_n_finger
XS4F4 VSS G4 BOT VSS switch_n_finger
XS4F5 VSS G4 BOT VSS switch_n_finger
XS4F6 VSS G4 BOT VSS switch_n_finger
XS4F7 VSS G4 BOT VSS switch_n_finger
XS4F8 VSS G4 BOT VSS switch_n_finger
XS4F9 VSS G4 BOT VSS switch_n_finger
XS4F10 VSS G4 BOT VSS switch_n_finger

* Gate booster: plate drivers, cross-coupled pairs and flying capacitors
XBD1N CLK BCLKB VSS plate_driver_n
XBD1P CLK BCLKB VBB plate_driver_p
XBD2N BCLKB PB VSS plate_driver_n
XBD2P BCLKB PB VBB plate_driver_p
XBD3N CLK PA VSS plate_driver_n
XBD3P CLK PA VBB plate_driver_p
XBN1 N1 N2 VOUT VSS booster_n
XBN2 N1 N2 VOUT VSS booster_n
XBP1 N1 N2 VBOOST booster_p
XBP2 N1 N2 VBOOST booster_p
XCA1 N1 PA mim_unit
XCA2 N1 PA mim_unit
XCA3 N1 PA mim_unit
XCA4 N1 PA mim_unit
XCA5 N1 PA mim_unit
XCA6 N1 PA mim_unit
XCB1 N2 PB mim_unit
XCB2 N2 PB mim_unit
XCB3 N2 PB mim_unit
XCB4 N2 PB mim_unit
XCB5 N2 PB mim_unit
XCB6 N2 PB mim_unit

* VBOOST hold capacitor, on VOUT so that charging it takes nothing from the output
XCH1 VOUT VBOOST mim_unit
XCH2 VOUT VBOOST mim_unit
XCH3 VOUT VBOOST mim_unit
XCH4 VOUT VBOOST mim_unit
XCH5 VOUT VBOOST mim_unit
XCH6 VOUT VBOOST mim_unit

* Stopped-clock sink, two off fingers from VOUT to SINK for each finger of S1
XR1 VOUT VOUT SINK VOUT switch_p_finger
XR2 VOUT VOUT SINK VOUT switch_p_finger
XR3 VOUT VOUT SINK VOUT switch_p_finger
XR4 VOUT VOUT SINK VOUT switch_p_finger

* Clock-loss detector on the phase trunks, which ties SINK to VSS once the clock has stopped
XDETN P1S P2S DTA DTB DRUN DSTOP SINK VSS detector_n
XDETP DTA DTB DRUN DSTOP VBB detector_p

* Flying capacitor, bottom plates on TOP
XCF1 BOT TOP mim_unit
XCF2 BOT TOP mim_unit
XCF3 BOT TOP mim_unit
XCF4 BOT TOP mim_unit
XCF5 BOT TOP mim_unit
XCF6 BOT TOP mim_unit
XCF7 BOT TOP mim_unit
XCF8 BOT TOP mim_unit
XCF9 BOT TOP mim_unit
XCF10 BOT TOP mim_unit
XCF11 BOT TOP mim_unit
XCF12 BOT TOP mim_unit
XCF13 BOT TOP mim_unit
XCF14 BOT TOP mim_unit
XCF15 BOT TOP mim_unit
XCF16 BOT TOP mim_unit
XCF17 BOT TOP mim_unit
XCF18 BOT TOP mim_unit
XCF19 BOT TOP mim_unit
XCF20 BOT TOP mim_unit
XCF21 BOT TOP mim_unit
XCF22 BOT TOP mim_unit
XCF23 BOT TOP mim_unit
XCF24 BOT TOP mim_unit
XCF25 BOT TOP mim_unit
XCF26 BOT TOP mim_unit
XCF27 BOT TOP mim_unit
XCF28 BOT TOP mim_unit
XCF29 BOT TOP mim_unit
XCF30 BOT TOP mim_unit
XCF31 BOT TOP mim_unit
XCF32 BOT TOP mim_unit
XCF33 BOT TOP mim_unit
XCF34 BOT TOP mim_unit
XCF35 BOT TOP mim_unit
XCF36 BOT TOP mim_unit
XCF37 BOT TOP mim_unit
XCF38 BOT TOP mim_unit
XCF39 BOT TOP mim_unit
XCF40 BOT TOP mim_unit
XCF41 BOT TOP mim_unit
XCF42 BOT TOP mim_unit
XCF43 BOT TOP mim_unit
XCF44 BOT TOP mim_unit
XCF45 BOT TOP mim_unit
XCF46 BOT TOP mim_unit
XCF47 BOT TOP mim_unit
XCF48 BOT TOP mim_unit
XCF49 BOT TOP mim_unit
XCF50 BOT TOP mim_unit
XCF51 BOT TOP mim_unit
XCF52 BOT TOP mim_unit
XCF53 BOT TOP mim_unit
XCF54 BOT TOP mim_unit
XCF55 BOT TOP mim_unit
XCF56 BOT TOP mim_unit
XCF57 BOT TOP mim_unit
XCF58 BOT TOP mim_unit
XCF59 BOT TOP mim_unit
XCF60 BOT TOP mim_unit
XCF61 BOT TOP mim_unit
XCF62 BOT TOP mim_unit
XCF63 BOT TOP mim_unit
XCF64 BOT TOP mim_unit
XCF65 BOT TOP mim_unit
XCF66 BOT TOP mim_unit

* Output capacitor, bottom plates on VSS
XCO1 VOUT VSS mim_unit
XCO2 VOUT VSS mim_unit
XCO3 VOUT VSS mim_unit
XCO4 VOUT VSS mim_unit
XCO5 VOUT VSS mim_unit
XCO6 VOUT VSS mim_unit
XCO7 VOUT VSS mim_unit
XCO8 VOUT VSS mim_unit
XCO9 VOUT VSS mim_unit
XCO10 VOUT VSS mim_unit
XCO11 VOUT VSS mim_unit
XCO12 VOUT VSS mim_unit
XCO13 VOUT VSS mim_unit
XCO14 VOUT VSS mim_unit
XCO15 VOUT VSS mim_unit
XCO16 VOUT VSS mim_unit
XCO17 VOUT VSS mim_unit
XCO18 VOUT VSS mim_unit
XCO19 VOUT VSS mim_unit
XCO20 VOUT VSS mim_unit
XCO21 VOUT VSS mim_unit
XCO22 VOUT VSS mim_unit
XCO23 VOUT VSS mim_unit
XCO24 VOUT VSS mim_unit
.ends converter_2to1
