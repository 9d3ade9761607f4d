#!/usr/bin/env bash
# The full run, `make run`: every corner and rung of configs/ensub.toml, every library, the own checks, then
# signoff on the kit corner and on the whole ladder, and the readers of their reports. Every stage runs;
# the exit status is 1 when any stage failed.
set -uo pipefail
workers=${1:-2}
ensub=".venv/bin/ensub --config configs/ensub.toml --workers $workers"
run=${RUN:-"make run at $(git rev-parse --short HEAD 2>/dev/null || echo 'an unknown commit'), $(date -u +%F)"}
status=0

stage() {
    local name=$1
    shift
    local begin=$SECONDS
    echo "=== $name"
    if "$@"; then
        echo "=== $name done in $((SECONDS - begin)) s"
    else
        echo "=== $name FAILED after $((SECONDS - begin)) s"
        status=1
    fi
}

for tool in magic ngspice sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

stage run $ensub run
stage signoff-kit signoff run signoff/kit.toml
stage signoff-ladder signoff run signoff/ladder.toml -D scope=full
stage stand-in-kit $ensub check arcs --report build/signoff/kit/report.json
stage stand-in-ladder $ensub check arcs --report build/signoff/ladder-full/report.json
stage coverage $ensub check coverage --report build/signoff/kit/report.json
stage report-ladder $ensub report ladder --run "$run"

echo "=== signoff/pending"
cat signoff/pending
echo "=== full run: $([ $status -eq 0 ] && echo 'every stage passed' || echo 'a stage FAILED')"
exit $status
