noise of single devices against 4kTR: rppd units and fully-on hv switches, also run in ci (signoff/needref_noise.toml)

* each device alone on its own node, fed by a current source; R is the ac transfer at 1 kHz
* and the density is read at the same frequency, with no dc current, so thermal noise only
icore 0 core dc 0 ac 1
xrcore core 0 0 rppd w=2u l=8.5u b=0
idiv 0 div dc 0 ac 1
xrdiv div 0 0 rppd w=1u l=50u b=0
* switches fully on: gate at the rail, no dc current, vds 0
insw 0 nsw dc 0 ac 1
xnsw nsw VDDA 0 0 sg13_hv_nmos w=1u l=0.45u
ipsw VDDA psw dc 0 ac 1
xpsw psw 0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
vdda VDDA 0 {vdd}

* the core unit again with a leg current, for its flicker noise
iflk 0 flk dc 3u ac 1
xrflk flk 0 0 rppd w=2u l=8.5u b=0

* temperature in kelvin as a node voltage
btemp tk 0 v = temper + 273.15
rtemp tk 0 1meg

.control
set num_threads=1
option sparse

op
let kelvin = v(tk)
set kelvin = "$&kelvin"

ac lin 1 1k 1k
let r_core = mag(v(core))
let r_div = mag(v(div))
let r_nsw = mag(v(nsw))
let r_psw = mag(v(VDDA) - v(psw))
let r_flk = mag(v(flk))
set r_core = "$&r_core"
set r_div = "$&r_div"
set r_nsw = "$&r_nsw"
set r_psw = "$&r_psw"
set r_flk = "$&r_flk"

* one noise run an output from 1 kHz: plots noise1, noise3, ...
noise v(core) icore dec 1 1k 10k
setplot noise1
let e = onoise_spectrum[0]
set e_core = "$&e"
noise v(div) idiv dec 1 1k 10k
setplot noise3
let e = onoise_spectrum[0]
set e_div = "$&e"
noise v(nsw) insw dec 1 1k 10k
setplot noise5
let e = onoise_spectrum[0]
set e_nsw = "$&e"
noise v(VDDA, psw) ipsw dec 1 1k 10k
setplot noise7
let e = onoise_spectrum[0]
set e_psw = "$&e"
noise v(flk) iflk dec 1 1 1k
setplot noise9
let e1 = onoise_spectrum[0]
let e1k = onoise_spectrum[3]
set e_flk_1 = "$&e1"
set e_flk_1k = "$&e1k"

* density squared over 4kTR: 1 for a resistor's thermal noise
let four_kt = 4*1.380649e-23*$kelvin
let ratio_core = ($e_core)^2/(four_kt*$r_core)
let ratio_div = ($e_div)^2/(four_kt*$r_div)
let ratio_nsw = ($e_nsw)^2/(four_kt*$r_nsw)
let ratio_psw = ($e_psw)^2/(four_kt*$r_psw)
let ratio_flk_1 = ($e_flk_1)^2/(four_kt*$r_flk)
let ratio_flk_1k = ($e_flk_1k)^2/(four_kt*$r_flk)
echo "rppd_core_ohm = $r_core"
echo "rppd_core_ratio = $&ratio_core"
echo "rppd_div_ohm = $r_div"
echo "rppd_div_ratio = $&ratio_div"
echo "nmos_switch_ohm = $r_nsw"
echo "nmos_switch_ratio = $&ratio_nsw"
echo "pmos_switch_ohm = $r_psw"
echo "pmos_switch_ratio = $&ratio_psw"
echo "rppd_3ua_ratio_1hz = $&ratio_flk_1"
echo "rppd_3ua_ratio_1khz = $&ratio_flk_1k"
.endc

.end
