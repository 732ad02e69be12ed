#!/bin/bash
# The CI time as a benchmark (make ci-bench): a fresh clone of HEAD in a scratch folder,
# `.ci/run` there on two cores (taskset -c 0,1) with an empty HOME and CI=true, as CI runs it;
# the wall time against the limit of tech/spec.tsv (ci.minutes), the exit status, the machine's
# load and its speed (the slice router's benchmark) go into OUT (markdown), and the clone's
# reports of make check (cells, slice, block) into build/reports/ beside it. It decides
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
# as CI runs it: no make of ours around it (make ci-bench's own MAKEFLAGS would reach the clone)
unset MAKEFLAGS MAKELEVEL MFLAGS
start=$(date +%s)
(cd "$tmp/clone" && HOME="$tmp/home" CI=true taskset -c 0,1 bash .ci/run) > "$tmp/ci.log" 2>&1
rc=$?
secs=$(( $(date +%s) - start ))
# the machine's speed beside the figure: the router benchmark (make slice-bench in the clone, on
# one core, after the run; the slice report quotes it), so that a figure from another machine
# can be set beside this one; then the clone's reports of make check (cells, slice with the
# benchmark, block) into build/reports/, for make reports
(cd "$tmp/clone" && taskset -c 0 make --no-print-directory SETUP_RAN=1 slice-bench \
  && python3 checks/slice_report.py) > "$tmp/bench.log" 2>&1
bench=$(sort -n "$tmp/clone/build/slice/hvslice_cfg2.bench.tsv" 2>/dev/null | awk '{ v[NR] = $1 } END { if (NR) print v[int((NR + 1) / 2)] }')
mkdir -p "$root/build/reports"
for r in cells.md slice.md block.md; do
  [ -f "$tmp/clone/build/reports/$r" ] && cp "$tmp/clone/build/reports/$r" "$root/build/reports/$r"
done
read -r verdict limit < <(python3 "$root/checks/ci_time.py" "$secs") || exit 2
[ -n "$limit" ] || exit 2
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
  echo "| wall time | $((secs / 60)) min $((secs % 60)) s: $verdict the limit of $limit min (tech/spec.tsv ci.minutes) |"
  echo "| machine speed | router benchmark median ${bench:-?} ms (\`make slice-bench\` in the clone after the run, one core) |"
  echo "| load average at the start | $load on $(nproc) cores |"
  echo "| closing line | $(grep -E '^check: ' "$tmp/ci.log" | tail -n 1) |"
} > "$out.tmp" && mv "$out.tmp" "$out"
echo "ci-bench: exit $rc in $((secs / 60)) min $((secs % 60)) s; $out"
