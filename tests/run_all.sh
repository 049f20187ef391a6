#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run_all.sh  Everything make test runs
#------------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
mkdir -p build/test
passed=0
failed=0
status=0

# part times
last=$SECONDS
lap() {
    echo "run_all: $1 took $((SECONDS - last)) s"
    last=$SECONDS
}

# The gallery is built first, because the symbol tests netlist its cells.
if ! make --no-print-directory build/gallery/.done png; then
    echo "run_all: the gallery build failed"
    status=1
fi
lap "gallery build"

# guard rings of built cells
if make --no-print-directory guardcheck > build/test/guardcheck.log 2>&1; then
    passed=$((passed + 1))
    tail -n 1 build/test/guardcheck.log
else
    cat build/test/guardcheck.log
    echo "FAILED guardcheck: make guardcheck found a fault or could not judge"
    failed=$((failed + 1))
fi
lap "guard ring check"

# closing line counts
count_closing() {
    local label=$1 log=$2 line
    line=$(grep -E "^$label: [0-9]+ passed, [0-9]+ failed\$" "$log" | tail -n 1)
    if [ -n "$line" ]; then
        passed=$((passed + $(echo "$line" | sed -E "s/^$label: ([0-9]+) passed.*/\1/")))
        failed=$((failed + $(echo "$line" | sed -E 's/.* ([0-9]+) failed$/\1/')))
    else
        echo "run_all: the $label tests printed no closing line, counted as one failure"
        failed=$((failed + 1))
    fi
}

# Tcl tests
bash tests/tcl/run.sh > build/test/tcl.log 2>&1 || status=1
grep -E '^(FAILED|listed miss)' build/test/tcl.log
tail -n 2 build/test/tcl.log
count_closing tcl build/test/tcl.log
lap "Tcl tests"

# The library sign-off runs before the analysis tests, because they read the gallery
# figures from its spec/values.csv. It exits 0 (SIGNOFF OPEN) while every failure is pending.
signoff run signoff/bohprim.toml || { echo "run_all: signoff run signoff/bohprim.toml failed"; status=1; }
signoff extract signoff/bohprim.toml gal_photodiode > build/test/extract.log 2>&1 \
    || { cat build/test/extract.log; echo "run_all: signoff extract of gal_photodiode failed"; status=1; }
lap "bohprim sign-off"

# netlists and bias set
make --no-print-directory netlists > build/test/netlists.log 2>&1 || { cat build/test/netlists.log; status=1; }
make --no-print-directory bias > build/test/bias.log 2>&1 || { cat build/test/bias.log; status=1; }
lap "netlists and bias set"

# pixel testbench sign-off
signoff run signoff/csdvs.toml || { echo "run_all: signoff run signoff/csdvs.toml failed"; status=1; }
lap "csdvs sign-off"

# hand analysis tests
tclsh tests/analysis/all.tcl > build/test/analysis.log 2>&1 || status=1
grep -E '^(FAILED|listed miss|compare:)' build/test/analysis.log
tail -n 1 build/test/analysis.log
count_closing analysis build/test/analysis.log
lap "analysis tests"

# analysis files up to date
if tclsh analysis/measure.tcl --check > build/test/devices.log 2>&1; then
    passed=$((passed + 1))
    tail -n 1 build/test/devices.log
else
    cat build/test/devices.log
    echo "FAILED devices: analysis/devices.tcl is not what make devices measures"
    failed=$((failed + 1))
fi
mkdir -p build/analysis
if tclsh analysis/document.tcl build/analysis/analysis.md > build/test/document.log 2>&1 \
        && cmp -s build/analysis/analysis.md doc/analysis.md; then
    passed=$((passed + 1))
    echo "analysis: doc/analysis.md matches make analysis"
else
    tail -n 3 build/test/document.log
    echo "FAILED analysis: doc/analysis.md is not what make analysis writes"
    failed=$((failed + 1))
fi

# Python tests
"${PYTHON_EXE:-python3}" -m pytest -q -p no:cacheprovider tests/py > build/test/py.log 2>&1 || status=1
tail -n 3 build/test/py.log
p=$(grep -Eo '[0-9]+ passed' build/test/py.log | tail -n 1 | grep -Eo '[0-9]+')
f=$(grep -Eo '[0-9]+ (failed|errors?)' build/test/py.log | awk '{s += $1} END {if (NR) print s}')
if [ -z "$p" ] && [ -z "$f" ]; then
    echo "run_all: pytest printed no summary, counted as one failure"
    failed=$((failed + 1)); status=1
fi
passed=$((passed + ${p:-0}))
failed=$((failed + ${f:-0}))
lap "analysis files and Python tests"


echo
echo "signoff/pending, the rows still open:"
cat signoff/pending
echo

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] || status=1
exit "$status"
