wake: whole macro from zero, supplies up by 0.2 us, EN rising at 1 us, 4 MHz clock, run to EN + 25 us
.include circuits/nr_analog.sp
.include circuits/nr_top.sp

* supplies rise from zero in 200 ns, EN held low
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* logic through 1 kohm with 1 ns edges
ven en_src 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_src EN 1k
* 56 clock cycles reach past READY's count; the sequencer holds its outputs without a clock,
* and READY staying high to the end shows it. The quiet tail is cheap to simulate.
vclk clk_src 0 pulse(0 {vddd} 100n 1n 1n 124n 250n 56)
rclk clk_src CLK 1k

xtop VDDA 0 VDDD 0 EN CLK READY VREF nr_top

* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(EN) v(READY) i(vdda) @n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids]
.save @n.xtop.xana.xstart.xmsp.nsg13_hv_pmos[ids] @n.xtop.xana.xstart.xmw.nsg13_hv_pmos[ids]

.control
set num_threads=1
tran 5n 26u
let ileg = 1e6*abs(@n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=24u to=26u
echo "ileg_ua = $&ileg_ua"

* start-up off: the kill leg's sink, the sense current times the nmos size ratio read from
* the devices, against the pull-up on X
let kill_ratio = (@n.xtop.xana.xstart.xmkl.nsg13_hv_nmos[w]/@n.xtop.xana.xstart.xmkl.nsg13_hv_nmos[l])/(@n.xtop.xana.xstart.xmsn.nsg13_hv_nmos[w]/@n.xtop.xana.xstart.xmsn.nsg13_hv_nmos[l])
let sense = abs(@n.xtop.xana.xstart.xmsp.nsg13_hv_pmos[ids])
let pullup = abs(@n.xtop.xana.xstart.xmw.nsg13_hv_pmos[ids])
meas tran sense_end avg sense from=24u to=26u
meas tran pullup_end avg pullup from=24u to=26u
let kill_margin = kill_ratio*sense_end/pullup_end
echo "kill_margin = $&kill_margin"
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(VREF) v(EN) v(READY) i(vdda)
.endc
.end
