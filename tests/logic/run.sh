#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"

# Cases that fail today stay listed here, so the runner reports them without failing.
known_misses=()

mkdir -p build
work="$(mktemp -d build/logic.XXXXXX)"
trap 'rm -rf "$work"' EXIT

passed=0
failed=0
unlisted=0

is_listed() {
  local name="$1" miss
  for miss in "${known_misses[@]+"${known_misses[@]}"}"; do
    [[ "$miss" == "$name" ]] && return 0
  done
  return 1
}

pass() {
  echo "PASS $1"
  passed=$((passed + 1))
}

fail() {
  local name="$1"
  shift
  if is_listed "$name"; then
    echo "FAIL $name (listed miss): $*"
  else
    echo "FAIL $name: $*"
    unlisted=$((unlisted + 1))
  fi
  failed=$((failed + 1))
}

# TESTBENCHES
# Each testbench prints PASS and FAIL lines and then its own count, which must match them.
run_bench() {
  local name="$1" source="$2" output status total expected
  if ! iverilog -g2012 -Wall -o "$work/$name.vvp" rtl/trim_engine.sv "$source" >"$work/$name.compile" 2>&1; then
    fail "$name" "does not compile: $(tr '\n' ' ' <"$work/$name.compile")"
    return
  fi
  status=0
  output="$(vvp -n "$work/$name.vvp" 2>&1)" || status=$?
  while IFS= read -r line; do
    case "$line" in
      PASS\ *) pass "${line#PASS }" ;;
      FAIL\ *)
        local case_name="${line#FAIL }"
        case_name="${case_name%%:*}"
        fail "$case_name" "${line#*: }"
        ;;
    esac
  done <<<"$output"
  total="$(grep -cE '^(PASS|FAIL) ' <<<"$output" || true)"
  expected="$(sed -nE 's/^([0-9]+) passed, ([0-9]+) failed$/\1 \2/p' <<<"$output" | awk '{print $1 + $2}')"
  if [[ $status -ne 0 || -z "$expected" || "$expected" -ne "$total" ]]; then
    fail "$name" "ended early (exit $status, $total of ${expected:-?} checks reported)"
  fi
}

run_bench trim_engine_tb tests/logic/trim_engine_tb.sv
run_bench trim_reset_tb tests/logic/trim_reset_tb.sv

# PLANTED RESET CODE
# trim_engine patched to reset its code to 0 must fail the reset testbench.
planted="$work/reset_code_zero"
mkdir -p "$planted/rtl"
cp rtl/trim_engine.sv "$planted/rtl/"
if ! patch -s -d "$planted" -p1 <tests/logic/reset_code_zero.patch >"$work/reset_code_zero.patch.log" 2>&1; then
  fail reset_code_zero_caught "the patch does not apply: $(tr '\n' ' ' <"$work/reset_code_zero.patch.log")"
elif ! iverilog -g2012 -o "$planted/tb.vvp" "$planted/rtl/trim_engine.sv" tests/logic/trim_reset_tb.sv \
    >"$planted/compile.log" 2>&1; then
  fail reset_code_zero_caught "does not compile: $(tr '\n' ' ' <"$planted/compile.log")"
else
  counted="$(vvp -n "$planted/tb.vvp" 2>&1 | sed -nE 's/^failures = ([0-9]+)$/\1/p')"
  if [[ -n "$counted" && "$counted" -gt 0 ]]; then
    pass reset_code_zero_caught
  else
    fail reset_code_zero_caught "the reset testbench counts ${counted:-no} failures"
  fi
fi

# TESTER SEQUENCE
tester="$work/trim_tester.vvp"
cases=tests/cases/trim_tester_cases.txt
if [[ ! -f $cases ]]; then
  fail tester_cases "$cases is missing"
elif iverilog -g2012 -Wall -o "$tester" rtl/trim_engine.sv tb/trim_tester.sv >"$work/tester.compile" 2>&1; then
  while IFS='|' read -r name plusargs expected; do
    name="$(xargs <<<"$name")"
    [[ -z "$name" || "$name" == \#* ]] && continue
    expected="$(sed -E 's/^ +| +$//g' <<<"$expected")"
    read -r -a args <<<"$plusargs"
    status=0
    output="$(vvp -n "$tester" "${args[@]+"${args[@]}"}" 2>&1)" || status=$?
    if [[ $status -eq 0 && "$output" == "$expected" ]]; then
      pass "tester_$name"
    else
      fail "tester_$name" "exit $status, got '$(tr '\n' ' ' <<<"$output")', expected '$expected'"
    fi
  done <"$cases"
else
  fail tester_compile "$(tr '\n' ' ' <"$work/tester.compile")"
fi

# SYNTHESIS
if command -v yosys >/dev/null; then
  if yosys -p "read_slang rtl/trim_engine.sv; synth -top trim_engine; check -assert; select -assert-none t:*latch* t:*LATCH*; stat" \
      >"$work/yosys.log" 2>&1; then
    cells="$(grep -E '^ +[0-9]+ +cells$' "$work/yosys.log" | tail -1 | awk '{print $1}')"
    echo "trim_engine synthesises to ${cells:-?} generic cells with no latch"
    pass synth_no_latch
  else
    fail synth_no_latch "yosys failed or found a latch, see $(grep -m1 -iE 'error|latch|assert' "$work/yosys.log")"
  fi
else
  fail synth_no_latch "yosys is not on PATH"
fi

# One engine serves every column in turn, so it is held to a cell budget on the kit's library.
cell_budget=1500
liberty="${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
if ! command -v yosys >/dev/null; then
  fail synth_cells "yosys is not on PATH"
elif [[ ! -f $liberty ]]; then
  fail synth_cells "no sg13g2 standard cell library under PDK_ROOT"
elif yosys -p "read_slang rtl/trim_engine.sv; synth -top trim_engine; dfflibmap -liberty $liberty; abc -liberty $liberty; tee -o $work/cells.txt stat -liberty $liberty" \
    >"$work/yosys_cells.log" 2>&1; then
  cells="$(awk '$NF == "cells" {print $1}' "$work/cells.txt" | tail -1)"
  flops="$(awk '$2 ~ /^[0-9.E+]+$/ && $3 ~ /^sg13g2_(dfrbp|sdfrbp|sdfbbp)/ {sum += $1} END {print sum + 0}' "$work/cells.txt")"
  echo "trim_engine maps to ${cells:-?} sg13g2 cells, ${flops} of them flip-flops (budget $cell_budget)"
  if [[ -n "$cells" && "$cells" -le $cell_budget ]]; then
    pass synth_cells
  else
    fail synth_cells "${cells:-no} cells against a budget of $cell_budget"
  fi
else
  fail synth_cells "yosys failed on the kit's library, see $(grep -m1 -iE 'error' "$work/yosys_cells.log")"
fi

# SUMMARY
if [[ ${#known_misses[@]} -gt 0 ]]; then
  echo "listed misses: ${known_misses[*]}"
fi
echo "$passed passed, $failed failed"
[[ $unlisted -eq 0 ]]
