#!/bin/sh
# usage: synth_seq.sh RTL OUT_PREFIX  (writes OUT_PREFIX.json, .v and .stat)
set -eu
rtl=$1
out=$2
lib=${SEQ_LIBERTY:-$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
test -f "$lib" || { echo "liberty not found: $lib" >&2; exit 1; }

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

yosys -q -l "$out.log" -p "
read_liberty -lib $lib
read_slang $rtl
hierarchy -check -top nr_seq
synth -top nr_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
tee -o $out.stat stat -liberty $lib
write_json $out.json
write_verilog -noattr $out.v
"
