sequencer power-on: vddd ramps with en low, en rises t_hold after vddd reaches 90 %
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

xseq clk en kick boost ready vddd 0 nr_seq

* next stages: the three level shifters as in the macro, a logic input with wire on ready
xlsen vdda 0 vddd en en_hv enb_hv nr_ls
xcen en_hv 0 cap_cmim w=6u l=6u
xcenb enb_hv 0 cap_cmim w=6u l=6u
xlskick vdda 0 vddd kick kick_hv kickb_hv nr_ls
xlsboost vdda 0 vddd boost boost_hv boostb_hv nr_ls
xcready ready 0 cap_cmim w=2.6u l=2.6u

.option method=gear reltol=1e-4
.tran 5n {t_en + 56*250n} 0 4n
.save v(vddd) v(vdda) v(en) v(kick) v(boost) v(ready) v(en_hv)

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

let ready_early = wrong_pre or wrong_kick or wrong_ready
echo "ready_early = $&ready_early"

if high_ready gt half
  meas tran t_ready when v(ready)=half rise=1 from=t_en
  let t_ready_us = (t_ready - t_en)*1e6
  echo "t_ready_us = $&t_ready_us"
end
.endc

.end
