#!/bin/sh
# ngspice stand-in for the data-safety tests: records every start (its pid, which is
# also its process group) in $PC_SHIM_LOG, sleeps $PC_SHIM_SLEEP seconds on the
# start numbered $PC_SHIM_SLOW_AT or any later one (a deck still running when the
# run is stopped), then runs the real ngspice $PC_SHIM_REAL in its place.
echo "$$" >> "$PC_SHIM_LOG"
n=$(wc -l < "$PC_SHIM_LOG")
if [ -n "$PC_SHIM_SLOW_AT" ] && [ "$n" -ge "$PC_SHIM_SLOW_AT" ]; then
    sleep "${PC_SHIM_SLEEP:-60}"
fi
exec "$PC_SHIM_REAL" "$@"
