#!/usr/bin/env bash
# Shift of the model tables under the Kp and Kn swap
# Writes reports/kp_kn_shift.md from a patched copy of the project and the project's own build.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
[ -f build/lib/errors.csv ] || { echo "kp_kn_shift: run prinvo run --cells all first" >&2; exit 1; }
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# plant the fault in a copy that shares the measurements
echo "kp_kn_shift: copying the project to $copy"
cp -r Cargo.toml Cargo.lock src benches decks cells.toml lib signoff tests "$copy"/
mkdir -p "$copy/build"
cp -r build/cache build/measure "$copy/build/"
mkdir -p "$copy/build/lib"
cp -r build/lib/choices "$copy/build/lib/"
(cd "$copy" && patch -s -p1 -i tests/faults/kp_kn_swap.patch)

# rebuild the fits and tables of every cell with the fault, on the stored choice of the clean build
cells=INVx1,NAND2xp33,NOR2xp33,NAND3xp33,AOI22xp5,MAJIxp5,XOR2xp5,BUFx8
echo "kp_kn_shift: building and fitting with Kp and Kn swapped"
(cd "$copy" && CARGO_TARGET_DIR="$copy/target" cargo build --release -q \
  && ./target/release/prinvo devices && ./target/release/prinvo library --cells "$cells") >/dev/null 2>&1

# compare the model's value at every unseen point
echo "kp_kn_shift: comparing unseen points"
# key each unseen point by cell, table, pin, timing group and point, then give model and share
unseen='NR>1 && $7=="unseen" {print $1":"$6" from "$4" ("$5"):"$8":"$9","$10","$12}'
join -t, <(awk -F, "$unseen" build/lib/errors.csv | sort) <(awk -F, "$unseen" "$copy/build/lib/errors.csv" | sort) |
awk -F, '{split($1,k,":"); key=k[1]" | "k[2]; s=100*($4-$2)/$2; if (s<0) s=-s;
          if (!(key in shift) || s>shift[key]) shift[key]=s;
          if ($3>clean[key]) clean[key]=$3; if ($5>swapped[key]) swapped[key]=$5}
     END {for (key in shift) printf "| %s | %.2f | %.3f | %.3f |\n", key, shift[key], clean[key], swapped[key]}' | sort > "$copy/shift.md"
transition_shift=$(awk -F' [|] ' '$2 ~ /_transition/ {if ($3+0 > largest) largest = $3+0} END {printf "%.2f", largest}' "$copy/shift.md")
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no -- . ':(exclude)reports')" ] || commit="$commit with uncommitted changes"
{
  echo "# Model tables under the Kp and Kn swap"
  echo
  echo "This report was written by \`tests/faults/kp_kn_shift.sh\`, which applies \`tests/faults/kp_kn_swap.patch\` to a copy of commit $commit. The copy reuses the project's measurements and the forms that its clean build chose, fits the devices with Kp and Kn swapped and fits the arc models of every cell again. Each row gives the largest change of the model's value over the unseen points of one table, and the worst share of the bound against ngspice before and after the swap."
  echo
  echo "The transition tables move by $transition_shift % at most. T is measured on INVx1 as its transition slope over the fitted R, and the R of every other cell is the same Req scaled by its fins and stack factor, so T·R does not change under the swap, and only a slope term that depends on τ apart from T·τ moves with R. The delay tables carry the swap, and \`prinvo devices --check\` catches it through the fitted on-currents. XOR2xp5 must have every rise and fall delay table out of tolerance under the swap, and the section after the table lists any that stays within it."
  echo
  echo "| cell | table | largest shift (%) | worst share, clean | worst share, swapped |"
  echo "|---|---|---|---|---|"
  cat "$copy/shift.md"
  echo
  echo "## XOR2xp5 delay tables within tolerance under the swap"
  echo
  grep -q '^| XOR2xp5_' "$copy/shift.md" || { echo "kp_kn_shift: no XOR2xp5 table in the comparison" >&2; exit 1; }
  within=$(awk -F' [|] ' '$1 ~ /XOR2xp5_/ && $2 ~ /^cell_/ && $5+0 <= 1 {print}' "$copy/shift.md")
  if [ -z "$within" ]; then
    echo "None: every XOR2xp5 cell_rise and cell_fall table misses the bound under the swap."
  else
    echo "Each of these stays within the bound and is a listed miss of the fault:"
    echo
    echo "$within"
  fi
} > reports/kp_kn_shift.md
echo "kp_kn_shift: wrote reports/kp_kn_shift.md"
