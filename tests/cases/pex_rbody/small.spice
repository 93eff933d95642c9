* two rppd units in series from a to VSSA through net_1_0_2_0, one dummy
.subckt small a VSSA
X0 a net_1_0_2_0 VSSA rppd l=8.5u w=2u b=0
X1 net_1_0_2_0 VSSA VSSA rppd l=8.5u w=2u b=0
X2 VSSA VSSA VSSA rppd l=8.5u w=2u b=0
C0 VSSA net_10_0_5_0 2e-15
C1 net_10_0_5_0 net_20_0_5_0 1e-16
C2 a net_20_0_5_0 4e-16
C3 VSSA net_20_0_5_0 2e-15
C4 VSSA net_30_0_5_0 3e-15
C5 a VSSA 1e-15
Rfloat0 net_10_0_5_0 0 1e15
Rfloat1 net_20_0_5_0 0 1e15
Rfloat2 net_30_0_5_0 0 1e15
.ends small
