# CI time

Written by `make ci-bench` (scripts/ci_bench.sh): a benchmark, not a check.

| figure | value |
|---|---|
| commit | 04ce4264a2c31652d8adb7ce29594349dda87372 |
| command | `HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` in a fresh clone |
| exit status | 0 (make check: all passed (156 checks; report build/reports/check.md)) |
| wall time | 24 min 32 s: within the limit of 60 min (tech/spec.tsv ci.minutes) |
| machine speed | router benchmark median 662.6 ms (`make slice-bench` in the clone after the run, one core) |
| load average at the start | 3.56 2.33 2.65 on 8 cores |
| closing line | check: 156 passed, 0 failed |
