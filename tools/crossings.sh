#!/bin/bash
# The crossings (issue 13), what `make crossings` calls: tools/crossings.py runs every deck (2 at once)
# and writes build/crossings/table.md. Arguments pass through (--table: the table from the runs only).
exec "${PYTHON:-python3}" "$(dirname "$0")/crossings.py" "$@"
