level shifters lose vddd while en, kick and boost are high: every out must fall
.param tfall=1u
.param t_loss=2u
.param t_gone={t_loss + tfall}
.param t_after=20u
.csparam t_loss={t_loss}
.csparam t_gone={t_gone}

* supplies up from zero, then vddd falls to 0 from t_loss to t_gone
vdda vdda 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd} {t_loss} {vddd} {t_gone} 0)

* en, kick and boost from vddd logic: high is vddd, through 1 kohm
vsrc src 0 pwl(0 0 500n 0 501n {vddd} {t_loss} {vddd} {t_gone} 0)
ren src en 1k
rkick src kick 1k
rboost src boost 1k

* en, kick and boost as in the macro
xen vdda 0 vddd en en_hv enb_hv nr_ls
xkick vdda 0 vddd kick kick_hv kickb_hv nr_ls
xboost vdda 0 vddd boost boost_hv boostb_hv nr_ls

* next stages: power-down gates and wire, about 50 fF on en, 20 fF on kick and boost
xcen en_hv 0 cap_cmim w=6u l=6u
xcenb enb_hv 0 cap_cmim w=6u l=6u
xckick kick_hv 0 cap_cmim w=3.7u l=3.7u
xcboost boost_hv 0 cap_cmim w=3.7u l=3.7u

.option method=gear reltol=1e-4
.tran {tfall/200} {t_gone + t_after}
.save v(vddd) v(vdda) v(en_hv) v(kick_hv) v(boost_hv) i(vdda)

.control
set num_threads=1
run
let va = v(vdda)[length(time)-1]
let tend = time[length(time)-1]
let t_mean = tend - 10u

* highest of the three outputs at each point
let hi1 = v(en_hv) * (v(en_hv) ge v(kick_hv)) + v(kick_hv) * (v(en_hv) lt v(kick_hv))
let out_hi = hi1 * (hi1 ge v(boost_hv)) + v(boost_hv) * (hi1 lt v(boost_hv))
let out_lo1 = v(en_hv) * (v(en_hv) le v(kick_hv)) + v(kick_hv) * (v(en_hv) gt v(kick_hv))
let out_lo = out_lo1 * (out_lo1 le v(boost_hv)) + v(boost_hv) * (out_lo1 gt v(boost_hv))

* all three high just before vddd starts to fall
let t_pre = t_loss - 100n
meas tran out_pre min out_lo from=t_pre to=t_loss
let ready = out_pre gt 0.9*va

* highest output over the last 10 us
meas tran out_end max out_hi from=t_mean to=tend
let out_max_v = out_end
if out_max_v lt 0
  let out_max_v = 0
end
if ready eq 0
  let out_max_v = va
end
echo "out_max_v = $&out_max_v"

* vddd at 0 to every output below 10 % of vdda for good
let t_low_us = (tend - t_gone)*1e6
if ready and (out_end lt 0.1*va)
  meas tran t_low when out_hi=0.1*va fall=last
  meas tran vddd_trip_v find v(vddd) at=t_low
  echo "vddd_trip_v = $&vddd_trip_v"
  let t_low_us = (t_low - t_gone)*1e6
  if t_low_us lt 0
    let t_low_us = 0
  end
end
echo "t_low_us = $&t_low_us"

meas tran idda avg i(vdda) from=t_mean to=tend
let idda_na = -idda*1e9
echo "idda_na = $&idda_na"
.endc

.end
