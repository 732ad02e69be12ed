# CI time

Written by `make ci-bench` (scripts/ci_bench.sh): a benchmark, not a check.

| figure | value |
|---|---|
| commit | cd47623b1c417814a2effc172fb6900bbf7fce06 |
| command | `HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` in a fresh clone |
| exit status | 0 (make check: all passed (155 checks; report build/reports/check.md)) |
| wall time | 41 min 58 s: within the limit of 60 min (tech/spec.tsv ci.minutes) |
| machine speed | router benchmark median 680.9 ms (`make slice-bench` in the clone after the run, one core) |
| load average at the start | 0.34 1.88 3.17 on 8 cores |
| closing line | check: 155 passed, 0 failed |
