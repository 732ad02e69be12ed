# Synthetic scaling case (not a library cell)

`hvbig_syn/`: a 66-device double-height cell (hvdff_rh2 plus a third clock chain and a
second slave on S1), the size the redundant-slave flip-flops are expected to reach. Its
only use is `tests/unit/gen_budget.py`, which generates it in a copy of the sources (the
real `cells/` plus this cell appended to the cell list) to measure how the generator and
its router scale: its router expansions against the limit of `budget.tsv` (a count; the
time is the benchmark `make gen-bench`). It is never shipped, checked by DRC/LVS or listed
in cells/cells.list.
