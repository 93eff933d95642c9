* a small rc extraction for scripts/pex_reduce.py (written by hand for tests/test_pex_reduce.py)
* net A: port A, a chain of 1, 2 and 3 Ohm to A__n3, which an rppd end holds
* net B: a star B__c joining port B (2 Ohm), B__n1 (4 Ohm, an rppd end and a feed) and B__n2 (8 Ohm)
* nets T0, T1, T2: code nets, each port on a 1 Ohm wire; net m: two nodes, no port
.subckt small A B T0 T1 T2 VSSA
X0 A__n3 B__n1 VSSA rppd w=2u l=1.65u b=0
Rfeed_b B__n1 B_feed 10
X1 B_feed T0__g VSSA VSSA sg13_hv_nmos w=1u l=0.5u
Rw0 A A__n1 1
Rw1 A__n1 A__n2 2
Rw2 A__n2 A__n3 3
Rw3 B B__c 2
Rw4 B__c B__n1 4
Rw5 B__c B__n2 8
Rw6 T0 T0__g 1
Rw7 T1 T1__x 1
Rw8 T2 T2__y 1
Rw9 m__1 m__2 1
C0 A__n1 T0 0.4f
C1 A__n2 T0__g 0.6f
C2 A__n1 A__n3 0.1f
C3 B__n2 VSSA 2f
C4 T0__g T1 0.5f
C5 T1__x A__n3 0.5f
C6 T2__y T1__x 2f
C7 m__1 VSSA 1f
C8 m__2 A 2f
.ends small
