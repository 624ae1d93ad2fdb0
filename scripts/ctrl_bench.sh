#!/bin/sh
# ============================================================================
# ctrl_bench.sh  -  Sequencer testbench and reset test in Icarus
# ============================================================================

set -eu

kind=${1:-}
dir=${2:-${SIGNOFF_DIR:-}}

if [ -z "$dir" ]; then
  echo "ctrl_bench: no output folder (SIGNOFF_DIR or a second argument)" >&2
  exit 2
fi
mkdir -p "$dir"

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
# vvp exits non-zero on $fatal, for example when the model's parameter file
# is missing or garbled.

case $kind in
  reset)
    figure=unknown_outputs
    iverilog -g2012 -Wall -s ctrl_reset -o "$dir/ctrl_reset.vvp" \
      benches/ctrl_reset.sv rtl/sikrail_ctrl.sv
    run="vvp -n $dir/ctrl_reset.vvp"
    ;;
  tb)
    figure=failures
    vdd=${SIGNOFF_VDD:?ctrl_bench: SIGNOFF_VDD is not set}
    params=${MODEL_PARAMS:-$dir/model_params.txt}
    if [ -z "${MODEL_PARAMS:-}" ]; then
      python3 model/sikrail_model.py params --dir "$dir"
    fi
    iverilog -g2012 -Wall -s ctrl_tb -o "$dir/ctrl_tb.vvp" \
      benches/ctrl_tb.sv rtl/sikrail_ctrl.sv rtl/sikrail_model.sv
    run="vvp -n $dir/ctrl_tb.vvp +vdd=$vdd +model_params=$params"
    ;;
  *)
    echo "ctrl_bench: kind must be tb or reset" >&2
    exit 2
    ;;
esac

log=$dir/ctrl_$kind.log
if ! $run > "$log" 2>&1; then
  cat "$log"
  echo "ctrl_bench: vvp failed" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
# Only the bench's own figure line is passed on as name = value.

grep -v ' = ' "$log" || true
if ! grep -E "^$figure = [0-9]+\$" "$log"; then
  echo "ctrl_bench: no '$figure = N' line in $log" >&2
  exit 1
fi
