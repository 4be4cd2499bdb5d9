#!/usr/bin/env bash
# Run one bench at one corner on a copy of the project with a patch applied
set -euo pipefail
patch_file=$1 bench=$2 corner=${3:-tt}
shift $(( $# < 3 ? $# : 3 ))
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$patch_file" .patch)
copy=$root/build/variant/$name-$bench-$corner

rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
ln -s "$root/.venv" "$copy/.venv"

# The drawn core is built too, because signoff sim takes it unless --schematic is given.
cd "$copy"
patch -p1 --quiet < "$root/$patch_file"
make --no-print-directory netlist gds >/dev/null
signoff sim signoff/gracewake_lna.toml "$bench" --corner "$corner" --samples 0 -j 1 "$@"
