#!/bin/bash
# Shows how far the conversions whose logs match PATTERN have come, every PERIOD seconds.
set -u
pattern=$1 period=${2:-30}
parent=$PPID start=$(date +%s)
shown=$start

# The logic in d_cosim writes "OSC1 edge K at T us" to the log at each rising OSC1 edge. A log
# older than this script is an earlier run's, so it is not read. The loop ends within a second
# of the shell that started it, so a killed make leaves nothing behind.
while sleep 1 && kill -0 "$parent" 2>/dev/null; do
  now=$(date +%s)
  [ $((now - shown)) -ge "$period" ] || continue
  shown=$now
  for log in $pattern; do
    [ -f "$log" ] && [ "$(stat -c %Y "$log")" -ge "$start" ] || continue
    awk -v run="$(basename "$log" .log)" -v seconds=$((now - start)) '
      /^OSC1 edge [0-9]+ at [0-9.]+ us$/ { edge = $3; reached = $5 }
      END {
        if (edge == "") printf "%s: no OSC1 edge yet, %d s in\n", run, seconds
        else printf "%s: OSC1 edge %d at %s us simulated, %d s in\n", run, edge, reached, seconds
      }' "$log"
  done
done
