* Gate booster test cell
.subckt booster_ring CLK VBB VOUT VBOOST VSS

* Plate drivers on VBB
XD1N CLK CLKB VSS plate_driver_n
XD1P CLK CLKB VBB plate_driver_p
XD2N CLKB PB VSS plate_driver_n
XD2P CLKB PB VBB plate_driver_p
XD3N CLK PA VSS plate_driver_n
XD3P CLK PA VBB plate_driver_p

* Cross-coupled pair
XN N1 N2 VOUT VSS booster_n
XP N1 N2 VBOOST booster_p

* Flying capacitors and the VBOOST hold capacitor
XC11 N1 PA mim_unit
XC12 N1 PA mim_unit
XC13 N1 PA mim_unit
XC21 N2 PB mim_unit
XC22 N2 PB mim_unit
XC23 N2 PB mim_unit
XC31 VBOOST VSS mim_unit
XC32 VBOOST VSS mim_unit
XC33 VBOOST VSS mim_unit

* Dummy ring, nine strips across the top and bottom and seven up each side
Xdummy1 VSS mim_dummy
Xdummy2 VSS mim_dummy
Xdummy3 VSS mim_dummy
Xdummy4 VSS mim_dummy
Xdummy5 VSS mim_dummy
Xdummy6 VSS mim_dummy
Xdummy7 VSS mim_dummy
Xdummy8 VSS mim_dummy
Xdummy9 VSS mim_dummy
Xdummy10 VSS mim_dummy
Xdummy11 VSS mim_dummy
Xdummy12 VSS mim_dummy
Xdummy13 VSS mim_dummy
Xdummy14 VSS mim_dummy
Xdummy15 VSS mim_dummy
Xdummy16 VSS mim_dummy
Xdummy17 VSS mim_dummy
Xdummy18 VSS mim_dummy
Xdummy19 VSS mim_dummy
Xdummy20 VSS mim_dummy
Xdummy21 VSS mim_dummy
Xdummy22 VSS mim_dummy
Xdummy23 VSS mim_dummy
Xdummy24 VSS mim_dummy
Xdummy25 VSS mim_dummy
Xdummy26 VSS mim_dummy
Xdummy27 VSS mim_dummy
Xdummy28 VSS mim_dummy
Xdummy29 VSS mim_dummy
Xdummy30 VSS mim_dummy
Xdummy31 VSS mim_dummy
Xdummy32 VSS mim_dummy

.ends booster_ring
