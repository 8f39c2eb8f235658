#!/bin/sh
# Synthesis check of the logic: reads rtl/*.sv with read_slang (the package
# first; SYNTHESIS defined, as ORFS defines it, so rtl/clk_gate.sv takes the kit's
# clock gate sg13g2_slgcp_1, its cells read as blackboxes), synthesises each top to
# the kit's sg13g2_stdcell at the typical corner and fails on any latch left (none
# is allowed outside the kit's clock gate):
# a latch of always_latch or always @* is a $dlatch cell; one of always_comb
# comes out of read_slang as a combinational loop, which `check -assert` fails.
#   tb/synth.sh [TOP ...]      default: clkgen (the whole logic); any module of
#                              rtl/ may be named to see it on its own
# Prints `TOP: cells = N, flops = M, area_um2 = A` a top; logs and statistics in
# build/runs/synth/ (SYNTH_DIR to change). Exits non-zero when a top fails.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
lib=${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=${SYNTH_DIR:-$root/build/runs/synth}
export TMPDIR=/tmp            # abc's scratch files
if [ ! -f "$lib" ]; then
  echo "synth: no Liberty at $lib (PDK_ROOT)" >&2
  exit 2
fi
mkdir -p "$out"
pkg=$root/rtl/reg_defaults_pkg.sv
srcs="$pkg $(ls "$root"/rtl/*.sv | grep -v '/reg_defaults_pkg\.sv$' | tr '\n' ' ')"
tops=${*:-clkgen}
status=0
for top in $tops; do
  log=$out/$top.log
  stat=$out/$top.stat
  rm -f "$stat"
  if yosys -q -l "$log" -p "
      read_liberty -lib $lib
      read_slang -D SYNTHESIS $srcs --top $top
      hierarchy -check -top $top
      proc
      check -assert
      select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr
      synth -top $top -flatten
      select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_*
      dfflibmap -liberty $lib
      abc -liberty $lib
      opt_clean
      select -assert-none t:sg13g2_dlh* t:sg13g2_dll* t:sg13g2_lgcp*
      tee -q -o $stat stat -liberty $lib
    " > /dev/null 2>&1; then
    cells=$(awk '/cells$/ {print $1; exit}' "$stat")
    flops=$(awk '/sg13g2_(dfrbp|sdfbbp|dfrbpq|sdfrbp|sdfrbpq)/ {n += $1} END {print n + 0}' "$stat")
    area=$(awk '/Chip area for module/ {print $NF; exit}' "$stat")
    echo "$top: cells = $cells, flops = $flops, area_um2 = $area"
  else
    echo "$top: FAILED (latch left, or an error: $log)"
    grep -E "ERROR|Assertion|error:" "$log" | head -5
    status=1
  fi
done
echo "logs: $out"
exit $status
