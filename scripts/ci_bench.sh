#!/bin/bash
# The CI time as a benchmark (make ci-bench): a fresh clone of HEAD in a scratch folder,
# `.ci/run` there on two cores (taskset -c 0,1) with an empty HOME and CI=true, as CI runs it;
# the wall time, the exit status and the machine's load go into OUT (markdown). It decides
# nothing: the figure is for the reports. Usage: scripts/ci_bench.sh OUT
set -u
out=${1:?usage: scripts/ci_bench.sh OUT}
root=$(cd "$(dirname "$0")/.." && pwd)
head=$(git -C "$root" rev-parse HEAD) || exit 2
[ -z "$(git -C "$root" status --porcelain)" ] || echo "ci-bench: the work tree has changes; the benchmark runs the committed HEAD $head" >&2
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
git clone -q "$root" "$tmp/clone" && git -C "$tmp/clone" checkout -q "$head" || exit 2
mkdir "$tmp/home"
load=$(cut -d' ' -f1-3 /proc/loadavg)
echo "ci-bench: .ci/run on a fresh clone of $head (taskset -c 0,1, empty HOME); log $tmp/ci.log" >&2
start=$(date +%s)
(cd "$tmp/clone" && HOME="$tmp/home" CI=true taskset -c 0,1 bash .ci/run) > "$tmp/ci.log" 2>&1
rc=$?
secs=$(( $(date +%s) - start ))
mkdir -p "$(dirname "$out")"
{
  echo "# CI time"
  echo
  echo "Written by \`make ci-bench\` (scripts/ci_bench.sh): a benchmark, not a check."
  echo
  echo "| figure | value |"
  echo "|---|---|"
  echo "| commit | $head |"
  echo "| command | \`HOME=<empty> CI=true taskset -c 0,1 bash .ci/run\` in a fresh clone |"
  echo "| exit status | $rc ($(grep -E '^make check: ' "$tmp/ci.log" | tail -n 1)) |"
  echo "| wall time | $((secs / 60)) min $((secs % 60)) s (limit 40 min) |"
  echo "| load average at the start | $load on $(nproc) cores |"
  echo "| closing line | $(tail -n 1 "$tmp/ci.log") |"
} > "$out.tmp" && mv "$out.tmp" "$out"
echo "ci-bench: exit $rc in $((secs / 60)) min $((secs % 60)) s; $out"
