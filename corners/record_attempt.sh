#!/usr/bin/env bash
# Recorded run of one attempt: its patch applied to a clean copy of the commit that its header
# names, built, and run with the bench, corners and netlist that the header gives. Writes
# doc/record/attempts/NAME.md.
set -euo pipefail
patch=$(realpath "$1")
name=$(basename "$patch" .patch)
root=$(git rev-parse --show-toplevel)
field() { sed -n "s/^$1: //p" "$patch" | head -n 1; }
base=$(field base)
config=$(field config)
bench=$(field bench)
corners=$(field corners)
netlist=$(field netlist)
[ -n "$base" ] && [ -n "$config" ] && [ -n "$bench" ] && [ -n "$corners" ] && [ -n "$netlist" ] \
  || { echo "$patch: the header needs base, config, bench, corners and netlist" >&2; exit 1; }
# A schematic run needs no extraction, which a changed drawn cell would no longer match.
case "$netlist" in
  schematic) netlist_flag=--schematic; targets="ctrl layout" ;;
  extracted) netlist_flag=; targets=all ;;
  *) echo "$patch: netlist must be schematic or extracted" >&2; exit 1 ;;
esac

copy=$(mktemp -d /tmp/attempt.XXXXXX)
trap 'git -C "$root" worktree remove --force "$copy" 2>/dev/null || true; rm -rf "$copy"' EXIT
git -C "$root" worktree add -q --detach "$copy" "$base"
if grep -q "^diff --git" "$patch"; then git -C "$copy" apply "$patch"; fi
make -C "$copy" $targets > "$copy/build.log" 2>&1 || { tail -20 "$copy/build.log" >&2; exit 1; }

out="$root/doc/record/attempts/$name.md"
mkdir -p "$(dirname "$out")"
{
  echo "# Attempt $name: written by corners/record_attempt.sh on commit $(git -C "$root" rev-parse --short HEAD)"
  echo
  sed -n '1,/^diff --git/p' "$patch" | sed '$d'
  echo
  for corner in ${corners//,/ }; do
    run="$copy/build/attempt/$corner"
    mkdir -p "$copy/build/attempt"
    (cd "$copy" && signoff sim "$config" "$bench" --corner "$corner" $netlist_flag -j "${JOBS:-2}" --out "$run" \
      > "$run.log" 2>&1) || true
    echo "$bench at $corner, $netlist netlist"
    echo
    cat "$run/spec/table.md" 2>/dev/null || echo "no table: the run failed ($(tail -n 1 "$run.log"))"
    grep "^$bench " "$run.log" || true
    # a run without samples: every figure that the deck printed, since signoff's line is cut short
    if [ -f "$run/spec/$bench/$corner/run.log" ]; then
      echo
      echo "$bench $corner, as the deck printed: $(bash "$root/corners/printed_figures.sh" \
        "$run/spec/$bench/$corner/run.log")"
    fi
    echo
  done
} > "$out"
echo "wrote $out"
