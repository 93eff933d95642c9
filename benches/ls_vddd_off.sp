level shifters with vddd absent: vdda ramps, every out must settle low
.param tramp=1u

* vdda ramp from zero, vddd held at 0
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 0

* logic inputs low through 1 kohm
vsrc src 0 0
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
.tran {tramp/200} {tramp+20u}
.save v(en_hv) v(kick_hv) v(boost_hv) i(vdda)

.control
set num_threads=1
run
let tend = time[length(time)-1]
let tramp_end = tend - 20u
let tmean = tend - 10u

meas tran en_max max v(en_hv) from=tramp_end to=tend
meas tran kick_max max v(kick_hv) from=tramp_end to=tend
meas tran boost_max max v(boost_hv) from=tramp_end to=tend
let out_max_v = max(en_max, max(kick_max, boost_max))
echo "out_max_v = $&out_max_v"

meas tran idda avg i(vdda) from=tmean to=tend
let idda_na = -idda*1e9
echo "idda_na = $&idda_na"
.endc

.end
