# ------------------------------------------------------------------------------
# test_model_run.py    Tests of the model benches' figures
# ------------------------------------------------------------------------------

import pytest

from measure import MeasurementError
from model import run

LABELS = ["27c_1v20", "0c_1v08"]
LEVELS = [round(0.6 + 0.05 * n, 4) for n in range(15)]


def readings(errors_mv):
    """Reading rows whose rail-referred errors are the given ones, mV, by point."""
    rows = []
    for label, errors in errors_mv.items():
        for level, error in zip(LEVELS, errors):
            rows.append((label, f"{level:.4f}", f"{level - 0.45 + error / 1000:.7f}"))
    return rows


# Figures of a test program
def test_figures_and_records_are_read():
    text = "parameter trim c1 1.38e-11\ngain_code = 34\nreading 27c_1v20 0.6000 0.1500000\nerror_mv = -1.25\n"
    assert run.read_figures(text) == {"gain_code": 34, "error_mv": -1.25}
    assert run.records(text, "reading", 3) == [["27c_1v20", "0.6000", "0.1500000"]]


@pytest.mark.parametrize("line", ["gain_code = 3x", "gain_code = nan", "= 4", "gain code = 4", "VVP ERROR: lval=0'b"])
def test_garbled_figure_fails(line):
    with pytest.raises(MeasurementError):
        run.read_figures(f"offset_code = 31\n{line}\n")


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        run.records("reading 27c_1v20 0.6000\n", "reading", 3)


# Worst errors
@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_the_sign(order):
    assert run.worst([0.4, -2.5, 1.9][::order]) == -2.5
    assert run.worst([0.4, 2.5, -1.9][::order]) == 2.5


@pytest.mark.parametrize("order", [1, -1])
def test_trim_errors_per_point_and_over_all(order):
    first = [0.1] * 15
    first[3] = -1.5
    second = [0.2] * 15
    second[14] = 2.5
    errors = dict(list(zip(LABELS, [first, second]))[::order])
    figures = run.trim_errors(readings(errors), LABELS)
    assert figures["error_27c_1v20_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert figures["error_0c_1v08_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["error_mv"] == pytest.approx(2.5, abs=1e-3)


def test_trim_error_is_in_millivolts():
    figures = run.trim_errors(readings({label: [1.0] * 15 for label in LABELS}), LABELS)
    assert figures["error_mv"] == pytest.approx(1.0, abs=1e-3)


def test_trim_errors_need_every_level():
    rows = readings({label: [0.5] * 15 for label in LABELS})
    with pytest.raises(MeasurementError):
        run.trim_errors(rows[:-1], LABELS)
    with pytest.raises(MeasurementError):
        run.trim_errors(rows + [("1c_1v00", "0.6000", "0.15")], LABELS)
    with pytest.raises(MeasurementError):
        run.trim_errors(rows[:-1] + [("0c_1v08", "1.3000", "0.8x")], LABELS)


# Agreement
@pytest.mark.parametrize("order", [1, -1])
def test_difference_is_model_minus_transistors(order):
    levels = [0.7, 1.25][::order]
    model = dict(zip(levels, [0.2512, 0.7950][::order]))
    transistors = dict(zip(levels, [0.2500, 0.7990][::order]))
    differences, largest = run.density_difference(model, transistors)
    assert differences[0.7] == pytest.approx(0.0012)
    assert largest == pytest.approx(-0.0040)


def test_difference_needs_the_same_levels():
    with pytest.raises(MeasurementError):
        run.density_difference({0.7: 0.25, 1.25: 0.8}, {0.7: 0.25})


# Points and parameters
def test_point_labels():
    assert run.point_label((0.0, 1.08)) == "0c_1v08"
    assert run.point_label((110.0, 1.32)) == "110c_1v32"
    assert run.point_label((27.0, 1.2)) == "27c_1v20"


def test_static_values_come_from_the_point():
    from model import blocks
    dynamic = {name: 1.0 for name in blocks.parameter_names(6) if name != "comp_offset"}
    static = {name: 2.0 for name in blocks.static_names(6)}
    carried = {"comp_offset": 3.0, "ota1_gbw": 3.0, "rin_zero": 3.0}
    values = run.merged(dynamic, static, carried, labels=("0c_1v08", "0c_1v08_static", "27c_1v20"))
    assert values["rin_zero"] == 2.0 and values["ota1_gbw"] == 1.0 and values["comp_offset"] == 3.0
    assert values.sources["rin_zero"] == "0c_1v08_static" and values.sources["comp_offset"] == "27c_1v20"
    assert values.sources["ota1_gbw"] == "0c_1v08"
    del static["leak1"]
    with pytest.raises(MeasurementError):
        run.merged(dynamic, static)


def test_transistor_swing_from_the_log():
    log = "out1_min            =  4.46e-01 at=  1.2e-05\nout1_max = 5.55e-01 at= 2e-05\n" \
          "out2_min = 4.60e-01 at= 3e-05\nout2_max = 7.43e-01 at= 4e-05\n"
    assert run.transistor_swing(log) == {"out1_min": 0.446, "out1_max": 0.555, "out2_min": 0.46, "out2_max": 0.743}
    with pytest.raises(MeasurementError):
        run.transistor_swing(log.replace("out2_max", "out2_top"))


# Error budget
@pytest.mark.parametrize("order", [1, -1])
def test_worst_reading_names_point_and_level(order):
    rows = readings({"27c_1v20": [0.3] * 15, "110c_1v32": [0.1] * 14 + [-2.5]})
    assert run.worst_reading(rows[::order]) == ("110c_1v32", pytest.approx(1.3))
    rows = readings({"27c_1v20": [0.3] * 15, "110c_1v32": [2.5] + [0.1] * 14})
    assert run.worst_reading(rows[::order]) == ("110c_1v32", pytest.approx(0.6))


def budget_rows(errors_mv, level=1.3):
    return [(term, f"{level:.4f}", f"{level - 0.45 + error / 1000:.7f}") for term, error in errors_mv.items()]


def test_budget_terms_against_the_quiet_trim_point():
    errors = {term: 0.2 for term in run.BUDGET_TERMS}
    errors.update(quantization=0.2, ota1_offset=-1.6, resistor_ratio=-0.7, noise=0.25)
    figures = run.budget_terms(budget_rows(errors), -2.5)
    assert figures["budget_quantization_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["budget_ota1_offset_mv"] == pytest.approx(-1.8, abs=1e-3)
    assert figures["budget_resistor_ratio_mv"] == pytest.approx(-0.9, abs=1e-3)
    assert figures["budget_noise_mv"] == pytest.approx(0.05, abs=1e-3)
    assert figures["budget_dac_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["budget_sum_mv"] == pytest.approx(0.2 - 1.8 - 0.9 + 0.05, abs=1e-3)
    assert figures["budget_rest_mv"] == pytest.approx(-2.5 - (0.2 - 1.8 - 0.9 + 0.05), abs=1e-3)


def test_budget_needs_every_term():
    errors = {term: 0.1 for term in run.BUDGET_TERMS}
    with pytest.raises(MeasurementError):
        run.budget_terms(budget_rows({term: 0.1 for term in errors if term != "leakage"}), 0.5)
    with pytest.raises(MeasurementError):
        run.budget_terms(budget_rows(errors) + budget_rows({"dac": 0.3}), 0.5)
    with pytest.raises(MeasurementError):
        run.budget_terms([*budget_rows(errors)[:-1], ("noise", "1.3000", "0.8x")], 0.5)


def budget_point(scale, switches):
    from model import blocks
    values = blocks.Parameters({name: 1.0 for name in blocks.parameter_names(6)})
    values.update(rin_zero=115e3 * scale, roff_zero=52e3 * scale, rdac1=72.6e3 * scale, noise_density=150e-9)
    values.update({f"rin_bit{n}": 192.0 * 2 ** n for n in range(6)})
    values.update({f"roff_bit{n}": 123.0 * 2 ** n for n in range(6)})
    values.checks.update(rin_switches=switches[0], roff_switches=switches[1])
    return values


def test_budget_sets_move_one_group():
    from model import blocks
    trim, worst = budget_point(1.0, (300.0, 200.0)), budget_point(1.01, (330.0, 190.0))
    worst.update(ota1_offset=2.0, leak1=5.0, noise_density=200e-9)
    codes = (32, 33)
    sets = run.budget_sets(trim, worst, codes)
    assert sorted(sets) == sorted(run.BUDGET_TERMS)
    assert all(values["noise_density"] == 0 for term, values in sets.items() if term != "noise")
    assert sets["noise"]["noise_density"] == 200e-9
    assert sets["ota1_offset"]["ota1_offset"] == 2.0 and sets["ota1_offset"]["leak1"] == 1.0
    assert sets["leakage"]["leak1"] == 5.0 and sets["leakage"]["ota1_offset"] == 1.0

    # Rin moves by its switches' 30 Ohm in one set and by the rest in the other
    rin = {term: blocks.network(sets[term], "rin", codes[0]) for term in ("trim_switch", "resistor_ratio")}
    total = (blocks.network(trim, "rin", 32), blocks.network(worst, "rin", 32))
    assert rin["trim_switch"] - total[0] == pytest.approx(30.0)
    assert rin["resistor_ratio"] - total[0] == pytest.approx(total[1] - total[0] - 30.0)
    assert blocks.network(sets["trim_switch"], "roff", 33) - blocks.network(trim, "roff", 33) == pytest.approx(-10.0)
    assert sets["resistor_ratio"]["rdac1"] == pytest.approx(72.6e3 * 1.01)


def test_budget_needs_the_switches():
    trim, worst = budget_point(1.0, (300.0, 200.0)), budget_point(1.01, (330.0, 190.0))
    del worst.checks["roff_switches"]
    with pytest.raises(MeasurementError):
        run.budget_sets(trim, worst, (32, 33))
