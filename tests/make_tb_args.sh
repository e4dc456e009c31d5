#!/usr/bin/env bash
# make tb must stop at once, naming the valid choices, when a bench or corner is unknown.
# Cases: a made-up corner (nokit_corner) and a made-up bench (nokit_bench).
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0
check() {  # name, expected words, make arguments...
    local name=$1 want=$2; shift 2
    local out rc
    out=$(make --no-print-directory tb "$@" 2>&1); rc=$?
    if [ "$rc" -ne 0 ] && printf '%s' "$out" | grep -q "$want" \
       && printf '%s' "$out" | grep -q "tt_2v5_27C\|gain"; then
        echo "ok   $name"; pass=$((pass+1))
    else
        echo "FAIL $name (exit $rc): $out"; fail=$((fail+1))
    fi
}
check "made-up corner is refused" "unknown corner 'nokit_corner'; valid corners: .*tt_2v5_27C" BENCH=gain CORNER=nokit_corner
check "made-up bench is refused"  "unknown bench 'nokit_bench'; valid benches: .*gain" BENCH=nokit_bench CORNER=tt_2v5_27C
echo "make_tb_args: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
