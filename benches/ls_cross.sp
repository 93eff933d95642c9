level shifter crossing: nr_ls flips with vddd low and vdda high

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic input through 1 kohm, 1 ns edges
vsrc src 0 pulse(0 {vddd} 200n 1n 1n 1u 4u)
rsrc src in 1k

xls vdda 0 vddd in out outb nr_ls

* next stage: en_hv power-down gates and wire, about 50 fF each
xcout out 0 cap_cmim w=6u l=6u
xcoutb outb 0 cap_cmim w=6u l=6u

.option method=gear reltol=1e-4
.tran 0.5n 2.4u
.save v(in) v(out)

.control
set num_threads=1
run
let va = @vdda[dc]
let vd = @vddd[dc]

meas tran out_start max v(out) from=100n to=200n
meas tran out_high min v(out) from=1.1u to=1.2u
meas tran out_low max v(out) from=2.3u to=2.4u
let flips = (out_start lt 0.1*va) and (out_high gt 0.9*va) and (out_low lt 0.1*va)
echo "flips = $&flips"

if flips
  meas tran t_in_rise when v(in)=vd/2 rise=1
  meas tran t_out_rise when v(out)=va/2 rise=1
  meas tran t_in_fall when v(in)=vd/2 fall=1
  meas tran t_out_fall when v(out)=va/2 fall=1
  let t_rise_ns = (t_out_rise - t_in_rise)*1e9
  let t_fall_ns = (t_out_fall - t_in_fall)*1e9
  echo "t_rise_ns = $&t_rise_ns"
  echo "t_fall_ns = $&t_fall_ns"
end
.endc

.end
