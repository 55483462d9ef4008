#!/bin/sh
# Build what ngspice's d_cosim loads for the divider-domain logic: the Icarus VVP image of
# loop_digital (mash111 + mmd_ctrl). Usage: rtl/build.sh [OUTDIR]   (default build/rtl)
# Writes OUTDIR/loop_digital.vvp; the deck runs in OUTDIR and names it in sim_args.
# loop_digital is the only root (-s), as d_cosim's Icarus shim takes the first top module.
#
# The image must come from the same Icarus release as the libvvp that ngspice's ivlng loads
# (/usr/local/lib/ngspice/libvvp.so is 13.0; a 12.0 image is refused at run time), so the
# iverilog installed beside ngspice is used first; $IVERILOG overrides.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-"$here/../build/rtl"}
if [ -z "${IVERILOG:-}" ]; then
    ng=$(command -v ngspice || true)
    if [ -n "$ng" ] && [ -x "$(dirname "$ng")/iverilog" ]; then
        IVERILOG=$(dirname "$ng")/iverilog
    else
        IVERILOG=$(command -v iverilog || true)
    fi
fi
[ -n "$IVERILOG" ] && [ -x "$IVERILOG" ] || { echo "build.sh: iverilog (Icarus Verilog) not found" >&2; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)
"$IVERILOG" -g2012 -Wall -s loop_digital -o "$out/loop_digital.vvp" \
    "$here/mash111.sv" "$here/mmd_ctrl.sv" "$here/loop_digital.sv"
echo "build.sh: wrote $out/loop_digital.vvp with $IVERILOG $(sed -n 2p "$out/loop_digital.vvp")"
