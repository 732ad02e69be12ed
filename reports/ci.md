# CI time

Written by `make ci-bench` (scripts/ci_bench.sh): a benchmark, not a check.

| figure | value |
|---|---|
| commit | e07c5976f6b98e46443df8d9576f6698068992cd |
| command | `HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` in a fresh clone |
| exit status | 0 (make check: all passed (147 checks; report build/reports/check.md)) |
| wall time | 30 min 42 s (limit 40 min) |
| load average at the start | 1.35 2.01 2.90 on 8 cores |
| closing line | check: 147 passed, 0 failed |
