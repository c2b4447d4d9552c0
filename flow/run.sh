#!/usr/bin/env bash
# ilfd_trim stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
make_flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

fail() {
    echo "flow: ERROR $*" >&2
    exit 1
}

# Check the tools and the kit
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set or missing"
[ -d "$lib_dir" ] || fail "missing $lib_dir"

# Keep temporary files in /tmp, because Yosys's abc can hang on a long
# TMPDIR, and write no byte code into the kit's folders
export TMPDIR=/tmp
export PYTHONDONTWRITEBYTECODE=1

# Run ORFS's make on its own, because a jobserver inherited from a calling
# make (make -j2 test) runs its floorplan rules in parallel, and they race
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work folder
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# Run synthesis to GDS
echo "flow: running ORFS in $work"
"${make_flow[@]}" finish

# Time each corner alone, with its own clk_half period
results=$work/results/sky130hd/ilfd_trim/base
reports=$work/reports/sky130hd/ilfd_trim/base
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing the $corner corner"
    TIMING_CORNER=$corner TIMING_LIB=$lib RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$reports/timing_$corner.rpt" 2>&1 \
        || fail "timing at the $corner corner failed, see $reports/timing_$corner.rpt"
done
echo "flow: done"
