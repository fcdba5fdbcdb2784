* Guard case: an extracted net with no device cards
.subckt AOI22xp5_ASAP7_75t_L VSS VDD A1 A2 B2 B1 Y
c1 A1 VSS 0.0047f
r1 A1 N_A1_3 6.16517
.ends
