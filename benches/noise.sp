nr_analog output noise: .noise at VREF, loop closed, EN high, also run in ci (signoff/needref_noise.toml)
.include circuits/nr_analog.sp

* supplies; vdda is the noise analysis's input reference
vdda VDDA 0 dc {vdd} ac 1
vssa VSSA 0 0
vddd VDDD 0 {vddd}

* logic through 1 kohm: en high, kick and boost low
ven en_src 0 {vddd}
ren en_src EN 1k
vkick kick_src 0 0
rkick kick_src KICK 1k
vboost boost_src 0 0
rboost boost_src BOOST 1k

* fb and inn joined, as in nr_top
* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA VSSA VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog

* adc reference load, 10 pF
xcload VREF VSSA cap_cmim w=81.6u l=81.6u

* no .save: it would also drop the noise vectors

.control
set num_threads=1

* the configuration turns klu on for every run, and ngspice aborts .noise under klu;
* the log then says "Using SPARSE 1.3" before each analysis
option sparse

* operating point from a start-up from zero, as in the psrr bench
optran 0 0 0 100n 30u 0
op
let ileg_ua = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
let vref_op = v(VREF)
set ileg = "$&ileg_ua"
set vref = "$&vref_op"

* every mos's operating point, for the list of fully-on devices (scripts/noise.py)
set width=1000
show n : ids vds vgs vth vdss > mos_op.txt

* each device's density, 5 points a decade (plots noise1 and noise2); the split is taken from
* the densities because ngspice 45's integrated total of an osdi instance is wrong (4e4 V for a
* lone rppd unit whose sources add up to 4 uV)
noise v(VREF) vdda dec 5 0.1 1meg 1
setplot noise1
set filetype=binary
write noise_devices.raw

* output density, 20 points a decade (noise3, noise4); 1 kHz is point 100
noise v(VREF) vdda dec 20 0.01 10meg
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
let f_1k = frequency[100]
let density_1k = 1e9*onoise_spectrum[100]
let off_1k = abs(f_1k - 1k)
set density = "$&density_1k"
set off_grid = "$&off_1k"

* ngspice's own integral over each band (noise6, noise8), beside the script's
noise v(VREF) vdda dec 20 0.1 10
setplot noise6
let total_lf = 1e6*onoise_total
set lf = "$&total_lf"
noise v(VREF) vdda dec 20 0.1 1meg
setplot noise8
let total_wide = 1e6*onoise_total
set wide = "$&total_wide"

if $ileg > 1
  if $off_grid < 1e-3
    echo "density_1k_nv = $density"
  else
    echo "noise: point 100 is not at 1 kHz, no density figure"
  end
else
  echo "noise: core not started at the operating point, no noise figure"
end
echo "onoise_lf_uv = $lf"
echo "onoise_wide_uv = $wide"
echo "ileg_ua = $ileg"
echo "vref_op_v = $vref"
.endc

.end
