* level shifter, vddd logic to vdda
.subckt nr_ls VDDA VSSA VDDD IN OUT OUTB

* input inverter on vddd
XINN INB IN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XINP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* pull-downs, gates at vddd level
* 2.8x the lb-side pmos at vddd 1.08 v, vdda 3.6 v, -40 c, ss (3.0x sf)
XDNB LB IN VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2
* same as the lb side, so leakage cannot tip the latch toward out high
XDN OUT INB VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2

* cross-coupled loads, long l to stay weak
* lb side 4x wider and half the length: 8x w/l, so lb wins when vdda rises without vddd
XUPB LB OUT VDDA VDDA sg13_hv_pmos w=1.6u l=2u ng=1
XUP OUT LB VDDA VDDA sg13_hv_pmos w=0.4u l=4u ng=1

* keeper holds out low once lb is up
XKEEP OUT LB VSSA VSSA sg13_hv_nmos w=0.5u l=1u ng=1

* power-up preset: below threshold only capacitance divides vdda onto the latch,
* and the wide pmos gate couples out toward vdda, so lb is tied up and out down
XCPB LB VDDA cap_cmim w=4.5u l=4.5u
XCP OUT VSSA cap_cmim w=4.5u l=4.5u

* vddd loss: ref keeps vddd on a capacitor. once vddd is a threshold below ref, xlz
* pulls g down and xlp pulls lb up, which flips the latch to out low. with vddd
* present and out low, ref and m sit at vddd, so xlz sees no gate drive and nothing flows.
* out rising couples ref up through xch: at ss, -40 c, 3.0 v ref peaks at 1.163 v (vddd
* 1.08 v) and creeps back through xsw's 90 ps, 1.132 v at 30 us and 1.106 v at 100 us after
* power-up with en rising at 1 us (scratch deck); xlz's 83 mv of drive is far below its
* threshold. at tt and ff_hot ref stays at vddd within 1 mv
* dc path while out is high, well on vdda: 90 pS at ss, -40 c, 3.0 v, and off once vddd
* falls, so ref holds a 1 ms fall at ff, 85 c
XSW REF VSSA VDDD VDDA sg13_hv_pmos w=2u l=0.45u ng=1
* charges ref while out is low, and drains it once the flip has pulled out low
XCH REF OUT VDDD REF sg13_hv_pmos w=0.5u l=1u ng=1
XCREF REF VSSA cap_cmim w=5u l=5u
* sense, source on vddd through xlb
XLZ G REF M VSSA sg13_hv_nmos w=4u l=0.5u ng=1
* path only while out is high, so nothing flows after the flip
XLB M OUT VDDD VSSA sg13_hv_nmos w=2u l=0.5u ng=1
* m's dc path while out is low
XMH M OUT VDDD M sg13_hv_pmos w=0.3u l=1u ng=1
* g held at vdda, so it has a dc level; weak enough that xlz pulls it down,
* and no current flows but in the flip itself
XLH G VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1
* holds g with vdda against coupling from lb through xlp
XCG G VDDA cap_cmim w=3u l=3u
* weak, so a shifter draws about 5 uA should in be held high without vddd
XLP LB G VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1

* outb buffered from out, so no outside load sits on lb
* a load on out only slows out at power-up
XOBN OUTB OUT VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XOBP OUTB OUT VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
.ends nr_ls
