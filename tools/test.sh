#!/usr/bin/env bash
# Runs every test, prints the list of unmet figures, and ends with the line
# "N passed, N failed". Exit status: 0 only when no test failed.
set -u
top=$(cd "$(dirname "$0")/.." && pwd)
export FORGE_BUILD="${FORGE_BUILD:-$top/build}"
mkdir -p "$FORGE_BUILD"
tclsh "$top/tests/all.tcl" "$@" 2>&1 | tee "$FORGE_BUILD/tests.out"
rc=${PIPESTATUS[0]}
summary=$(tail -n 1 "$FORGE_BUILD/tests.out")
echo
echo "==== list of unmet figures"
run_arg=""
[ -d "$FORGE_BUILD/run/checks" ] && run_arg="-out $FORGE_BUILD/run"
if ! "$top/bin/forge-inversion" unmet $run_arg -results "$FORGE_BUILD/test-results.tsv"; then
    echo "the list of unmet figures could not be made"
    rc=1
    summary=$(echo "$summary" | awk '{print $1" passed, "$3+1" failed"}')
fi
echo "$summary"
exit $rc
