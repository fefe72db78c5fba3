#!/usr/bin/env bash
# Set up everything Ensettle needs on a fresh machine of this kind, then run one job.
#   bash run.sh characterize [ARGS...]   the main job on the default cell list -> out/
#   bash run.sh test [PYTEST ARGS...]    the tests (ngspice runs afresh into out/test-session)
# Needs: the ASAP7 kit at $PDK_ROOT/asap7, the flow platform at $FLOW_HOME, ngspice, sta, yosys.
set -euo pipefail
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
cd "$here"
export TMPDIR="${TMPDIR:-/tmp}"
: "${PDK_ROOT:?run.sh: set PDK_ROOT to the folder that holds the asap7 kit}"
: "${FLOW_HOME:?run.sh: set FLOW_HOME to the flow folder that holds platforms/asap7}"
export PDK_ROOT FLOW_HOME

need_apt=()
/usr/bin/python3 -c "import venv, ensurepip" 2>/dev/null || need_apt+=(python3-venv python3-pip)
if [ ${#need_apt[@]} -gt 0 ]; then
  if [ "$(id -u)" = 0 ]; then
    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}" >/dev/null
  else
    echo "run.sh: please install ${need_apt[*]} (apt)" >&2; exit 1
  fi
fi
for tool in ngspice sta yosys; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -d "$PDK_ROOT/asap7" ] || { echo "run.sh: no ASAP7 kit at \$PDK_ROOT/asap7 ($PDK_ROOT/asap7)" >&2; exit 1; }

venv="$here/.venv"
if [ ! -x "$venv/bin/python" ]; then
  /usr/bin/python3 -m venv "$venv"
fi
stamp="$venv/.ensettle-installed"
if [ ! -f "$stamp" ] || [ pyproject.toml -nt "$stamp" ]; then
  "$venv/bin/python" -m pip install -q --disable-pip-version-check -e ".[test]"
  touch "$stamp"
fi

job="${1:-}"; shift || true
case "$job" in
  characterize) exec "$venv/bin/ensettle" characterize --out out "$@" ;;
  test) exec "$venv/bin/python" -m pytest "$@" ;;
  *) echo "usage: bash run.sh characterize|test [ARGS...]" >&2; exit 2 ;;
esac
