#!/usr/bin/env bash
# Timed step of make test
set -u

if [ $# -lt 2 ]; then
    echo "usage: scripts/timed.sh STEP COMMAND [ARGUMENT...]" >&2
    exit 2
fi
step=$1
shift

# run the step and print its wall time, failing or not
SECONDS=0
"$@"
status=$?
if [ "$status" -eq 0 ]; then
    echo "time: $step $SECONDS s"
else
    echo "time: $step $SECONDS s, failed with status $status"
fi
exit "$status"
