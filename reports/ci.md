# CI time

Written by `make ci-bench` (scripts/ci_bench.sh): a benchmark, not a check.

| figure | value |
|---|---|
| commit | 03bf82e15fcddc6640e39b6c552a43fa7d6c4b6a |
| command | `HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` in a fresh clone |
| exit status | 0 (make check: all passed (163 checks; report build/reports/check.md)) |
| wall time | 63 min 28 s: OVER the limit of 60 min (tech/spec.tsv ci.minutes) |
| machine speed | router benchmark median 1657.3 ms (`make slice-bench` in the clone after the run, one core) |
| load average at the start | 1.52 4.14 6.75 on 8 cores |
| closing line | check: 163 passed, 0 failed |
