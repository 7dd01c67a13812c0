#!/bin/sh
# CPU time of the calling ngspice
# ngspice on this machine reports elapsed time only, so a deck reads its CPU time from
# /proc. The script runs under the shell that ngspice's shell command starts, so it walks
# up the parents to the ngspice process.
pid=$$
while [ "$pid" -gt 1 ]; do
    stat=$(cat "/proc/$pid/stat" 2>/dev/null) || break
    if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
        echo "$stat" | awk -v tick="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "cpu_s = %.2f\n", ($12 + $13) / tick }'
        exit 0
    fi
    pid=$(echo "$stat" | awk '{ sub(/^.*\) /, ""); print $2 }')
done
echo "cpu_seconds: no ngspice process above this shell" >&2
exit 1
