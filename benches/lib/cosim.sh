#!/usr/bin/env bash
# cosim.sh DIR: build saatick's logic for ngspice's d_cosim into the run folder DIR.
#   DIR/saatick_cosim.so   Verilator, through ngspice's vlnggen script
#                          (.model ... d_cosim simulation="DIR/saatick_cosim.so")
#   DIR/saatick_cosim.vvp  Icarus (.model ... d_cosim simulation="ivlng"
#                          sim_args=["DIR/saatick_cosim.vvp"])
# Each bench calls this in its own run folder; nothing is shared or cached.
# Works from an empty HOME. Prints the build time.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: $0 RUN_DIR" >&2; exit 2; }
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
rtl="$(cd "$here/../../rtl" && pwd)"
mkdir -p "$1"
dir="$(cd "$1" && pwd)"
vlnggen="${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}"
srcs=(saatick_pkg.sv saatick_ctrl.sv regs.sv seq.sv bandsearch.sv divmon.sv clkstop.sv loopfilter.sv lockdet.sv recenter.sv)
t0=$(date +%s%N)

# vlnggen names the object after the first *.v argument: give it the wrapper as a .v
# (Verilator reads every file as SystemVerilog), the rest as they are.
cp "$rtl/saatick_cosim.sv" "$dir/saatick_cosim.v"
for f in "${srcs[@]}"; do cp "$rtl/$f" "$dir/$f"; done
rm -rf "$dir/saatick_cosim_obj_dir" "$dir/saatick_cosim.so"
(
    cd "$dir"
    export HOME="$dir"            # no user .spiceinit or tool configuration is read
    ngspice -b "$vlnggen" -- --top-module saatick_cosim -Wall \
        saatick_cosim.v "${srcs[@]}" > vlnggen.log 2>&1
)
[ -s "$dir/saatick_cosim.so" ] || { echo "cosim.sh: Verilator build failed, see $dir/vlnggen.log" >&2; exit 1; }

iverilog -g2012 -s saatick_cosim -o "$dir/saatick_cosim.vvp" \
    "$dir/saatick_cosim.v" "${srcs[@]/#/$dir/}" > "$dir/iverilog.log" 2>&1 \
    || { echo "cosim.sh: Icarus build failed, see $dir/iverilog.log" >&2; exit 1; }

t1=$(date +%s%N)
ms=$(( (t1 - t0) / 1000000 ))
printf 'cosim_build_s = %d.%01d\n' $((ms / 1000)) $(((ms % 1000) / 100))
