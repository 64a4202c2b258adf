* Stopped-clock sink test cell in its ring
.subckt replica_ring VOUT VSS
XP1 VOUT VOUT VSS VOUT switch_p_finger
XP2 VOUT VOUT VSS VOUT switch_p_finger
.ends
