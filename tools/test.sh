#!/usr/bin/env bash
# Runs every test, prints the list of unmet figures, and ends with the line
# "N passed, N failed". Exit status: 0 only when no test failed.
# Each error of the map of the unmet list (a scope row mapped to a test that
# has no verdict, or to figure rows the run lacks; the rows of group "error
# of the map" in $FORGE_BUILD/unmet.tsv) counts as one more failure; a list
# that cannot be made at all counts as one.
set -u
top=$(cd "$(dirname "$0")/.." && pwd)
export FORGE_BUILD="${FORGE_BUILD:-$top/build}"
mkdir -p "$FORGE_BUILD"
tclsh "$top/tests/all.tcl" "$@" 2>&1 | tee "$FORGE_BUILD/tests.out"
rc=${PIPESTATUS[0]}
summary=$(tail -n 1 "$FORGE_BUILD/tests.out")
if ! [[ "$summary" =~ ^[0-9]+\ passed,\ [0-9]+\ failed$ ]]; then
    summary="0 passed, 1 failed"
    rc=1
fi
echo
echo "==== list of unmet figures"
# the command reads what make test leaves: $FORGE_BUILD/test-results.tsv and
# test-files.tsv, and the run $FORGE_BUILD/run when it has checks; it writes
# the same rows as TSV (group, id, kind, measured, limit, lacking)
tsv="$FORGE_BUILD/unmet.tsv"
rm -f "$tsv"
unmet=$("$top/bin/forge-inversion" unmet -tsv "$tsv" 2>&1)
urc=$?
printf '%s\n' "$unmet"
if [ $urc -ne 0 ] || [ ! -f "$tsv" ]; then
    maperr=0
    if [ $urc -ne 0 ] && [ -f "$tsv" ]; then
        maperr=$(awk -F'\t' 'NR > 1 && $1 == "error of the map"' "$tsv" | wc -l)
    fi
    if [ "$maperr" -gt 0 ]; then
        echo "the list of unmet figures has $maperr error(s) of the map"
    else
        echo "the list of unmet figures could not be made"
        maperr=1
    fi
    rc=1
    summary=$(echo "$summary" | awk -v n="$maperr" '{print $1" passed, "$3+n" failed"}')
fi
echo "$summary"
exit $rc
