#!/usr/bin/env bash
# Prints the CPU seconds (user and system) that a process has used so far, with its children
# that it has waited for, as "cpu_s = N". With no argument the process is the nearest ancestor
# named ngspice, so a deck calls it last by `shell`; a script passes its own id ($$).
set -euo pipefail

ticks_of() {
  local stat fields
  stat=$(cat "/proc/$1/stat" 2> /dev/null) || { echo "cpu_seconds: no process $1" >&2; return 1; }
  # the fields after the command name, from field 3 (state) on; utime, stime, cutime and
  # cstime are fields 14 to 17
  read -r -a fields <<< "${stat##*) }"
  echo $((fields[11] + fields[12] + fields[13] + fields[14]))
}

if [ $# -gt 1 ]; then
  echo "usage: cpu_seconds.sh [pid]" >&2
  exit 2
elif [ $# -eq 1 ]; then
  [[ $1 =~ ^[0-9]+$ ]] || { echo "cpu_seconds: $1 is not a process id" >&2; exit 1; }
  pid=$1
else
  pid=$$
  while :; do
    stat=$(cat "/proc/$pid/stat") || { echo "cpu_seconds: cannot read /proc/$pid/stat" >&2; exit 1; }
    comm=${stat#*(}
    comm=${comm%)*}
    [ "$comm" = ngspice ] && break
    read -r -a fields <<< "${stat##*) }"
    pid=${fields[1]}
    if [ "$pid" -le 1 ]; then
      echo "cpu_seconds: no ancestor process named ngspice" >&2
      exit 1
    fi
  done
fi
ticks=$(ticks_of "$pid")
awk -v t="$ticks" -v h="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.1f\n", t / h }'
