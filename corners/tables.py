"""Tables of doc/corners.rst, as reStructuredText, from the records that the make targets write.

    python3 corners/tables.py crossings doc/record/crossings.md
    python3 corners/tables.py overrange doc/record/overrange.md
    python3 corners/tables.py recovery doc/record/recovery.md

Each prints a list-table to paste into doc/corners.rst. A row or figure that the record lacks is an
error, never a blank cell.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ["ss_fastrc_0c", "ff_slowrc_70c_1v08", "ss_0c_1v32", "fs_0c_1v08", "sf_70c_1v08"]
CORNERS = ["tt", "ss_0c", "ss_70c", "ff_70c"]

# (row name, its label in the table, digits); the limit comes from the configuration
CROSSING_ROWS = [
    ("csa_phase_margin", "csa_phase_margin", 1),
    ("csa_cascode_margin", "csa_cascode_margin", 1),
    ("csa_loop_gain_1mhz", "csa_loop_gain_1mhz", 2),
    ("shaper_phase_margin", "shaper_phase_margin", 1),
    ("peaking_time", "peaking_time", 3),
    ("vref_sh_quiet", "vref_sh_quiet", 4),
    ("held_linearity_8fc", "held_linearity_8fc", 3),
    ("enc", "enc", 0),
    ("enc_quiet", "enc_quiet", 0),
    ("lv_pedestal_sigma", "lv_pedestal_sigma, 20 samples", 2),
    ("hold_droop", "hold_droop", 4),
    ("bias_startup", "bias_startup", 2),
    ("event_spacing_mismatch", "event_spacing_mismatch, 10 us, 20 samples", 2),
    ("event_spacing_mismatch_20us", "event_spacing_mismatch_20us, 20 samples", 2),
]


# rows that signoff may leave unjudged in a record, with the bench and figure printed for them
PRINTED = {"vref_sh_quiet": ("peaking", "vref_sh_swing_mv")}


class TableError(Exception):
    pass


def rows_by_about():
    """Row name by the row's about text, from the channel's configuration and its limits."""
    rows = {}
    for path in (ROOT / "signoff/achrun.limits.toml", ROOT / "signoff/achrun.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["about"]] = spec["name"]
    return rows


def read_tables(record):
    """Worst figure and limit of each row at each corner: {(name, corner): (worst, limit, unit)}."""
    names = rows_by_about()
    found = {}
    for line in Path(record).read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| Row ") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"unparsed table line: {line!r}")
        if cells[7] == "not measured":
            continue
        about, limit, worst, unit, where = cells[:5]
        if about not in names:
            raise TableError(f"no row has the text {about!r}")
        corner = where.split()[0].rstrip(",")
        found[(names[about], corner)] = (float(worst), limit, unit, "missed" in cells[7])
    return found


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def crossings(record):
    found = read_tables(record)
    body = []
    for name, label, digits in CROSSING_ROWS:
        cells, limit, unit = [], None, None
        for corner in CROSSINGS:
            if (name, corner) not in found and name in PRINTED:
                bench, figure = PRINTED[name]
                printed = figures(record, bench, [corner])[corner]
                cells.append(f"{need(printed, figure, corner):.{digits}f} (printed)")
                continue
            if (name, corner) not in found:
                raise TableError(f"{record} has no {name} at {corner}")
            worst, limit, unit, missed = found[(name, corner)]
            cells.append(f"{worst:.{digits}f}" + (" *" if missed else ""))
        body.append([f"{label} ({limit})"] + cells + [unit])
    return list_table(["row (limit)"] + CROSSINGS + ["unit"], body, [34, 12, 12, 12, 12, 12, 6])


def figures(record, bench, corners=CORNERS):
    """The figures of each corner's printed line: {corner: {name: text}}."""
    out = {}
    for line in Path(record).read_text().splitlines():
        match = re.match(rf"^{bench} ([a-z0-9_]+): (.*)$", line)
        if not match:
            continue
        values = {}
        for part in match.group(2).split(", "):
            key, _, value = part.partition("=")
            values[key] = value
        out[match.group(1)] = values
    for corner in corners:
        if corner not in out:
            raise TableError(f"{record} has no line of {bench} at {corner}")
    return out


def need(values, key, corner):
    if key not in values:
        raise TableError(f"no {key} at {corner}")
    return float(values[key])


def overrange(record):
    lines = figures(record, "overrange")
    body = []
    for corner in CORNERS:
        v = lines[corner]
        code = [int(need(v, f"code_event{i}", corner)) for i in range(6)]
        ovf = int(need(v, "overflow_event2", corner))
        body.append([corner, code[0], code[1], f"{code[2]}, ovf {'set' if ovf else 'clear'}",
                     code[3], code[4], code[5], f"{need(v, 'recovery_us', corner):.1f}"])
    return list_table(["corner", "8 fC alone", "0 fC", "100 fC", "0 fC, 10 us after",
                       "8 fC, 20 us after", "8 fC, 30 us after",
                       "shaper within half a step after (us)"], body)


def recovery(record):
    lines = figures(record, "recovery")
    body = []
    for corner in CORNERS:
        v = lines[corner]
        offsets = ", ".join(f"{need(v, f'shaper_offset_{t}us_mv', corner):.1f}"
                            for t in (10, 20, 30, 50))
        body.append([corner, offsets, f"{need(v, 'recovery_us', corner):.1f}",
                     f"{need(v, 'powerup_shaper_us', corner) / 1000:.1f}"])
    return list_table(["corner", "shaper offset 10, 20, 30 and 50 us after 100 fC (mV)",
                       "recovery to one step (us)", "power-up, shaper within one step (ms)"], body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", choices=["crossings", "overrange", "recovery"])
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        print({"crossings": crossings, "overrange": overrange, "recovery": recovery}[args.table](
            args.record))
    except (TableError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
