#!/usr/bin/env bash
# =============================================================================
# run.sh                       lint and self-checking benches of the logic
# =============================================================================

set -u
cd "$(dirname "$0")/../.."

BUILD=build/rtl
RTL="rtl/deskew_sync.sv rtl/deskew_decode.sv rtl/deskew_track.sv rtl/deskew_checks.sv rtl/deskew_logic.sv"
LOGIC_CASES="reset lock_up lock_down step_up step_down carry_up carry_down dead_band drift lost ends majority latency_4"
DECODE_CASES="decode_all"
CHECK_CASES="checks_clean checks_carry_one_edge checks_carry_wrong_order checks_spacing checks_range checks_pins"

passed=0
failed=0
mkdir -p "$BUILD"

pass() { echo "PASS $1"; passed=$((passed + 1)); }
fail() { echo "FAIL $1"; failed=$((failed + 1)); }

# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------

if verilator --lint-only -Wall --top-module deskew_logic $RTL > "$BUILD/lint.log" 2>&1; then
    pass verilator_lint
else
    cat "$BUILD/lint.log"
    fail verilator_lint
fi

if verilator --lint-only -Wall -DSYNTHESIS --top-module deskew_cosim $RTL rtl/deskew_cosim.sv \
        > "$BUILD/lint_cosim.log" 2>&1; then
    pass verilator_lint_synthesis
else
    cat "$BUILD/lint_cosim.log"
    fail verilator_lint_synthesis
fi

# the model that ngspice loads through d_cosim
if iverilog -g2012 -o "$BUILD/deskew_cosim.vvp" -s deskew_cosim $RTL rtl/deskew_cosim.sv; then
    pass icarus_build_cosim
else
    fail icarus_build_cosim
fi

iverilog -g2012 -o "$BUILD/tb_logic.vvp" $RTL tests/logic/loop_model.sv tests/logic/tb_logic.sv \
    || { fail icarus_build_logic; LOGIC_CASES=""; }
# Verilator is two-state and shows no unknown, so the reset case is Icarus only.
if verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module tb_logic \
        -Mdir "$BUILD/verilator" $RTL tests/logic/loop_model.sv tests/logic/tb_logic.sv \
        > "$BUILD/verilator_build.log" 2>&1; then
    VERILATOR_CASES="${LOGIC_CASES/reset /}"
else
    tail -20 "$BUILD/verilator_build.log"
    fail verilator_build_logic
    VERILATOR_CASES=""
fi

iverilog -g2012 -o "$BUILD/tb_decode.vvp" rtl/deskew_decode.sv tests/logic/tb_decode.sv \
    || { fail icarus_build_decode; DECODE_CASES=""; }
iverilog -g2012 -o "$BUILD/tb_checks.vvp" rtl/deskew_decode.sv rtl/deskew_checks.sv tests/logic/tb_checks.sv \
    || { fail icarus_build_checks; CHECK_CASES=""; }

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# A case passes only on its own PASS line, so a crash or a hang cut short
# fails. Around the logic any assertion message fails the case too; the
# checks bench provokes them on purpose and counts them itself.
run_case() {
    local label=$1 name=$2 strict=$3 log="$BUILD/$1_$2.log"
    shift 3
    timeout 300 "$@" +case="$name" > "$log" 2>&1
    grep -E '^[a-z_]+ = ' "$log" | sed "s/^/  $label $name: /"
    if grep -qx "PASS $name" "$log" && ! { [ "$strict" = 1 ] && grep -qE '^ERROR|%Error' "$log"; }; then
        pass "$label $name"
    else
        grep -E '^ERROR|%Error|check failed' "$log"
        fail "$label $name"
    fi
}

for name in $LOGIC_CASES; do run_case icarus "$name" 1 vvp -n "$BUILD/tb_logic.vvp"; done
for name in $VERILATOR_CASES; do run_case verilator "$name" 1 "$BUILD/verilator/Vtb_logic"; done
for name in $DECODE_CASES; do run_case icarus "$name" 1 vvp -n "$BUILD/tb_decode.vvp"; done
for name in $CHECK_CASES; do run_case icarus "$name" 0 vvp -n "$BUILD/tb_checks.vvp"; done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
