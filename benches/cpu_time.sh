#!/bin/sh
# ngspice runs this through system(), so the simulator is the nearest ngspice above this shell.
# the leading newline ends a progress line that ngspice may have left open on stdout
pid=$PPID
tick=$(getconf CLK_TCK)
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v tick="$tick" '{ printf "\ncpu_s = %.1f\n", ($14 + $15) / tick }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cpu_time: no ngspice above this shell" >&2
exit 1
