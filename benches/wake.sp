wake: whole macro from zero, supplies up by 0.2 us, EN rising at 1 us, 4 MHz clock, 16 us
.include circuits/nr_analog.sp
.include circuits/nr_top.sp

* supplies rise from zero in 200 ns, EN held low
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* logic through 1 kohm with 1 ns edges
ven en_src 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_src EN 1k
vclk clk_src 0 pulse(0 {vddd} 100n 1n 1n 124n 250n)
rclk clk_src CLK 1k

xtop VDDA 0 VDDD 0 EN CLK READY VREF nr_top

* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(EN) v(READY) i(vdda) @n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
* a 4 ns step limit: gear stalled on a clock edge at ff_hot without it
tran 5n 16u 0 4n
let ileg = 1e6*abs(@n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=14u to=16u
echo "ileg_ua = $&ileg_ua"
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(VREF) v(EN) v(READY) i(vdda)
.endc
.end
