sequencer power-on: vddd ramps with en low, trim half driven and half open, en rises t_hold after vddd reaches 90 %
.param t_hold=1u
.param t_ramp=10u
.param t_en={0.9*t_ramp + t_hold}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 pwl(0 0 {t_ramp} {vddd})

* en and 4 mhz clock through 1 kohm, 1 ns edges in four segments
* a driver's edge is s-shaped; on a bare ramp the solver took one long step across
* the flops' switching and the diverged iterate came back as nan
ven ensrc 0 pwl(0 0 {t_en} 0 {t_en+0.25n} {0.1*vddd} {t_en+0.5n} {0.5*vddd} {t_en+0.75n} {0.9*vddd} {t_en+1n} {vddd})
ren ensrc en 1k
vclk clksrc 0 pwl(0 0 0.25n {0.1*vddd} 0.5n {0.5*vddd} 0.75n {0.9*vddd} 1n {vddd}
+ 125n {vddd} 125.25n {0.9*vddd} 125.5n {0.5*vddd} 125.75n {0.1*vddd} 126n 0 250n 0) r=0
rclk clksrc clk 1k

* trim4, 2 and 0 driven high from the logic supply through 1 kohm, trim5, 3 and 1 left open on
* the pins' pulls (up, down, down): the held code moves from 32 (100000) to 53 (110101) at the
* latch, and an open trim5 without its pull-up would sit at 0 and give 21
vtrimhi trim_hi 0 pwl(0 0 {t_ramp} {vddd})
rtrim4 trim_hi trim4 1k
rtrim2 trim_hi trim2 1k
rtrim0 trim_hi trim0 1k
xtrim vddd 0 trim0 trim1 trim2 trim3 trim4 trim5 nr_trimin
xcwt0 trim0 0 cap_cmim w=5.2u l=5.2u
xcwt1 trim1 0 cap_cmim w=5.2u l=5.2u
xcwt2 trim2 0 cap_cmim w=5.2u l=5.2u
xcwt3 trim3 0 cap_cmim w=5.2u l=5.2u
xcwt4 trim4 0 cap_cmim w=5.2u l=5.2u
xcwt5 trim5 0 cap_cmim w=5.2u l=5.2u

xseq clk en trim0 trim1 trim2 trim3 trim4 trim5 kick boost ready tq0 tq1 tq2 tq3 tq4 tq5 vddd 0 nr_seq

* next stages: the three level shifters as in the macro, a logic input with wire on ready
xlsen vdda 0 vddd en en_hv enb_hv nr_ls
xcen en_hv 0 cap_cmim w=6u l=6u
xcenb enb_hv 0 cap_cmim w=6u l=6u
xlskick vdda 0 vddd kick kick_hv kickb_hv nr_ls
xlsboost vdda 0 vddd boost boost_hv boostb_hv nr_ls
xcready ready 0 cap_cmim w=2.6u l=2.6u
xlst0 vdda 0 vddd tq0 t0_hv tb0_hv nr_ls
xlst1 vdda 0 vddd tq1 t1_hv tb1_hv nr_ls
xlst2 vdda 0 vddd tq2 t2_hv tb2_hv nr_ls
xlst3 vdda 0 vddd tq3 t3_hv tb3_hv nr_ls
xlst4 vdda 0 vddd tq4 t4_hv tb4_hv nr_ls
xlst5 vdda 0 vddd tq5 t5_hv tb5_hv nr_ls

.option method=gear reltol=1e-4
.tran 5n {t_en + 56*250n} 0 4n
.save v(vddd) v(vdda) v(en) v(kick) v(boost) v(ready) v(en_hv)
.save v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5)

.control
set num_threads=1
run

* clock period as in vclk
let tclk = 250n
let tend = time[length(time)-1]
let vd = v(vddd)[length(time)-1]
let va = v(vdda)[length(time)-1]
let half = vd/2

meas tran t_90 when v(vddd)=0.9*vd rise=1
meas tran t_en when v(en)=half rise=1
let t_sync = t_en + 2.5*tclk
let t_kick_end = t_en + 16*tclk
let t_kick_off = t_en + 19*tclk
let t_ready_min = t_en + 48*tclk
let t_ready_on = t_en + 51*tclk

* outputs low from vddd in range until en
let wrong_pre = 0
if t_en gt t_90
  meas tran pre_kick max v(kick) from=t_90 to=t_en
  meas tran pre_boost max v(boost) from=t_90 to=t_en
  meas tran pre_ready max v(ready) from=t_90 to=t_en
  meas tran pre_en_hv max v(en_hv) from=t_90 to=t_en
  let wrong_pre = (pre_kick gt half) or (pre_boost gt half) or (pre_ready gt half) or (pre_en_hv gt 0.1*va)
end

* kick and boost high from the sync to n_boost, then low
meas tran on_kick min v(kick) from=t_sync to=t_kick_end
meas tran on_boost min v(boost) from=t_sync to=t_kick_end
meas tran off_kick max v(kick) from=t_kick_off to=tend
meas tran off_boost max v(boost) from=t_kick_off to=tend
let wrong_kick = (on_kick lt half) or (on_boost lt half) or (off_kick gt half) or (off_boost gt half)

* ready low until n_ready cycles after en, then high
meas tran low_ready max v(ready) from=t_en to=t_ready_min
meas tran high_ready min v(ready) from=t_ready_on to=tend
let wrong_ready = (low_ready gt half) or (high_ready lt half)

* held code from vddd in range until a clock edge after en, and from the sync on; a bit that
* crosses half of vddd within its window gives -1
let t_idle_end = t_en + tclk
* window 0 idle, 1 held
foreach window 0 1
  if $window eq 0
    let t_from = t_90
    let t_to = t_idle_end
  else
    let t_from = t_sync
    let t_to = tend
  end
  let code = 0
  let weight = 1
  let crossed = 0
  foreach bit 0 1 2 3 4 5
    meas tran bit_low min v(tq$bit) from=t_from to=t_to
    meas tran bit_high max v(tq$bit) from=t_from to=t_to
    let code = code + weight*(bit_low gt half)
    let crossed = crossed or ((bit_low lt half) and (bit_high gt half))
    let weight = 2*weight
  end
  if crossed
    let code = -1
  end
  if $window eq 0
    echo "trim_idle_code = $&code"
  else
    echo "trim_code = $&code"
  end
end

let ready_early = wrong_pre or wrong_kick or wrong_ready
echo "ready_early = $&ready_early"

if high_ready gt half
  meas tran t_ready when v(ready)=half rise=1 from=t_en
  let t_ready_us = (t_ready - t_en)*1e6
  echo "t_ready_us = $&t_ready_us"
end
.endc

.end
