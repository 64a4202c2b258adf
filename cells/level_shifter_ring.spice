* Level shifter test cell in its rings
.subckt level_shifter_ring IN INB OUT VBOOST VSS
XN IN INB X XB OUT VSS level_shifter_n
XP IN INB X XB OUT VBOOST level_shifter_p
.ends
