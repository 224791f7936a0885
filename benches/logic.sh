#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh    calibration logic bench in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run_dir="${SIGNOFF_DIR:-$root/build/logic}"
params="$root/tests/cases/model_params_nominal.txt"
sources=("$root/rtl/ravask_cal.sv" "$root/model/ravask_model.sv" "$root/benches/logic_tb.sv")

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
for file in "${sources[@]}" "$params"; do
    [ -f "$file" ] || fail "missing $file"
done
mkdir -p "$run_dir"
cd "$run_dir"
rm -f logic_tb.vvp compile.log run.log

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

if ! iverilog -g2012 -s logic_tb -o logic_tb.vvp "${sources[@]}" > compile.log 2>&1; then
    cat compile.log >&2
    fail "compile failed, see $run_dir/compile.log"
fi

# a clean run takes about 30 s, so the time-out only catches a hung vvp
status=0
timeout 300 vvp -n logic_tb.vvp "+params=$params" > run.log 2>&1 || status=$?
grep '^FAIL' run.log >&2 || true
if [ "$status" -eq 124 ]; then
    fail "vvp timed out after 300 s, see $run_dir/run.log"
fi
if [ "$status" -ne 0 ] || grep -q 'FATAL' run.log; then
    tail -n 5 run.log >&2
    fail "vvp failed with status $status, see $run_dir/run.log"
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

figures=()
for name in failures unknown_outputs; do
    line="$(grep -E "^$name = [0-9]+\$" run.log || true)"
    [ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] || fail "vvp ended without exactly one '$name' line"
    figures+=("$line")
done
printf '%s\n' "${figures[@]}"
