#!/bin/sh
# Prints the CPU time of the ngspice run that calls it through `shell`.
# ngspice reports only wall-clock times, so its own counters are read from /proc.
pid=$PPID
while [ "${pid:-0}" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{
            printf "cpu_time_s: user %.2f system %.2f\n", ($14 + $16) / tick, ($15 + $17) / tick
        }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat 2>/dev/null)
done
echo "cpu_time_s: no ngspice process above this shell"
exit 1
