#!/usr/bin/env bash
# Recorded run of the model's breaks: each patch in doc/record/model_breaks/ (a deliberate break of
# model/achrun_model.py) is applied to its own clean copy of HEAD with HEAD's build, and the model
# bench runs at CI's four corners there; HEAD itself runs beside them. Writes
# doc/record/model_breaks.md with the figures of every run and the rows that each one misses.
set -euo pipefail
root=$(git rev-parse --show-toplevel)
cd "$root"
commit=$(git rev-parse --short HEAD)
corners=(tt ss_0c ss_70c ff_70c)
work=$(mktemp -d /tmp/model_breaks.XXXXXX)
copies=()
cleanup() {
  for copy in "${copies[@]}"; do git -C "$root" worktree remove --force "$copy" 2>/dev/null || true; done
  rm -rf "$work"
}
trap cleanup EXIT

# one clean copy built, then a copy of it for each break
base="$work/none"
git worktree add -q --detach "$base" HEAD
copies+=("$base")
make -C "$base" all > "$work/build.log" 2>&1 || { tail -20 "$work/build.log" >&2; exit 1; }
names=(none)
for patch in doc/record/model_breaks/*.patch; do
  name=$(basename "$patch" .patch)
  copy="$work/$name"
  git worktree add -q --detach "$copy" HEAD
  copies+=("$copy")
  cp -r "$base/build" "$copy/build"
  git -C "$copy" apply "$root/$patch"
  names+=("$name")
done

# every copy at every corner, two runs at a time in each copy
pids=()
for name in "${names[@]}"; do
  (cd "$work/$name" && signoff sim signoff/achrun.toml model --corner "$(IFS=,; echo "${corners[*]}")" \
    --samples 0 -j 2 --out "$work/runs/$name" > "$work/$name.log" 2>&1 || true) &
  pids+=("$!")
done
for pid in "${pids[@]}"; do wait "$pid"; done

python3 - "$work" "$commit" "${names[@]}" > doc/record/model_breaks.md <<'EOF'
import re
import sys
import tomllib
from pathlib import Path

work, commit, names = Path(sys.argv[1]), sys.argv[2], sys.argv[3:]
corners = ["tt", "ss_0c", "ss_70c", "ff_70c"]
# the rows that read the model bench's figures, with their limits, from the configuration
rows = []
for path in ("signoff/achrun.limits.toml", "signoff/achrun.toml"):
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec["figure"].startswith("model.") and not spec.get("stretch"):
            rows.append((spec["name"], spec["figure"].split(".", 1)[1], spec.get("min"),
                         spec.get("max")))
print(f"# Model breaks: written by corners/model_breaks.sh on commit {commit}")
print()
print("The model bench compares the error model with the whole channel converting 8 fC on the")
print("transistors: the code (model_agreement, within 3 LSB), and the hold node as the sink starts")
print("(model_start_level, within 0.5 LSB), as the comparator falls (model_fall_level, within")
print("0.3 LSB) and the count between (model_count, within 1 LSB). Each break is a patch in")
print("doc/record/model_breaks/ that changes model/achrun_model.py only; it was applied to a clean")
print(f"copy of commit {commit} with its build, and the model bench ran there with `signoff sim")
print("signoff/achrun.toml model --corner CORNER --samples 0` (blocks from the extracted core and the")
print("schematics, the whole channel on the extracted core with the logic co-simulated). The rows")
print("marked none are the same commit without a patch. Errors are the model less the transistors,")
print("in run-down steps of the corner.")
print()
print("| patch | corner | start error (LSB) | fall error (LSB) | count error (LSB) | model code "
      "| transistor code | model INL (LSB) | rows missed |")
print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
failed = False
for name in names:
    log = (work / f"{name}.log").read_text()
    for corner in corners:
        match = re.search(rf"^model {corner}: (.*)$", log, re.M)
        if not match:
            print(f"| {name} | {corner} | no figures: the run failed | | | | | | |")
            failed = True
            continue
        figures = dict(part.split("=", 1) for part in match.group(1).split(", ") if "=" in part)
        missed = []
        for row, figure, low, high in rows:
            if figure not in figures:
                missed.append(f"{row} (no figure)")
                failed = True
                continue
            value = float(figures[figure])
            if (low is not None and value < low) or (high is not None and value > high):
                missed.append(row)
        try:
            cells = [f"{float(figures[key]):.2f}" for key in
                     ("start_error_8fc_lsb", "fall_error_8fc_lsb", "count_error_8fc_lsb")]
            cells += [figures["code_8fc"], figures["transistor_code_8fc"],
                      f"{float(figures['inl_lsb']):.2f}"]
        except KeyError as error:
            print(f"| {name} | {corner} | figure {error} missing | | | | | | |")
            failed = True
            continue
        print(f"| {name} | {corner} | " + " | ".join(cells) + f" | {', '.join(missed) or 'none'} |")
sys.exit(1 if failed else 0)
EOF
echo "wrote doc/record/model_breaks.md"
