# dll_interp: PMOS mirror load compressed the first steps

The first cut summed both pairs into a PMOS current mirror and used the mirror output as a single-ended integrating node. At 4 GHz tt the steps grew from 2.4 ps at w=1 to 8.3 ps at the k to k+1 boundary (DNL 1.14 LSB). With every current on one side, the mirror turned off and the tail nodes fell to ground, so each edge restarted from a collapsed state whose recovery time depended on the weight. Resistive loads on both sides (3 kohm, 18 fF, about 60 ps) keep every tail current flowing, and a separate converter makes the CMOS edge. This brought the steps inside one pair within 0.3 LSB at 4 GHz tt.
