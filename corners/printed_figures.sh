#!/usr/bin/env bash
# Every figure that a deck printed as "name = value" in its ngspice log, on one line as
# "name=value, name=value", for the records: signoff's own line of a run is cut short.
set -euo pipefail
sed -n 's/^\([a-z][a-z0-9_]*\) = \([^ ]*\)$/\1=\2/p' "$1" | paste -sd, - | sed 's/,/, /g'
