wake: whole macro from zero, supplies up by 0.2 us, EN rising at 1 us, 4 MHz clock, TRIM at code 32 moved to 31 at 18 us, run to EN + 25 us
.include circuits/nr_analog.sp
.include circuits/nr_top.sp

* supplies rise from zero in 200 ns, EN held low
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* logic through 1 kohm with 1 ns edges
ven en_src 0 pwl(0 0 1u 0 1.00025u {0.1*vddd} 1.0005u {0.5*vddd} 1.00075u {0.9*vddd} 1.001u {vddd})
ren en_src EN 1k
* 1 ns edges in four segments: a single linear segment let a trial step jump a whole edge,
* and a flop's Newton iterate then overflowed the MOS model (doc/design-notes.md)
vclk clk_run 0 pwl(0 0 0.25n {0.1*vddd} 0.5n {0.5*vddd} 0.75n {0.9*vddd} 1n {vddd}
+ 125n {vddd} 125.25n {0.9*vddd} 125.5n {0.5*vddd} 125.75n {0.1*vddd} 126n 0 250n 0) r=0 td=100n
* 56 clock cycles reach past READY's count, then the clock stays low in a low phase; the
* sequencer holds its outputs without a clock, and READY staying high to the end shows it
bclk clk_src 0 v = v(clk_run)*(time < 14.05u ? 1 : 0)
rclk clk_src CLK 1k

* TRIM at code 32 (100000) from the logic supply through 1 kOhm, every bit flipped to code 31
* (011111) at 18 us, after READY, which the held code must not follow
.param e1={0.1*vddd} e5={0.5*vddd} e9={0.9*vddd}
vtrimhi trim_hi 0 pwl(0 0 200n {vddd} 18u {vddd} 18.00025u {e9} 18.0005u {e5} 18.00075u {e1} 18.001u 0)
vtrimlo trim_lo 0 pwl(0 0 18u 0 18.00025u {e1} 18.0005u {e5} 18.00075u {e9} 18.001u {vddd})
rtrim5 trim_hi TRIM5 1k
rtrim4 trim_lo TRIM4 1k
rtrim3 trim_lo TRIM3 1k
rtrim2 trim_lo TRIM2 1k
rtrim1 trim_lo TRIM1 1k
rtrim0 trim_lo TRIM0 1k

* IPTAT held at 1.5 V, inside its compliance
vipt IPTAT 0 1.5

xtop VDDA 0 VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY VREF IPTAT nr_top

* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(EN) v(READY) i(vdda) @n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids]
.save @n.xtop.xana.xstart.xmsp.nsg13_hv_pmos[ids] @n.xtop.xana.xstart.xmw.nsg13_hv_pmos[ids]
.save v(xtop.xana.VQ) v(VDDD)
.save v(xtop.TQ0) v(xtop.TQ1) v(xtop.TQ2) v(xtop.TQ3) v(xtop.TQ4) v(xtop.TQ5)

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

* the core's supply once it has first come up: its least value after reaching 90 % of its end
meas tran vq_end avg v(xtop.xana.VQ) from=24u to=26u
let vq_up = 0.9*vq_end
meas tran t_vq_up when v(xtop.xana.VQ)=$&vq_up rise=1
meas tran vq_min min v(xtop.xana.VQ) from=$&t_vq_up to=26u
echo "vq_end_v = $&vq_end"
echo "vq_min_v = $&vq_min"

* held code at the end, read from the sequencer's outputs
let vd = v(VDDD)[length(time)-1]
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran tq_end avg v(xtop.TQ$bit) from=25u to=26u
  let trim_code = trim_code + weight*(tq_end gt vd/2)
  let weight = 2*weight
end
echo "trim_code = $&trim_code"

* TRIM edge after READY: VREF over the last 1 us before it against the largest distance from
* that over the 8 us after it
meas tran vref_pre avg v(VREF) from=17u to=18u
let vref_off = abs(v(VREF) - vref_pre)
meas tran trim_move max vref_off from=18u to=26u
let trim_move_mv = 1e3*trim_move
echo "trim_move_mv = $&trim_move_mv"
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(VREF) v(EN) v(READY) i(vdda)
.endc
.end
