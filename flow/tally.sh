#!/usr/bin/env bash
# Test-mode tally through the kit's stock OpenROAD flow (ORFS, sky130hd), RTL to routed GDS, then
# the routed design timed with its own parasitics at the slow and fast Liberty corners, each in
# its own openroad run, and the routed netlist run under the tally's self-checking bench with the kit's cell
# models. Prints drc_violations, antenna_violations, the four slacks and netlist_failures as
# "name = number".
# Run-time files go to $SIGNOFF_DIR/orfs, or to a temporary folder.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?not set}" "${PDK_ROOT:?not set}"
for tool in make openroad yosys klayout python3 iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "tally flow: $tool is not on the PATH" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$(mktemp -d)}/orfs
rm -rf "$work"
mkdir -p "$work"
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
results=$work/results/sky130hd/tally/base

# FLOW CONFIGURATION
cat >"$work/config.mk" <<EOF
export DESIGN_NAME = tally
export DESIGN_NICKNAME = tally
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/tally.sv
export SDC_FILE = $root/flow/tally.sdc
# about 85 cells: a 52 um square die
export CORE_UTILIZATION = 35
# repair at both Liberty corners, with hold margin for the one-corner sign-off sessions
export CORNERS = slow fast
export SLOW_LIB_FILES = $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# a 100 ns clock and 40 % use: timing- and routability-driven placement only cost time
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
# one thread: on a busy machine the placer's idle threads spin, 0.2 s became 16 s with eight
export NUM_CORES = 1
EOF

# FLOW: SYNTHESIS TO GDS, WITH THE TOOLS ON THE PATH
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  KLAYOUT_CMD="$(command -v klayout)" >"$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; echo "tally flow: make failed, see $work/flow.log" >&2; exit 1; }
test -s "$results/6_final.gds" || { echo "tally flow: no 6_final.gds" >&2; exit 1; }

# SIGN-OFF TIMING: EACH CORNER IN ITS OWN OPENROAD RUN, PARASITICS EXTRACTED AT ITS RC CORNER
cat >"$work/sta.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)
sta::redirect_file_begin $::env(REPORT)
sta::report_line "== units"
report_units
sta::report_line "== check_setup"
check_setup -verbose
sta::report_line "== annotation"
report_parasitic_annotation -report_unannotated
# a clock tree's dummy loads drive no net, and count as unannotated
sta::report_line "== unconnected outputs"
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] == "output" && [get_nets -quiet -of_objects $pin] eq "NULL"} {
    sta::report_line [get_full_name $pin]
  }
}
sta::report_line "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
EOF
time_corner() {  # corner, Liberty, RC rules
  RESULTS=$results LIB=$2 SDC=$root/flow/tally.sdc RULES=$3 SPEF=$work/$1.spef \
    REPORT=$work/sta_$1.rpt openroad -exit -no_init -no_splash "$work/sta.tcl" \
    >"$work/sta_$1.log" 2>&1 \
    || { tail -n 20 "$work/sta_$1.log" >&2; echo "tally flow: $1 timing failed" >&2; exit 1; }
}
time_corner slow "$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" "$rules.max.calibre"
time_corner fast "$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rules.min.calibre"

# ROUTED NETLIST UNDER THE TALLY'S BENCH
# The netlist written from the final database, without power pins, fill or tap cells; the kit's
# functional cell models, each cell one unit delay, well inside the bench's quarter-period margins
cd "$root"
test -s "$results/6_final.v" || { echo "tally flow: no 6_final.v" >&2; exit 1; }
python3 -m olocomparator.icarus --dir "$work/netlist" --top tally_bench --expect failures,checks \
  --define FUNCTIONAL --define UNIT_DELAY=#1 \
  benches/tally_bench.sv model/olocomparator.sv "$results/6_final.v" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" >"$work/netlist.txt" \
  || { echo "tally flow: the routed netlist's bench failed to run" >&2; exit 1; }

# FIGURES
logs=$work/logs/sky130hd/tally/base
reports=$work/reports/sky130hd/tally/base
python3 -m olocomparator.flow --route-metrics "$logs/5_2_route.json" \
  --route-drc "$reports/5_route_drc.rpt" --netlist "$work/netlist.txt" \
  slow="$work/sta_slow.rpt" fast="$work/sta_fast.rpt"
