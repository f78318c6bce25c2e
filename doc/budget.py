# ------------------------------------------------------------------------------
# budget.py    Error budget after trim from a signoff run
# ------------------------------------------------------------------------------

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import MeasurementError

CORNERS = ("typical", "slow_hot", "fast_cold")
TERM = re.compile(r"^\s*budget_(\w+)_mv\s*=\s*(\S+)\s*$")


def terms(log):
    """{term: mV} of the budget lines of one model_trim run."""
    found = {}
    for line in log.read_text().splitlines():
        match = TERM.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise MeasurementError(f"{log}: no budget lines")
    return found


def worst_terms(run):
    """{corner: ({term: worst mV over the runs}, runs)}, the worst keeping its sign."""
    table = {}
    for corner in CORNERS:
        logs = sorted((run / "spec" / "model_trim").glob(f"{corner}*/command.log"))
        if not logs:
            raise MeasurementError(f"{run}: no model_trim run at {corner}")
        worst = {}
        for log in logs:
            for term, value in terms(log).items():
                if abs(value) >= abs(worst.get(term, 0.0)):
                    worst[term] = value
        table[corner] = (worst, len(logs))
    return table


def main(argv):
    run = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/railmeter")
    table = worst_terms(run)
    names = sorted({term for worst, _ in table.values() for term in worst})
    print(f"{'term':18}" + "".join(f"{corner + f' ({runs})':>18}" for corner, (_, runs) in table.items()))
    for term in names:
        print(f"{term:18}" + "".join(f"{worst.get(term, float('nan')):18.3f}" for worst, _ in table.values()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"budget: {error}")
