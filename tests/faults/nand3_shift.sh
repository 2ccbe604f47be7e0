#!/usr/bin/env bash
# Shift of the NAND3xp33 tables under the gate-length fault
# Writes reports/nand3_length_shift.md from a patched copy of the project and the project's own build.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
cell=NAND3xp33_ASAP7_75t_R
[ -f "build/lib/model/tt/$cell.lib" ] || { echo "nand3_shift: run prinvo run --cells ci first" >&2; exit 1; }
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# plant the fault in a copy that shares the cache
echo "nand3_shift: copying the project to $copy"
cp -r Cargo.toml Cargo.lock src benches decks cells.toml lib signoff tests "$copy"/
mkdir -p "$copy/build"
cp -r build/cache build/devices build/lib "$copy/build/"
(cd "$copy" && patch -s -p1 -i tests/faults/nand3_length.patch)

# sweep and write the cell with the fault
echo "nand3_shift: sweeping $cell with one gate length doubled"
(cd "$copy" && CARGO_TARGET_DIR="$copy/target" cargo build --release -q \
  && ./target/release/prinvo sweep --cells "$cell" && ./target/release/prinvo library --cells "$cell") >/dev/null 2>&1

# compare every table entry of the model library
echo "nand3_shift: comparing the model tables"
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no -- . ':(exclude)reports')" ] || commit="$commit with uncommitted changes"
python3 - "build/lib/model/tt/$cell.lib" "$copy/build/lib/model/tt/$cell.lib" "$commit" > reports/nand3_length_shift.md <<'PY'
import re, sys
clean_path, faulty_path, commit = sys.argv[1:4]

def tables(path):
    text = open(path).read()
    found = {}
    for timing in re.finditer(r'timing \(\) \{(.*?)\n      \}', text, re.S):
        body = timing.group(1)
        pin = re.search(r'related_pin : "(\w+)"', body).group(1)
        for kind, values in re.findall(r'(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{.*?values \((.*?)\);', body, re.S):
            numbers = [float(v) for v in re.findall(r'-?\d+\.?\d*(?:e-?\d+)?', values)]
            found[(pin, kind)] = numbers
    if not found:
        sys.exit(f"nand3_shift: no tables in {path}")
    return found

clean, faulty = tables(clean_path), tables(faulty_path)
if clean.keys() != faulty.keys():
    sys.exit("nand3_shift: the two libraries hold different tables")
print("# NAND3xp33 tables under the gate-length fault\n")
print(f"This report was written by `tests/faults/nand3_shift.sh`, which applies `tests/faults/nand3_length.patch` to a copy of commit {commit}, sweeps NAND3xp33_ASAP7_75t_R with the gate length of its device M0 doubled, fits the model library's tables to that sweep with the flavour's stored choice of forms, and compares every entry with the clean build. R comes from the device fit, which the fault does not touch, so the tables move only through the fitted Cp and slope coefficients. The bound of the arcs check is 5 % or 2 ps, whichever is larger.\n")
print("| pin | table | largest shift (%) | largest shift (ps) | entries past the bound |")
print("|---|---|---|---|---|")
for key in sorted(clean):
    pairs = list(zip(clean[key], faulty[key]))
    pct = max(100 * abs(f - c) / abs(c) for c, f in pairs)
    ps = max(abs(f - c) for c, f in pairs)
    past = sum(abs(f - c) > max(0.05 * abs(c), 2.0) for c, f in pairs)
    print(f"| {key[0]} | {key[1]} | {pct:.2f} | {ps:.2f} | {past} of {len(pairs)} |")
PY
echo "nand3_shift: wrote reports/nand3_length_shift.md"
