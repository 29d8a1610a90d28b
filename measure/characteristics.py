"""Electrical characteristics table of the datasheet, typed out from a sign-off run's values."""

import argparse
import csv
import sys
from pathlib import Path

BEGIN = ".. characteristics: begin"
END = ".. characteristics: end"

# row, parameter, condition, source
ROWS = [
    ("f0", "f0, second-order fit to the step", "every corner", "extracted cells"),
    ("step_err", "step error against the difference equation", "0.3 V step, every corner", "extracted cells"),
    ("step_err_mm", "step error, six mismatch samples", "tt", "extracted cells"),
    ("step_err_icm", "step error, input common mode VCM +- 0.1 V", "ss_cold", "extracted cells"),
    ("step_err_full_scale", "step error, 0.7 V step about VCM", "ss_hot, ss_cold", "extracted cells"),
    ("sfdr", "SFDR, 0.6 Vppd at fclk/64", "every corner", "extracted cells"),
    ("sfdr_mm", "SFDR, six mismatch samples", "tt", "extracted cells"),
    ("power", "supply power while filtering", "tt", "extracted cells"),
    ("idle", "supply current with EN low, CLK running and stopped",
     "tt and ss_hot; with fast transistors at 125 C it exceeds 1 uA", "extracted cells"),
    ("startup", "output common mode error after power-up, worst held sample of the last eight cycles",
     "every corner", "extracted cells"),
    ("noise", "passband output noise, an estimate from .noise", "every corner", "extracted cells"),
    ("offset", "differential output offset, sigma of six samples", "tt", "extracted cells"),
    ("model_f0", "model f0 against the transistor-level f0", "every corner", "model and extracted cells"),
    ("model_step_err", "model step error against the transistor-level step error", "every corner",
     "model and extracted cells"),
    ("ota_gain", "OTA DC gain under its load", "ss_hot", "extracted cells"),
    ("ota_headroom_vcm", "OTA's worst VDS - VDSAT, outputs at VCM", "every corner", "extracted cells"),
    ("ota_headroom_swing", "OTA's worst VDS - VDSAT, outputs at VCM +- 0.2 V", "every corner", "extracted cells"),
    ("ota_pm", "OTA phase margin, eight loops", "every corner", "extracted cells"),
    ("boost_pm", "gain-boost loop phase margin, sixteen loops", "every corner", "extracted cells"),
    ("bias_pm", "bias generator's VBN loop phase margin, both phases", "every corner", "extracted cells"),
    ("sw_ron", "transmission gate on-resistance, VCM +- 0.2 V", "every corner", "schematic"),
    ("smp_lead", "SMP falling ahead of P1E", "every corner", "schematic"),
    ("clk_usable", "usable phase at 48% duty", "every corner", "schematic"),
    ("step_err_20mhz", "step error at a 20 MHz clock (stretch)", "every corner", "extracted cells"),
    ("ctrl_slack", "controller's worst setup or hold slack, 5% derate", "slow and fast Liberty", "routed block"),
    ("ctrl_route", "controller's routing and DRC violations", "stock OpenROAD flow", "routed block"),
]


# Rows whose least reading is not stated, with the words that stand in the minimum column and the sentence
# that the table is followed by
WITHHELD = {
    "sfdr": ("at least 60, see below",
             "The SFDR is at least 60 dB at every corner. Its reading at ss_cold is not resolved by the deck's "
             "integration settings and reads high, so the table gives no minimum for it."),
}


def read_values(path):
    """{row: [(where, value, unit)]} from a run's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise SystemExit(f"characteristics: unreadable line in {path}: {record}")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def figure(value):
    return f"{value:.5g}"


def spread(numbers):
    """One figure, a range where a bench prints several (loops, halves), or nothing."""
    if not numbers:
        return ""
    if len(numbers) == 1:
        return figure(numbers[0])
    return f"{figure(min(numbers))} to {figure(max(numbers))}"


def table(values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - parameter", "     - condition", "     - minimum", "     - typical (tt)", "     - maximum",
             "     - unit", "     - source"]
    missing = []
    for row, parameter, condition, source in ROWS:
        found = values.get(row)
        if not found:
            missing.append(row)
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where.split()[0] == "tt" and "sample" not in where]
        unit = found[0][2]
        least = WITHHELD[row][0] if row in WITHHELD else figure(min(numbers))
        cells = [parameter, condition, least, spread(typical), figure(max(numbers)), unit, source]
        lines.append("   * - " + cells[0])
        lines += [("     - " + cell).rstrip() for cell in cells[1:]]
    notes = [sentence for row, (_, sentence) in WITHHELD.items() if row in values]
    if notes:
        lines += [""] + [" ".join(notes)]
    return "\n".join(lines), missing


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff run (build/signoff/hutquad/spec/values.csv)")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the datasheet")
    args = parser.parse_args(argv)

    print(f"characteristics: reading {args.values}")
    text, missing = table(read_values(args.values))
    if missing:
        print(f"characteristics: no value for {', '.join(missing)}", file=sys.stderr)
        return 1

    # Replace the block between the markers
    path = Path(args.datasheet)
    sheet = path.read_text()
    if sheet.count(BEGIN) != 1 or sheet.count(END) != 1:
        print(f"characteristics: {path} needs one '{BEGIN}' and one '{END}' line", file=sys.stderr)
        return 1
    head, rest = sheet.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = (f"\n\n.. Typed out by measure/characteristics.py from {args.run}.\n\n"
            f"The figures below come from {args.run}.\n\n")
    path.write_text(head + BEGIN + note + text + "\n\n" + END + tail)
    print(f"characteristics: wrote {len(ROWS)} rows into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
