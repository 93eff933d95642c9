* nr_lsq: level shifter, vddd logic to vq, for the trim code's gates on the tap tree
* nr_ls's latch without its vddd-loss detector: that detector's pmos xsw has its source on vddd
* and its well on the shifter's supply, and with the supply on vq, which the pre-regulator takes
* to 0 v in power-down, the well diode held vq at 0.65 v from vddd at ff_hot (pd bench, ci run of
* commit 26bae58). the trim code needs no detector of its own: en's shifter powers the macro down
* when vddd is lost. every well here is on vq or vddd, and no p+ source sits above its well
.subckt nr_lsq VQ VSSA VDDD IN OUT OUTB

* input inverter on vddd
XINN INB IN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XINP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* pull-downs, gates at vddd level, as nr_ls: they win against the weak loads with vq at 2.3 to 2.7 v
XDNB LB IN VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2
XDN OUT INB VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2

* cross-coupled loads, long l to stay weak
XUPB LB OUT VQ VQ sg13_hv_pmos w=1.6u l=2u ng=1
XUP OUT LB VQ VQ sg13_hv_pmos w=0.4u l=4u ng=1

* keeper holds out low once lb is up
XKEEP OUT LB VSSA VSSA sg13_hv_nmos w=0.5u l=1u ng=1

* power-up preset as nr_ls: lb tied up and out down while vq rises
XCPB LB VQ cap_cmim w=4.5u l=4.5u
XCP OUT VSSA cap_cmim w=4.5u l=4.5u

* outb buffered from out, so no outside load sits on lb
XOBN OUTB OUT VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XOBP OUTB OUT VQ VQ sg13_hv_pmos w=1u l=0.45u ng=1
.ends nr_lsq
