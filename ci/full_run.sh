#!/usr/bin/env bash
# The full run, `make run`: every corner and rung of configs/ensub.toml, every library, the own checks, then
# signoff on the kit corner and on the whole ladder, the readers of their reports, and the model study. Every stage runs;
# the exit status is 1 when any stage failed.
set -uo pipefail
workers=${1:-2}
ensub=".venv/bin/ensub --config configs/ensub.toml --workers $workers"
run=${RUN:-"make run at $(git rev-parse --short HEAD 2>/dev/null || echo 'an unknown commit'), $(date -u +%F)"}
# REPORTS=reports writes the committed reports in place; by default every report stays under build/
reports=${REPORTS:-build/reports}
source "$(dirname "$0")/stage.sh"

stage run $ensub run --run "$run" --output "$reports/paths.md"
stage signoff-kit signoff run signoff/kit.toml
stage signoff-ladder signoff run signoff/ladder.toml -D scope=full
stage stand-in-kit $ensub check arcs --report build/signoff/kit/report.json
stage stand-in-ladder $ensub check arcs --report build/signoff/ladder-full/report.json
stage coverage $ensub check coverage --report build/signoff/kit/report.json
stage report-ladder $ensub report ladder --run "$run" --output "$reports/ladder.md"
stage study $ensub study --run "$run" --output "$reports/study.md"

echo "=== signoff/pending"
cat signoff/pending
echo "=== full run: $([ $status -eq 0 ] && echo 'every stage passed' || echo 'a stage FAILED')"
exit $status
