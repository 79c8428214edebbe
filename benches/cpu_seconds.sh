#!/bin/sh
# CPU time of the calling ngspice

# climb from this shell to the nearest ngspice process
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '{ print $4 }' "/proc/$pid/stat")
    if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" -v name="$1" '{ printf "%s = %.1f\n", name, ($14 + $15) / tick }' "/proc/$pid/stat"
        exit 0
    fi
done
echo "cpu_seconds.sh: no ngspice process above $$" >&2
exit 1
