#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  Tcl tests of bohprim in headless Magic
#------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)

# PDK and tools
if [ -z "${PDK_ROOT:-}" ]; then
    echo "tcl: cannot run, PDK_ROOT is not set (the PDK is looked for under \$PDK_ROOT/ihp-sg13g2)" >&2
    exit 2
fi
magicrc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
if [ ! -r "$magicrc" ]; then
    echo "tcl: cannot run, no readable magicrc at $magicrc" >&2
    exit 2
fi
if ! command -v magic >/dev/null 2>&1; then
    echo "tcl: cannot run, magic is not on PATH" >&2
    exit 2
fi

# Magic runs with an empty HOME to keep the user's start-up files out. HOME is not left
# unset, because Magic 8.3.629 then stopped with a segmentation fault even on a one-line script.
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
mkdir "$scratch/home"
log="$scratch/magic.log"

# test run
cd "$root"
HOME="$scratch/home" magic -dnull -noconsole -rcfile "$magicrc" tests/tcl/all.tcl \
    </dev/null 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# The closing line of all.tcl is required, because Magic exits 0 when a script stops on
# an error of its own.
if ! grep -Eq '^tcl: [0-9]+ passed, [0-9]+ failed$' "$log"; then
    echo "tcl: FAILED, all.tcl did not reach its closing line (magic exit code $status)"
    exit 1
fi
exit "$status"
