# ------------------------------------------------------------------------------
# cputime.py    CPU time of each bench, sampled from /proc
# ------------------------------------------------------------------------------
"""CPU minutes of each bench of a sign-off run.

`watch` samples every process under the project every half second and keeps the
last user and system time seen for each, with its working folder. `table` sums
them by the bench folder that signoff made for the run. A process that ends
within one interval of its start is missed, so the table is a lower bound.
"""

import os
import pathlib
import sys
import time

from measure import MeasurementError, command

INTERVAL = 0.5
TICKS = os.sysconf("SC_CLK_TCK") if hasattr(os, "sysconf") else 100


def process_times(proc="/proc"):
    """{pid: (start ticks, cpu seconds, working folder)} of every readable process."""
    found = {}
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            with open(f"{proc}/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
            folder = os.readlink(f"{proc}/{entry}/cwd")
        except OSError:
            continue
        found[int(entry)] = (int(fields[19]), (int(fields[11]) + int(fields[12])) / TICKS, folder)
    return found


def watch(path, root, stop):
    """Sample until the file `stop` exists, writing pid, start, seconds and folder of each process."""
    seen = {}
    root = str(pathlib.Path(root).resolve())
    while not os.path.exists(stop):
        for pid, (start, seconds, folder) in process_times().items():
            if folder.startswith(root):
                seen[(pid, start)] = (seconds, folder)
        with open(path + ".part", "w") as handle:
            for (pid, start), (seconds, folder) in sorted(seen.items()):
                handle.write(f"{pid}\t{start}\t{seconds:.2f}\t{folder}\n")
        os.replace(path + ".part", path)
        time.sleep(INTERVAL)


def bench_of(folder, root):
    """(group, bench) of a working folder: the folder above spec/BENCH and BENCH, or its first two parts."""
    try:
        parts = pathlib.PurePath(folder).relative_to(root).parts
    except ValueError:
        return None
    if "spec" in parts[:-1]:
        index = parts.index("spec")
        return (parts[index - 1] if index else "", parts[index + 1])
    if len(parts) < 2:
        return None
    return parts[0], parts[1]


def table(path, root):
    """{(configuration, bench): (cpu minutes, processes)} and the minutes outside any bench."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not lines:
        raise MeasurementError(f"{path}: no process was sampled")
    benches, other = {}, 0.0
    for line in lines:
        try:
            _, _, seconds, folder = line.split("\t")
            seconds = float(seconds)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
        key = bench_of(folder, root)
        if key is None:
            other += seconds / 60
            continue
        minutes, count = benches.get(key, (0.0, 0))
        benches[key] = (minutes + seconds / 60, count + 1)
    return benches, other


def main(argv):
    if len(argv) == 5 and argv[1] == "watch":
        watch(argv[2], argv[3], argv[4])
    elif len(argv) == 4 and argv[1] == "table":
        benches, other = table(argv[2], argv[3])
        print(f"{'configuration':16} {'bench':24} {'CPU minutes':>12} {'processes':>10}")
        for (configuration, bench), (minutes, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
            print(f"{configuration:16} {bench:24} {minutes:12.1f} {count:10d}")
        total = sum(minutes for minutes, _ in benches.values())
        print(f"{'':16} {'all benches':24} {total:12.1f}")
        print(f"{'':16} {'outside the benches':24} {other:12.1f}")
    else:
        raise MeasurementError("usage: python3 -m measure.cputime watch FILE ROOT STOP | table FILE ROOT")


if __name__ == "__main__":
    command(main, "cputime")
