#!/usr/bin/env bash
set -euo pipefail
workers=${1:-2}
ensub=".venv/bin/ensub --config configs/ci.toml --workers $workers"
ladder=".venv/bin/ensub --config configs/ci_ladder.toml --workers $workers"
source "$(dirname "$0")/stage.sh"

stage signoff-options $ensub check signoff-options
stage extract $ensub extract
stage characterise $ensub characterise
stage liberty $ensub liberty
stage outcap $ensub check outcap
stage busload $ensub check busload
stage options $ensub check options
stage disable $ensub check disable
stage mapping $ensub check mapping
stage paths $ensub check paths --run "the CI run of this commit" --output build/reports/paths.md
stage signoff signoff run signoff/kit.toml
stage stand-in $ensub check arcs --report build/signoff/kit/report.json
stage coverage $ensub check coverage --report build/signoff/kit/report.json
stage kit-corner $ensub report kit-corner --report build/signoff/kit --output build/reports/kit-corner.md \
    --run "the CI run of this commit"
stage history $ensub check history --output build/reports/history.md
stage resistance $ensub check resistance

# LADDER CI SCOPE
stage ladder-scope bash -c "$ladder signoff-scope ci --output build/ladder-ci.toml && diff signoff/ladder-ci.toml build/ladder-ci.toml"
stage ladder-devices $ladder devices
stage ladder-characterise $ladder characterise
stage ladder-liberty $ladder liberty
stage ladder-options $ladder check options
stage ladder-disable $ladder check disable
stage ladder-history $ladder check history --output build/reports/history-ladder.md
stage ladder-mapping $ladder check mapping
stage ladder-paths $ladder check paths --run "the CI run of this commit" --output build/reports/paths-ladder.md
stage ladder-signoff signoff run signoff/ladder.toml -D scope=ci
stage ladder-stand-in $ladder check arcs --report build/signoff/ladder-ci/report.json
stage ladder-coverage $ladder check coverage
stage ladder-study $ladder study --run "the CI run of this commit" --output build/reports/study-ladder.md \
    --plots build/reports/study-ladder

stage tests .venv/bin/python -m pytest -q

echo "=== signoff/pending"
cat signoff/pending
exit $status
