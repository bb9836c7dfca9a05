#!/bin/sh
# CPU time of the calling ngspice run
# Walk up from this shell to the ngspice process that started it, and print
# its user and system time from the kernel's count in clock ticks.
pid=$PPID
for level in 1 2 3 4; do
  [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] && break
  pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null) || break
done
if [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; then
  echo "cpu_time: no ngspice process above this shell" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.1f\n", ($14 + $15) / tick}' /proc/$pid/stat
