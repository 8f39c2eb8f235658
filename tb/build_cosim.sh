#!/bin/sh
# Compiles the d_cosim wrapper and the logic into OUTDIR/loop_cosim.vvp for
# ngspice's d_cosim (simulation="ivlng", sim_args=["OUTDIR/loop_cosim.vvp"]).
#   tb/build_cosim.sh OUTDIR [-Ploop_cosim.PRE_C=40 -Ploop_cosim.PRE_INT=16384 ...]
# The register values are parameters of loop_cosim: each bench run compiles its own copy.
set -e
if [ $# -lt 1 ]; then
  echo "usage: $0 OUTDIR [-Ploop_cosim.NAME=VALUE ...]" >&2
  exit 2
fi
out=$1
shift
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
# The register defaults' package first (loop_cosim's parameters read it), then
# loop_cosim.v, whose timescale (1ps/1ps) carries over to the RTL files.
iverilog -g2012 -s loop_cosim "$@" -o "$out/loop_cosim.vvp" \
  "$root/rtl/reg_defaults_pkg.sv" "$root/tb/loop_cosim.v" \
  $(ls "$root"/rtl/*.sv | grep -v '/reg_defaults_pkg\.sv$')
echo "wrote $out/loop_cosim.vvp"
