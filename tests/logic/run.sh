#!/usr/bin/env bash
# =============================================================================
# run.sh                       lint and unit benches of the logic
# =============================================================================

set -u
cd "$(dirname "$0")/../.."

BUILD=build/logic/unit
RTL="rtl/deskew_sync.sv rtl/deskew_decode.sv rtl/deskew_registers.sv rtl/deskew_sequencer.sv
     rtl/deskew_track.sv rtl/deskew_checks.sv rtl/deskew_logic.sv"
CHECK_CASES="checks_clean checks_carry_one_edge checks_carry_wrong_order checks_weighted_select
             checks_spacing checks_no_latency checks_step checks_range checks_idle_tap checks_tail checks_region
             checks_pins checks_onehot checks_therm checks_pair"
COSIM_CASES="cosim_preset cosim_calibrate"

passed=0
failed=0
mkdir -p "$BUILD"

pass() { echo "PASS $1"; passed=$((passed + 1)); }
fail() { echo "FAIL $1"; failed=$((failed + 1)); }

# -----------------------------------------------------------------------------
# Lint and builds
# -----------------------------------------------------------------------------

lint() {
    local label=$1
    shift
    if verilator --lint-only -Wall "$@" > "$BUILD/$label.log" 2>&1; then
        pass "$label"
    else
        cat "$BUILD/$label.log"
        fail "$label"
    fi
}

# shellcheck disable=SC2086
lint lint_logic --top-module deskew_logic $RTL
# shellcheck disable=SC2086
lint lint_cosim_synthesis -DSYNTHESIS --top-module deskew_cosim $RTL rtl/deskew_cosim.sv

build() {
    local label=$1
    shift
    if iverilog -g2012 "$@" > "$BUILD/$label.log" 2>&1; then
        pass "$label"
        return 0
    fi
    cat "$BUILD/$label.log"
    fail "$label"
    return 1
}

# shellcheck disable=SC2086
build icarus_build_cosim -s deskew_cosim -o "$BUILD/deskew_cosim.vvp" $RTL rtl/deskew_cosim.sv
build icarus_build_decode -o "$BUILD/tb_decode.vvp" rtl/deskew_decode.sv tests/logic/tb_decode.sv \
    || DECODE_FAILED=1
build icarus_build_checks -o "$BUILD/tb_checks.vvp" rtl/deskew_decode.sv rtl/deskew_checks.sv \
    tests/logic/tb_checks.sv || CHECK_CASES=""
# shellcheck disable=SC2086
build icarus_build_cosim_bench -s tb_cosim -o "$BUILD/tb_cosim.vvp" $RTL rtl/deskew_cosim.sv \
    tests/logic/tb_cosim.sv || COSIM_CASES=""

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# A case passes only on its own PASS line, so a crash or a hang cut short
# fails. The checks bench provokes assertion messages on purpose.
run_case() {
    local name=$1 log="$BUILD/$1.log"
    shift
    "$@" +case="$name" > "$log" 2>&1
    if grep -qx "PASS $name" "$log"; then
        pass "$name"
    else
        grep -E 'check failed|Error' "$log"
        fail "$name"
    fi
}

[ -z "${DECODE_FAILED:-}" ] && run_case decode_all vvp -n "$BUILD/tb_decode.vvp"
for name in $CHECK_CASES; do run_case "$name" vvp -n "$BUILD/tb_checks.vvp"; done
for name in $COSIM_CASES; do run_case "$name" vvp -n "$BUILD/tb_cosim.vvp"; done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
