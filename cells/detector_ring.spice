* Clock-loss detector test cell in its rings
.subckt detector_ring P1 P2 STOP SINK VBB VSS
XN P1 P2 TA TB RUN STOP SINK VSS detector_n
XP TA TB RUN STOP VBB detector_p
.ends
