states: DC solutions of the started macro, found by forcing NG and reading the current it needs
.include circuits/nr_ls.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* en high, kick and boost low, as in the running macro
xlsen VDDA 0 VDDD VDDD EN_HV ENB_HV nr_ls
xlskick VDDA 0 VDDD 0 KICK_HV KICKB_HV nr_ls
xlsboost VDDA 0 VDDD 0 BOOST_HV BOOSTB_HV nr_ls
xcore VDDA 0 EN_HV ENB_HV NG PG PC VBG IBUF nr_core
xstart VDDA 0 ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA 0 VBG FB FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* the forced node: wherever the source needs no current, the free macro has a DC solution
vforce NG 0 0

.save i(vforce) v(NG) v(VBG) v(VREF)

.control
set num_threads=1

* two sweeps out from the started point, each continuing from its neighbour
dc vforce 1.45 2.5 1m
set up = $curplot
dc vforce 1.45 0 -1m
set down = $curplot

let solutions = 0
let ng_at = 0
let vbg_at = 0
foreach plot $up $down
  setplot $plot
  let iforce = i(vforce)
  let n = length(iforce)
  let k = 1
  while k < n
    if iforce[k-1]*iforce[k] le 0
      if iforce[k] ne 0
        let solutions = solutions + 1
        let ng_at = v(NG)[k]
        let vbg_at = v(VBG)[k]
      end
    end
    let k = k + 1
  end
end

* the zero state needs the start-up's injection taken away
let i_zero_na = -1e9*i(vforce)[length(i(vforce))-1]
echo "solutions = $&solutions"
echo "ng_solution_v = $&ng_at"
echo "vbg_solution_v = $&vbg_at"
echo "iforce_at_zero_na = $&i_zero_na"
.endc

.end
