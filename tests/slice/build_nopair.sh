#!/bin/bash
# The pair check's planted fault, built apart from the product: a copy of the generator's
# source (CMakeLists.txt, src/, tests/unit/ which CMakeLists.txt names) in BUILD/nopair/src,
# tests/slice/nopair.patch applied to it (the router is not given the slice's pairs), built
# there, and the slice routed by that copy; its layout goes to BUILD/slice/SLICE_nopair.gds,
# which checks/pair_spacing.py --slice SLICE --self-test must fail. A patch that no longer
# applies stops here with patch's own message (exit 1): the planted fault has gone stale.
#
#   tests/slice/build_nopair.sh SLICE BUILD      (from the repository root)
set -euo pipefail
slice=$1 build=$2
work=$build/nopair
rm -rf "$work/src"
mkdir -p "$work/src/tests" "$build/slice"
cp -r CMakeLists.txt src "$work/src/"
cp -r tests/unit "$work/src/tests/"
patch -s -p1 -d "$work/src" < tests/slice/nopair.patch
cmake -S "$work/src" -B "$work/cmake" -Wno-dev -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build "$work/cmake" --target tuffgen -j "$(nproc)" -- --no-print-directory > "$work/build.log" 2>&1 || { cat "$work/build.log"; exit 1; }
"$work/cmake/tuffgen" --root . --out "$work/out" --slice "$slice" > "$work/$slice.txt" || { cat "$work/$slice.txt"; exit 1; }
cp "$work/out/slice/$slice.gds" "$build/slice/${slice}_nopair.gds.tmp"
mv "$build/slice/${slice}_nopair.gds.tmp" "$build/slice/${slice}_nopair.gds"
echo "nopair: $(grep -E '^router:' "$work/$slice.txt") (patched copy, tests/slice/nopair.patch) -> $build/slice/${slice}_nopair.gds"
