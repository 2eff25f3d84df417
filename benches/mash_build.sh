#!/bin/sh
# Build mash111 for d_cosim under Icarus, and the cosim deck when a model header is given.
# usage: mash_build.sh OUTDIR [N.F [HEADER]]; PRESET=1 starts the modulator as if it had run (loop bench)
set -eu

out=${1:?usage: mash_build.sh OUTDIR [N.F [HEADER]]}
nf=${2:-23.7}
header=${3:-${SIGNOFF_HEADER:-}}
root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

mkdir -p "$out"
out=$(cd "$out" && pwd)

iverilog -g2012 -s mash111_cosim -P "mash111_cosim.NF=$nf" -P "mash111_cosim.PRESET=${PRESET:-0}" \
    -o "$out/mash111_cosim.vvp" "$root/rtl/mash111.sv" "$root/tb/mash111_cosim.sv"

sed "s|@VVP@|$out/mash111_cosim.vvp|" "$root/benches/mash_io.inc" > "$out/mash_io.inc"

if [ -n "$header" ]; then
    sed -e "s|@HEADER@|$header|" -e "s|@CELLS@|$cells|" -e "s|@NF@|$nf|" \
        "$root/benches/mash_cosim.sp" > "$out/mash_cosim.sp"
fi
