#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: calibration testbench or reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/cal}
python=${PYTHON:-build/venv/bin/python}
fit=model/llapso_fit.toml

fail() { echo "cal: $*" >&2; exit 1; }

command -v iverilog > /dev/null || fail "iverilog is not on PATH"
mkdir -p "$out"

case ${1:-} in
    bench)
        # A missing or broken fit stops the bench
        [[ -f $fit ]] || fail "no fitted model $fit"
        "$python" tools/osc_table.py --fit "$fit" --concave 0.6 -o "$out/osc_table.txt" \
            || fail "no oscillator table from $fit"
        iverilog -g2012 -o "$out/bench.vvp" rtl/llapso_cal.sv tb/llapso_cal_tb.sv
        vvp -n "$out/bench.vvp" +table="$out/osc_table.txt" | tee "$out/bench.log"
        figure=failures
        log=$out/bench.log
        ;;
    reset)
        iverilog -g2012 -o "$out/reset.vvp" rtl/llapso_cal.sv tb/llapso_cal_reset_tb.sv
        vvp -n "$out/reset.vvp" | tee "$out/reset.log"
        figure=unknown_outputs
        log=$out/reset.log
        ;;
    *)
        fail "usage: tb/run.sh bench|reset"
        ;;
esac

grep -Eq "^$figure = [0-9]+$" "$log" || fail "no '$figure' line in $log"
