#!/usr/bin/env bash
# Usage: tools/signoff_all.sh JOBS CONFIG...
set -uo pipefail
jobs=$1
shift
logs=build/signoff/logs
mkdir -p "$logs"

run() {
    local config=$1 name
    name=$(basename "$config" .toml)
    TIMEFORMAT="%R %U %S"
    { time signoff run "$config" >"$logs/$name.log" 2>&1; echo $? >"$logs/$name.status"; } 2>"$logs/$name.time"
}
export -f run
export logs

# The configurations start in the order given, side by side, each in its own build/signoff/NAME.
# Their output goes to one log each, so the verdicts are printed afterwards, the first
# configuration's last.
printf '%s\n' "$@" | xargs -P "$jobs" -I{} bash -c 'run "$1"' _ {}

failed=0
: >"$logs/times.txt"
for config in "${@:2}" "$1"; do
    name=$(basename "$config" .toml)
    status=$(cat "$logs/$name.status" 2>/dev/null || echo missing)
    read -r wall user system <"$logs/$name.time" || wall=""
    if [ -z "$wall" ] || [ "$status" != 0 ]; then
        failed=1
        echo "== $name: exit status $status, log $logs/$name.log"
        tail -n 20 "$logs/$name.log"
    fi
    awk -v name="$name" -v wall="${wall:-0}" -v user="${user:-0}" -v kernel="${system:-0}" \
        'BEGIN { printf "%s: wall %.0f s, CPU %.0f s\n", name, wall, user + kernel }' | tee -a "$logs/times.txt"
    tail -n 1 "$logs/$name.log"
done
exit $failed
