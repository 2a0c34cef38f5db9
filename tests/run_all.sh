#!/usr/bin/env bash
# make test: the pytest cases, the project's geometry checks (make check), then
# `signoff run signoff/escra.toml` whole, then the pair's offset sigma against
# the Pelgrom hand figure: each corner's 30-sample sigma of the signoff run
# (tolerance 0.25: fails a factor of 2), and the sigma of 300 samples at tt
# from `signoff sim` (standard error about 4 %; tolerance 0.12: fails a factor
# of sqrt(2) as well). Every step runs; the last line counts them:
# pytest's cases one by one, each other step as one.
set -u
cd "$(dirname "$0")/.."
PY=build/venv/bin/python
mkdir -p build
results=build/test-steps
: > "$results"

step() {  # step NAME COMMAND...
  local name=$1; shift
  echo "=== $name: $*"
  "$@"
  local rc=$?
  echo "$name $rc" >> "$results"
  echo "=== $name: exit $rc"
}

step pytest "$PY" -m pytest -q -p no:cacheprovider --junitxml=build/pytest.xml tests
step check make --no-print-directory check
step signoff signoff run signoff/escra.toml
step pelgrom30 "$PY" -m escra.sizing compare-values build/signoff/escra/spec/values.csv cells/ota_inpair.toml --tol 0.25
step sim300 signoff sim signoff/escra.toml pair --corner tt --samples 300
step pelgrom300 "$PY" -m escra.sizing compare-values build/signoff/escra.sim.pair/spec/values.csv cells/ota_inpair.toml --tol 0.12
"$PY" tests/summary.py "$results" build/pytest.xml
