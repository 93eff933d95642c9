en_pulse: whole macro wakes with the TRIM pins open, EN drops for 0.5 us during the count and rises again
.include circuits/nr_analog.sp
.include circuits/nr_top.sp
.param t_on1=1u
.param t_off=3.05u
.param t_on2=3.55u
.param t_stop=16.5u
.csparam t_on1={t_on1}
.csparam t_off={t_off}
.csparam t_on2={t_on2}
.csparam t_stop={t_stop}

* supplies rise from zero in 200 ns, EN held low
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* logic through 1 kohm, 1 ns edges in four segments as in seq_por; EN falls while kick and boost run
.param e1={0.1*vddd} e5={0.5*vddd} e9={0.9*vddd}
ven en_src 0 pwl(0 0 {t_on1} 0 {t_on1+0.25n} {e1} {t_on1+0.5n} {e5} {t_on1+0.75n} {e9} {t_on1+1n} {vddd}
+ {t_off} {vddd} {t_off+0.25n} {e9} {t_off+0.5n} {e5} {t_off+0.75n} {e1} {t_off+1n} 0
+ {t_on2} 0 {t_on2+0.25n} {e1} {t_on2+0.5n} {e5} {t_on2+0.75n} {e9} {t_on2+1n} {vddd})
ren en_src EN 1k
vclk clk_src 0 pwl(0 0 0.25n {e1} 0.5n {e5} 0.75n {e9} 1n {vddd}
+ 125n {vddd} 125.25n {e9} 125.5n {e5} 125.75n {e1} 126n 0 250n 0) r=0 td=100n
rclk clk_src CLK 1k

* TRIM pins left open: the pins' own pulls must give code 32 at each enable
* IPTAT held at 1.5 V, inside its compliance
vipt IPTAT 0 1.5

xtop VDDA 0 VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY VREF IPTAT nr_top

* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(EN) v(READY) v(VDDD) v(VDDA) v(xtop.xana.en_hv) v(xtop.xana.kick_hv) v(xtop.xana.boost_hv)
.save v(xtop.TQ0) v(xtop.TQ1) v(xtop.TQ2) v(xtop.TQ3) v(xtop.TQ4) v(xtop.TQ5)

.control
set num_threads=1
* the wake bench's 4 ns step limit
tran 5n $&t_stop 0 4n
set wr_singlescale
set wr_vecnames
wrdata en_pulse.dat v(VREF) v(EN) v(READY)
let vd = v(VDDD)[length(time)-1]
let va = v(VDDA)[length(time)-1]
let tend = time[length(time)-1]

* power-down reached while EN is low
let t_pd = t_off + 300n
meas tran en_hv_pd max v(xtop.xana.en_hv) from=t_pd to=t_on2
meas tran kick_hv_pd max v(xtop.xana.kick_hv) from=t_pd to=t_on2
meas tran boost_hv_pd max v(xtop.xana.boost_hv) from=t_pd to=t_on2
meas tran vref_pd max v(VREF) from=t_pd to=t_on2
let pd_wrong = (en_hv_pd gt 0.1*va) or (kick_hv_pd gt 0.1*va) or (boost_hv_pd gt 0.1*va)

* ready low from the first rise until the restarted count ends
meas tran t_en2 when v(EN)=vd/2 rise=2
let t_ready_min = t_en2 + 48*250n
meas tran ready_count max v(READY) from=t_on1 to=t_ready_min
let ready_early = (ready_count gt vd/2) or pd_wrong
echo "ready_early = $&ready_early"

let t_last = tend - 0.5u
meas tran ready_end min v(READY) from=t_last to=tend
if ready_end gt vd/2
  meas tran t_ready when v(READY)=vd/2 rise=1
  let t_ready_us = (t_ready - t_en2)*1e6
  echo "t_ready_us = $&t_ready_us"
end
* code held after each enable from the open pins, read over the last 0.2 us before EN falls
* and before the run ends
let t_first = t_off - 0.2u
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran tq_held avg v(xtop.TQ$bit) from=t_first to=t_off
  let trim_code = trim_code + weight*(tq_held gt vd/2)
  let weight = 2*weight
end
echo "trim_open_code = $&trim_code"
let t_last_code = tend - 0.2u
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran tq_held avg v(xtop.TQ$bit) from=t_last_code to=tend
  let trim_code = trim_code + weight*(tq_held gt vd/2)
  let weight = 2*weight
end
echo "trim_open_code = $&trim_code"

let t_vref = tend - 1u
meas tran vref_v avg v(VREF) from=t_vref to=tend
echo "vref_v = $&vref_v"
.endc
.end
