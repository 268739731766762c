#!/usr/bin/env python3
"""Drift record: calibrate with the access bench at one end of the temperature range, read at the other with that code."""
import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPERATURES = (-40, 125)

# Process and supply of the crossings whose first passing tap moved with temperature in the corner
# crossings record.
CROSSINGS = [("ss", 0.9), ("ff", 0.9), ("sf", 0.9), ("ff", 1.32), ("sf", 1.32), ("fs", 1.32)]
MISMATCH = ("ss", 0.9, 125, -40)   # calibrated hot on nominal devices, read cold under mismatch
SAMPLES = 20


class RunError(Exception):
    pass


def figures_of(output, bench):
    """The 'BENCH CORNER: name=value, ...' lines that `signoff sim` prints, as a list of dicts."""
    found = []
    for line in output.splitlines():
        match = re.match(rf"^{bench} ([^:]+): (.*)$", line)
        if match:
            found.append((match.group(1), dict(pair.split("=", 1) for pair in match.group(2).split(", "))))
    if not found:
        raise RunError(f"no figures of the {bench} bench in:\n{output[-2000:]}")
    return found


def agreed(found, name):
    """The one value of `name` on every line: runs of one bench at one crossing must agree."""
    values = {figures.get(name) for _, figures in found}
    if len(values) != 1 or None in values:
        raise RunError(f"the runs printed {name} as {sorted(map(str, values))}")
    return found[0][1]


def simulate(arguments, bench, out, cores=1):
    command = ["signoff", "sim", *arguments, "-j", str(cores), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures_of(result.stdout, bench)


def calibrated_tap(process, vdd, temp, out):
    found = simulate(["signoff/alym.toml", "access", "--corner", process, "--at", f"vdd={vdd}",
                      "--at", f"temp={temp}"], "access", out)
    figures = agreed(found, "tap")
    return int(figures["tap"]), figures.get("first_tap", "-"), figures["access_ns"]


def forced_reads(process, vdd, temp, code, out, samples=None, cores=1):
    arguments = ["drift/alym_drift.toml", "drift", "--corner", process, "--at", f"vdd={vdd}",
                 "--at", f"temp={temp}", "--at", f"code={code}"]
    if samples:
        arguments += ["--samples", str(samples)]
    return simulate(arguments, "drift", out, cores)


def row(case, tap, first, figures):
    lowest = figures["lowest_right"]
    access = figures.get(f"access_ns_c{tap}", "-")
    return f"| {case} | {tap} | {first} | {lowest} | {access} |"


def calibration_ends(cases):
    """Each process, supply and temperature at which some case calibrates, once, in the order of the cases."""
    return list(dict.fromkeys(case[:3] for case in cases))


def split_jobs(jobs):
    """Runs of the forced reads and cores of the mismatch samples that share the jobs; one job runs them in turn."""
    if jobs < 2:
        return None, 1
    reading = max(1, jobs * 3 // 8)
    return reading, jobs - reading


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "drift_record"))
    parser.add_argument("-j", "--jobs", type=int, default=1,
                        help="runs side by side, each one ngspice process on one thread")
    parser.add_argument("--dry-run", action="store_true", help="list the cases and run nothing")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    cases = [(process, vdd, hot, cold) for process, vdd in CROSSINGS
             for hot, cold in (TEMPERATURES, TEMPERATURES[::-1])]
    if args.dry_run:
        for process, vdd, calibrated, read in cases:
            print(f"{process}, {vdd} V: calibrate at {calibrated} C, read at {read} C")
        process, vdd, calibrated, read = MISMATCH
        print(f"{process}, {vdd} V: calibrate at {calibrated} C, read at {read} C under {SAMPLES} mismatch samples")
        return 0

    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_drift.py")], check=True)
    lines = ["| Case | code | first passing tap where calibrated | lowest code that reads right | access at the code (ns) |",
             "|---|---|---|---|---|"]

    def calibrate(end):
        process, vdd, temp = end
        return calibrated_tap(process, vdd, temp, out / f"calibrate_{process}_{vdd}V_{temp}C")

    def read_forced(case):
        process, vdd, calibrated, read = case
        tap = taps[case[:3]][0]
        return forced_reads(process, vdd, read, tap, out / f"{process}_{vdd}V_{calibrated}C_to_{read}C")

    def read_samples():
        process, vdd, calibrated, read = MISMATCH
        tap = taps[MISMATCH[:3]][0]
        return forced_reads(process, vdd, read, tap, out / "mismatch", samples=SAMPLES, cores=sample_cores)

    reading, sample_cores = split_jobs(args.jobs)
    try:
        # Every calibration first, spread over the jobs. Then the forced reads and the mismatch samples
        # side by side, so that neither stage leaves cores idle at its end.
        ends = calibration_ends(cases + [MISMATCH])
        with ThreadPoolExecutor(args.jobs) as pool:
            taps = dict(zip(ends, pool.map(calibrate, ends)))
        if reading is None:
            with ThreadPoolExecutor(1) as pool:
                forced = list(pool.map(read_forced, cases))
            sampled = read_samples()
        else:
            with ThreadPoolExecutor(1) as side, ThreadPoolExecutor(reading) as pool:
                samples_run = side.submit(read_samples)
                forced = list(pool.map(read_forced, cases))
                sampled = samples_run.result()
        for case, found in zip(cases, forced):
            process, vdd, calibrated, read = case
            tap, first, _ = taps[case[:3]]
            figures = agreed(found, "lowest_right")
            lines.append(row(f"{process}, {vdd} V, calibrated at {calibrated} C, read at {read} C", tap, first, figures))
            print(lines[-1], flush=True)

        process, vdd, calibrated, read = MISMATCH
        tap, first, _ = taps[MISMATCH[:3]]
        for corner, figures in sampled:
            lines.append(row(f"{process}, {vdd} V, calibrated at {calibrated} C, read at {read} C, {corner}",
                             tap, first, figures))
            print(lines[-1], flush=True)
    except RunError as error:
        print(f"run_drift: {error}", file=sys.stderr)
        return 1
    finally:
        out.mkdir(parents=True, exist_ok=True)
        (out / "record.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
