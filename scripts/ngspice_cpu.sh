#!/bin/sh
# CPU seconds (user and system) of the ngspice that runs this from its control
# section, printed as a bench figure. ngspice starts it through a shell, so
# the nearest ancestor named ngspice is the one to read.
set -eu
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/"$pid"/comm 2>/dev/null)" = ngspice ]; then
    awk -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / hz }' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat 2>/dev/null || echo 1)
done
echo "ngspice_cpu: no ngspice above process $$" >&2
exit 1
