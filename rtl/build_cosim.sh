#!/usr/bin/env bash
# ILFD23 d_cosim model build
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/cosim}
vlnggen=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}
library=ilfd_trim_cosim.so

fail() {
    echo "build_cosim: ERROR $*" >&2
    exit 1
}

# Check the tools
for tool in ngspice verilator make g++; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
[ -f "$vlnggen" ] || fail "vlnggen script not found at $vlnggen"

# Start from an empty build folder
mkdir -p "$out"
cd "$out"
rm -rf ilfd_trim_cosim_obj_dir _obj_dir .so "$library" ilfd_trim_cosim.v inputs.h inouts.h outputs.h vlnggen.log

# Link the wrapper in as a .v file, because vlnggen names the library after
# the first source ending in .v and otherwise writes a hidden file named .so
ln -s "$root/rtl/ilfd_trim_cosim.sv" ilfd_trim_cosim.v

# Build with vlnggen. ngspice exits 0 even when Verilator fails, so the log and
# the library are checked instead.
echo "build_cosim: verilating into $out"
ngspice -n "$vlnggen" -- -j 1 -Wno-fatal --top-module ilfd_trim_cosim \
    ilfd_trim_cosim.v "$root/rtl/ilfd_trim.sv" \
    </dev/null >vlnggen.log 2>&1 || { cat vlnggen.log; fail "ngspice exited with $?"; }

if grep -E '^%Error|[Ee]rror:|Can not find|are required' vlnggen.log; then
    cat vlnggen.log
    fail "vlnggen reported an error (log in $out/vlnggen.log)"
fi
[ -f "$library" ] || { cat vlnggen.log; fail "no library was built (log in $out/vlnggen.log)"; }

# Check the port order that the deck relies on
grep -Eq 'VL_DATA\([0-9]*,din,23,0\)' ilfd_trim_cosim_obj_dir/inputs.h || fail "unexpected inputs in inputs.h"
grep -Eq 'VL_DATA\([0-9]*,dout,11,0\)' ilfd_trim_cosim_obj_dir/outputs.h || fail "unexpected outputs in outputs.h"

echo "build_cosim: built $out/$library"
