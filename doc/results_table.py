"""The README's results table: signoff's spec/table.md of a whole run, with a column for the netlist.

    python3 doc/results_table.py build/signoff/achrun/spec/table.md

signoff's status column says "on the schematic" for every analog row of the channel, while its
notes list only the undrawn blocks as SPICE; the added column says which netlist each row's bench
simulates. A row that this table does not know is an error.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "corners"))
from tables import rows_by_about  # noqa: E402  (the row names of corners/tables.py)

EXTRACTED = "extracted core"
NETLIST = {
    # the drawn CSA, feedback and shaper from their reduced extraction, the rest as schematics
    **{name: EXTRACTED for name in [
        "function_typical", "transfer_monotonic", "transfer_pedestal", "transfer_span",
        "transfer_no_overflow", "peaking_time", "enc", "enc_goal", "lv_pedestal_sigma",
        "lv_convert_8fc_code", "lv_convert_8fc_overflow", "csa_phase_margin",
        "shaper_phase_margin", "power", "vref_sh_quiet", "event_spacing", "csa_cascode_margin",
        "csa_loop_gain_1mhz", "held_linearity_8fc", "event_spacing_mismatch",
        "event_spacing_mismatch_20us", "enc_quiet", "train_tail", "overrange_recovery"]},
    # benches with no drawn block in them
    "hold_droop": "schematic",
    "bias_startup": "schematic",
    "rundown_margin": "schematic",
    # the error model, whose block runs use the extracted core
    "model_agreement": "model and extracted core",
    "model_start_level": "model and extracted core",
    "model_fall_level": "model and extracted core",
    "model_count": "model and extracted core",
    "model_inl_goal": "model",
    "model_span": "model",
    "model_no_overflow": "model",
    # the control logic
    "logic_bench": "RTL and gates, Icarus",
    "logic_reset": "gates, Icarus",
    "logic_route": "OpenROAD",
    "logic_slack_slow": "OpenROAD",
    "logic_slack_fast": "OpenROAD",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    names = rows_by_about()
    lines = Path(argv[0]).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        print(f"error: {argv[0]} is not a results table", file=sys.stderr)
        return 1
    print(lines[0] + " Netlist |")
    print(lines[1] + "---|")
    for line in lines[2:]:
        about = line.strip("|").split("|")[0].strip()
        name = names.get(about)
        if name not in NETLIST:
            print(f"error: no netlist is known for the row {about!r}", file=sys.stderr)
            return 1
        print(f"{line} {NETLIST[name]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
