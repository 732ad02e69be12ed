# CI time

Written by `make ci-bench` (scripts/ci_bench.sh): a benchmark, not a check.

| figure | value |
|---|---|
| commit | a637d089833fb768afecb097a9f2430307729f47 |
| command | `HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` in a fresh clone |
| exit status | 0 (make check: all passed (162 checks; report build/reports/check.md)) |
| wall time | 57 min 52 s: within the limit of 60 min (tech/spec.tsv ci.minutes) |
| machine speed | router benchmark median 1617.7 ms (`make slice-bench` in the clone after the run, one core) |
| load average at the start | 3.07 3.51 4.85 on 8 cores |
| closing line | check: 162 passed, 0 failed |
