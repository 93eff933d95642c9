pd: whole macro with EN low and the clock running, then woken without the clock and powered down again
.include circuits/nr_analog.sp
.include circuits/nr_top.sp

* EN low from the start for the power-down current, high at 10 us, low again at 22 us
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})
ven en_src 0 pwl(0 0 10u 0 10.001u {vddd} 22u {vddd} 22.001u 0)
ren en_src EN 1k
* 1 ns edges in four segments, as in the wake bench; the clock stops in a low phase before EN
* rises, so the wake-up rests on the always-on start-up as after a supply ramp, and the run is short
vclk clk_run 0 pwl(0 0 0.25n {0.1*vddd} 0.5n {0.5*vddd} 0.75n {0.9*vddd} 1n {vddd}
+ 125n {vddd} 125.25n {0.9*vddd} 125.5n {0.5*vddd} 125.75n {0.1*vddd} 126n 0 250n 0) r=0 td=100n
bclk clk_src 0 v = v(clk_run)*(time < 9.8u ? 1 : 0)
rclk clk_src CLK 1k

* TRIM at code 32 (100000) from the logic supply through 1 kOhm
vtrimhi trim_hi 0 pwl(0 0 200n {vddd})
rtrim5 trim_hi TRIM5 1k
rtrim4 0 TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

* IPTAT held at 1.5 V, inside its compliance
vipt IPTAT 0 1.5

xtop VDDA 0 VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY VREF IPTAT nr_top
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(VDDA) i(vdda) i(vipt) @n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids]
.save v(xtop.xana.VQ) v(xtop.xana.NG) v(xtop.xana.PG) v(xtop.xana.PC) v(xtop.xana.VBG)
.save v(xtop.xana.xcore.A) v(xtop.xana.xcore.B) v(xtop.xana.xcore.E5)
.save v(xtop.xana.xpre.M1) v(xtop.xana.xpre.M2) v(xtop.xana.xpre.EB) v(xtop.xana.xpre.GL) v(xtop.xana.xpre.PB) v(xtop.xana.xpre.G)
.save v(xtop.xana.xstart.X) v(xtop.xana.xstart.S2) v(xtop.xana.xstart.S3) v(xtop.xana.xstart.S4)
.save v(xtop.xana.xstart.DI) v(xtop.xana.xstart.DK) v(xtop.xana.xstart.KX) v(xtop.xana.xstart.W1) v(xtop.xana.xstart.S1)

.control
set num_threads=1
tran 5n 34u

* power-down current with EN low from the start
meas tran idda avg i(vdda) from=5u to=10u
let idda_na = -1e9*idda
meas tran vref_v avg v(VREF) from=5u to=10u
let ileg = 1e6*abs(@n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=5u to=10u
meas tran ileg_on_ua avg ileg from=20u to=22u
echo "idda_na = $&idda_na"
echo "vref_pd_v = $&vref_v"
echo "ileg_ua = $&ileg_ua"
echo "ileg_on_ua = $&ileg_on_ua"

* IPTAT's pin current with EN low from the start, either way
meas tran iptat_pd avg i(vipt) from=5u to=10u
let iptat_pd_na = 1e9*abs(iptat_pd)
echo "iptat_pd_na = $&iptat_pd_na"

* clamped nodes after EN falls: the least value from the fall on, and the largest distance from
* the clamp's rail from 7 to 12 us after the fall (a node not within 10 mV of its rail by then
* is counted as floating)
let rail_vssa = v(VREF)*0
let rail_vdda = v(VDDA)
foreach node xtop.xana.VQ xtop.xana.NG xtop.xana.PG xtop.xana.PC xtop.xana.VBG xtop.xana.xcore.A xtop.xana.xcore.B xtop.xana.xcore.E5 xtop.xana.xpre.M1 xtop.xana.xpre.M2 xtop.xana.xpre.EB xtop.xana.xpre.GL xtop.xana.xstart.X xtop.xana.xstart.S2 xtop.xana.xstart.S3 xtop.xana.xstart.S4 xtop.xana.xstart.DI xtop.xana.xstart.DK xtop.xana.xstart.KX xtop.xana.xstart.W1 xtop.xana.xstart.S1 VREF
  meas tran node_min min v($node) from=22u to=34u
  let node_off = abs(v($node) - rail_vssa)
  meas tran node_far max node_off from=29u to=34u
  let node_far_mv = 1e3*node_far
  echo "pd_min_v = $&node_min"
  echo "pd_off_mv = $&node_far_mv"
  echo "$node: least $&node_min V, $&node_far_mv mV off its rail"
end
foreach node xtop.xana.xpre.PB xtop.xana.xpre.G
  meas tran node_min min v($node) from=22u to=34u
  let node_off = abs(v($node) - rail_vdda)
  meas tran node_far max node_off from=29u to=34u
  let node_far_mv = 1e3*node_far
  echo "pd_min_v = $&node_min"
  echo "pd_off_mv = $&node_far_mv"
  echo "$node: least $&node_min V, $&node_far_mv mV off its rail"
end
.endc
.end
