#!/usr/bin/env bash
# Benches that `signoff run -j` may start at once for signoff/lane.toml on this
# machine, or for CORES and AVAILABLE_MB when given
set -euo pipefail

# Peak memory in MB. A lane bench holds two lane decks of 3.5 GB (resident,
# measured at tt), and any other bench of the lane at most two quadrant decks
# of a mismatch sample, 2.0 GB each. The lane bench runs at three corners, so
# at most three of them hold 7 GB at once. signoff/pi.toml runs beside, one
# job at a time.
lane_bench=7000
other_bench=4100
lane_corners=3
beside=2000
spare=512

if [ "$#" -eq 2 ]; then
  cores=$1
  available=$2
elif [ "$#" -eq 0 ]; then
  cores="$(nproc)"
  available="$(awk '/^MemAvailable:/ { print int($2 / 1024) }' /proc/meminfo)"
else
  echo "usage: signoff_jobs.sh [CORES AVAILABLE_MB]" >&2
  exit 2
fi
if ! [[ "$cores" =~ ^[1-9][0-9]*$ && "$available" =~ ^[0-9]+$ ]]; then
  echo "signoff_jobs: cannot read the cores ('$cores') or MemAvailable ('$available')" >&2
  exit 1
fi

need() {
  local jobs=$1 lanes=$1
  [ "$lanes" -gt "$lane_corners" ] && lanes=$lane_corners
  echo $((beside + spare + lanes * lane_bench + (jobs - lanes) * other_bench))
}

if [ "$(need 1)" -gt "$available" ]; then
  echo "signoff_jobs: $available MB available, one lane bench needs $(need 1) MB" >&2
  exit 1
fi

# Every core gets a bench, because the lane and model benches run two decks
# each but the deck benches only one.
jobs=1
while [ "$jobs" -lt "$cores" ] && [ "$(need $((jobs + 1)))" -le "$available" ]; do
  jobs=$((jobs + 1))
done
echo "$jobs"
