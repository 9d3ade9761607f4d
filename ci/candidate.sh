#!/usr/bin/env bash
# One netlist candidate at the kit corner in its own build folder: CONFIG names the configuration.
# The checks go on after a failing one, so that every figure of the candidate is written; the exit
# status is that of the worst step.
set -uo pipefail
config=$1
workers=${2:-2}
run=${3:-"ci/candidate.sh $1"}
ensub=".venv/bin/ensub --config $config --workers $workers"
build=$(.venv/bin/python -c "import sys; from ensub.cli import load_config; print(load_config(sys.argv[1]).get('build', 'build'))" "$config") || exit 1
status=0

$ensub extract && $ensub characterise && $ensub liberty || exit 1
$ensub check disable || status=1
$ensub check paths --output "$build/reports/paths.md" || status=1

# signoff writes to build/signoff/kit whatever the build folder, so one candidate at a time
(
    flock 9
    signoff run signoff/kit.toml --only reference,arcs -D build="$build"
    rm -rf "$build/signoff-kit"
    cp -r build/signoff/kit "$build/signoff-kit"
) 9> build/.candidate-signoff.lock || status=1
$ensub check arcs --report "$build/signoff-kit/report.json" || status=1
$ensub report kit-corner --report "$build/signoff-kit" --run "$run" || status=1
exit $status
