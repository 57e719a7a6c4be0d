#!/usr/bin/env bash
# Sign-off configurations side by side
set -u

signoff=${SIGNOFF:-signoff}
if [ $# -lt 2 ]; then
    echo "usage: $0 LOG_FOLDER CONFIG:CORES [CONFIG:CORES ...]" >&2
    exit 2
fi
logs=$1
shift
mkdir -p "$logs" || exit 2

# Check every pair before starting any run
for pair in "$@"; do
    config=${pair%:*}
    cores=${pair##*:}
    if [ "$config" = "$pair" ] || ! [[ $cores =~ ^[1-9][0-9]*$ ]]; then
        echo "not CONFIG:CORES with a whole number of cores: $pair" >&2
        exit 2
    fi
    if [ ! -f "$config" ]; then
        echo "no configuration $config" >&2
        exit 2
    fi
done

# Start the runs
declare -A config_of log_of
pids=()
for pair in "$@"; do
    config=${pair%:*}
    cores=${pair##*:}
    log="$logs/$(basename "$config" .toml).log"
    "$signoff" run -j "$cores" "$config" >"$log" 2>&1 &
    pids+=("$!")
    config_of[$!]="-j $cores $config"
    log_of[$!]=$log
    echo "signoff run -j $cores $config: started, log in $log"
done

# Stop only these runs if the target is interrupted
trap 'kill "${pids[@]}" 2>/dev/null; exit 130' INT TERM

# Print each log whole as its run ends
status=0
running=("${pids[@]}")
while [ "${#running[@]}" -gt 0 ]; do
    code=0
    finished=""
    wait -n -p finished "${running[@]}" || code=$?
    if [ -z "$finished" ]; then
        echo "lost track of a sign-off run" >&2
        exit 2
    fi
    echo "== signoff run ${config_of[$finished]}: exit status $code"
    cat "${log_of[$finished]}"
    echo "== end of ${log_of[$finished]}"
    if [ "$code" -gt "$status" ]; then
        status=$code
    fi
    left=()
    for pid in "${running[@]}"; do
        [ "$pid" = "$finished" ] || left+=("$pid")
    done
    running=("${left[@]}")
done

# Exit with the largest status, so that either run failing fails the target
echo "== sign-off runs: exit status $status"
exit "$status"
