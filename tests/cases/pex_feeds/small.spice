* nets a (npn13G2 units and a MOS source) and b (a MOS source and an rppd end) of tests/test_pex_feeds.py
.subckt small a b VSSA
X0 a a VSSA VSSA npn13g2 nx=1 selft=0
X1 a a VSSA VSSA npn13g2 nx=1 selft=0
X2 n1 g a VSSA sg13_hv_nmos w=15u l=20u
X3 b__x1 b__x2 VSSA rppd l=8.5u w=2u b=0
Rw0 b b__x1 2.5
Rw1 b b__x2 1.25
C0 a VSSA 1e-15
.ends small
