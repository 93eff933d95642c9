* nr_trimin: weak pulls on the TRIM pins, so an open bus reads as code 32 (100000, the untrimmed tap)
* the sequencer takes TRIM only at EN's synchronized rise, so a pin that floats or moves while EN
* is high changes nothing until the next enable
.subckt nr_trimin VDDD VSSD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* hv devices on the 1.2 V supply: their threshold keeps a driven pin's draw near 0.1 uA
* with a small device. pin driven to the other rail: 75 nA up and 109 nA down at tt,
* at most 121 nA up and 193 nA down at ff, 85 and -40 C, 1.32 V, and at least 35 nA
* at ss, -40 C, 1.08 V, which still charges the pin's 50 fF in under 2 ns

* bit 5 up
xup5 TRIM5 VSSD VDDD VDDD sg13_hv_pmos w=0.3u l=20u ng=1

* bits 4 to 0 down
xdn4 TRIM4 VDDD VSSD VSSD sg13_hv_nmos w=0.3u l=40u ng=1
xdn3 TRIM3 VDDD VSSD VSSD sg13_hv_nmos w=0.3u l=40u ng=1
xdn2 TRIM2 VDDD VSSD VSSD sg13_hv_nmos w=0.3u l=40u ng=1
xdn1 TRIM1 VDDD VSSD VSSD sg13_hv_nmos w=0.3u l=40u ng=1
xdn0 TRIM0 VDDD VSSD VSSD sg13_hv_nmos w=0.3u l=40u ng=1
.ends nr_trimin
