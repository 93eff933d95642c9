* a tap between two rppd segments, its dangling wire (two parallel pieces at its end) to a switch,
* and the switch's gate and output nets, each port on a wire of its own
.subckt prune VBG INP T0 VSSA
X0 VBG tap1__n1 VSSA rppd l=1.65u w=2u b=0
X1 tap1__n2 VSSA__x VSSA rppd l=1.65u w=2u b=0
Rw0 tap1__n1 tap1__n0 5
Rw1 tap1__n0 tap1__n2 5
Rw2 tap1__n0 tap1__w1 40
Rw3 tap1__w1 tap1__w2 30
Rw4 tap1__w1 tap1__w2 30
X2 tap1__w2 T0__g1 INP__s1 VSSA sg13_hv_nmos w=1u l=0.5u
Rw5 T0 T0__g1 20
Rw6 INP INP__s1 10
Rw7 INP__s1 INP__s2 10
Rw8 VSSA VSSA__x 1
C0 tap1__w1 VSSA 1e-15
C1 tap1__w2 VSSA 2e-15
C2 tap1__w2 INP__s2 1e-16
C3 tap1__n0 INP__s1 3e-16
C4 tap1__w1 INP 5e-16
C5 VBG VSSA 1e-15
.ends prune
