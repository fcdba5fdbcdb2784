#!/usr/bin/env bash
# Run one CI stage and record its wall time
set -u
name=$1
shift
mkdir -p build
echo "== stage $name: $*"
start=$(date +%s)
"$@"
status=$?
seconds=$(( $(date +%s) - start ))
printf '%-16s %5d s  exit %d\n' "$name" "$seconds" "$status" | tee -a build/stage-times
exit $status
