#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
rm -rf "$work"
mkdir -p "$work"

# stock flow, synthesis to the final odb
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the OpenROAD flow failed ($work/flow.log)"; exit 1; }
results=$work/results/sky130hd/skobal_seq/base
odb=$results/6_final.odb

# the routed netlist on the sequencer's own Icarus bench
make -s -C rtl test-gates GATES="$results/6_final.v" GATES_OUT="$work/gates" > "$work/tb_final.log" 2>&1 \
  || { tail -20 "$work/tb_final.log"; echo "flow: the routed netlist fails the sequencer's bench ($work/tb_final.log)"; exit 1; }

# each corner alone: slow Liberty with max RC, fast with min RC
judge() {
  FLOW_LIBERTY=$lib/$2 FLOW_RCX_RULES=$rules/rules.openrcx.sky130A.$3.calibre FLOW_ODB=$odb \
    FLOW_SDC=$root/flow/skobal_seq.sdc FLOW_SPEF=$work/skobal_seq_$1.spef \
    openroad -exit -no_init -no_splash -threads 2 "$root/flow/sta.tcl" > "$work/sta_$1.log" 2>&1 \
    || { tail -20 "$work/sta_$1.log"; echo "flow: timing at the $1 corner failed ($work/sta_$1.log)"; exit 1; }
}
judge slow sky130_fd_sc_hd__ss_100C_1v60.lib max
judge fast sky130_fd_sc_hd__ff_n40C_1v95.lib min

# antennas on the final design
FLOW_ODB=$odb openroad -exit -no_init -no_splash -threads 2 "$root/flow/antenna.tcl" > "$work/antenna.log" 2>&1 \
  || { tail -20 "$work/antenna.log"; echo "flow: the antenna check failed ($work/antenna.log)"; exit 1; }

# figures
python3 -m meas.flow "$work"
