# Sourced by ci/stages.sh and ci/full_run.sh: the tool check and stage, which runs a command, prints its
# time and sets status=1 when it fails, so every stage runs and the script's exit status tells.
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
