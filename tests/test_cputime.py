# ------------------------------------------------------------------------------
# test_cputime.py    CPU table of the benches
# ------------------------------------------------------------------------------

import os

import pytest

from measure import MeasurementError
from measure import cputime

ROOT = "/project"


def test_bench_of_a_run_folder():
    assert cputime.bench_of("/project/build/signoff/railmeter/spec/conversion/typical_vrail_1.0", ROOT) \
        == ("railmeter", "conversion")
    assert cputime.bench_of("/project/build/signoff/railmeter/spec/model_trim/typical_3/blocks_trim", ROOT) \
        == ("railmeter", "model_trim")
    assert cputime.bench_of("/project", ROOT) is None
    assert cputime.bench_of("/elsewhere/build", ROOT) is None


def write(tmp_path, rows):
    path = tmp_path / "times.tsv"
    path.write_text("".join(f"{pid}\t1\t{seconds}\t{folder}\n" for pid, seconds, folder in rows))
    return str(path)


def test_table_sums_by_bench(tmp_path):
    spec = "/project/build/signoff/railmeter/spec"
    path = write(tmp_path, [(1, 120, f"{spec}/swing/typical"), (2, 60, f"{spec}/conversion/typical"),
                            (3, 30, f"{spec}/swing/fast_cold"), (4, 6, "/project")])
    benches, other = cputime.table(path, ROOT)
    assert benches[("railmeter", "swing")] == (pytest.approx(2.5), 2)
    assert benches[("railmeter", "conversion")] == (pytest.approx(1.0), 1)
    assert other == pytest.approx(0.1)


def test_garbled_or_empty_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cputime.table(write(tmp_path, []), ROOT)
    path = tmp_path / "bad.tsv"
    path.write_text("1\t2\tlots\t/project\n")
    with pytest.raises(MeasurementError):
        cputime.table(str(path), ROOT)
    with pytest.raises(MeasurementError):
        cputime.table(str(tmp_path / "missing.tsv"), ROOT)


def test_own_process_is_seen():
    times = cputime.process_times()
    assert os.getpid() in times
    assert times[os.getpid()][1] > 0
