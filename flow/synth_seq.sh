#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."
mkdir -p build/seq/abc build/netlist

# the script reads the kit's library through a link in build, because yosys
# expands no environment variables
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
[[ -f $liberty ]] || { echo "no standard-cell library at $liberty; check PDK_ROOT" >&2; exit 1; }
ln -sfn "$liberty" build/seq/stdcell_typ.lib

# abc writes its scratch files under TMPDIR
TMPDIR=$PWD/build/seq/abc yosys -q -l build/seq/synth.log flow/synth_seq.ys
python3 flow/seq_spice.py build/seq/arbos_seq.json build/netlist/arbos_seq.sp
