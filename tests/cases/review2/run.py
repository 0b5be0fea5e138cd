import argparse
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
RESULTS = ROOT / "build" / "review2"
LOGS = RESULTS / "logs"
SAMPLES = RESULTS / "samples"
REPORT = ROOT / "reports" / "review2_cases.md"

MARKER = re.compile(r"^(sample|state) (.+)$")
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
PROBLEM = re.compile(r"error|fail|abort|not found", re.IGNORECASE)

CELL_MEASURES = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]
CHAIN_MEASURES = [f"stage{index}" for index in range(1, 9)] + ["path"]
PAIR_MEASURES = ["nfet_first_id", "nfet_second_id", "pfet_first_id", "pfet_second_id"]
KIT_DRAWS = ["polycd_first_nm", "polycd_second_nm", "activecd_nm", "nsd_pw_cj_ratio", "psd_nw_cj_ratio",
             "tox_lv_ratio", "vth0_nfet_mc_mv", "vth0_pfet_hvt_mc_mv", "nldd_ratio"]


class RunFailed(Exception):
    pass


class Job:
    def __init__(self, name, deck, measures, samples=None, markers=None):
        self.name = name
        self.deck = deck
        self.measures = measures
        self.samples = samples
        self.markers = markers

    def command(self):
        if self.samples is None:
            return ["ngspice", "-b", self.deck]
        return ["ngspice", "-b", "-D", f"deck={self.deck}", "-D", f"samples={self.samples}", "mc_loop.sp"]

    def expected_markers(self):
        if self.samples is not None:
            return [f"sample {seed}" for seed in range(1, self.samples + 1)]
        return self.markers or ["nominal"]


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def parse(job, stdout):
    results = {}
    marker = None if (job.samples is not None or job.markers) else "nominal"
    if marker:
        results[marker] = {}
    for line in stdout.splitlines():
        found = MARKER.match(line)
        if found:
            marker = line.strip()
            if marker in results:
                raise RunFailed(f"{job.name}: marker '{marker}' seen twice")
            results[marker] = {}
            continue
        found = MEASURE.match(line)
        if found and found.group(1) in job.measures:
            if marker is None:
                raise RunFailed(f"{job.name}: measure before the first marker: {line}")
            name, value = found.group(1), float(found.group(2))
            if name in results[marker]:
                raise RunFailed(f"{job.name}: {name} seen twice at '{marker}'")
            if not math.isfinite(value):
                raise RunFailed(f"{job.name}: {name} is {value} at '{marker}'")
            results[marker][name] = value
    return results


def run(job):
    process = subprocess.run(job.command(), cwd=HERE, capture_output=True, text=True)
    (LOGS / f"{job.name}.out").write_text(process.stdout)
    (LOGS / f"{job.name}.err").write_text(process.stderr)
    log = process.stdout + process.stderr
    if process.returncode != 0:
        raise RunFailed(f"{job.name}: ngspice exit {process.returncode}\n{tail(log)}")
    problems = [line for line in log.splitlines() if PROBLEM.search(line)]
    if problems:
        raise RunFailed(f"{job.name}: {len(problems)} problem lines, first: {problems[0]}")
    results = parse(job, process.stdout)
    expected = job.expected_markers()
    if list(results) != expected:
        raise RunFailed(f"{job.name}: {len(results)} markers where {len(expected)} were expected")
    for marker, values in results.items():
        missing = [name for name in job.measures if name not in values]
        if missing:
            raise RunFailed(f"{job.name}: {', '.join(missing)} missing at '{marker}'")
    lines = [",".join(["marker"] + job.measures)]
    lines += [",".join([marker] + [repr(values[name]) for name in job.measures]) for marker, values in results.items()]
    (SAMPLES / f"{job.name}.csv").write_text("\n".join(lines) + "\n")
    return results


def column(results, name, transform=lambda value: value):
    return [transform(values[name]) for values in results.values()]


def sigma(values):
    return statistics.stdev(values)


def correlation(first, second):
    return statistics.correlation(first, second)


def picoseconds(value):
    return value * 1e12


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# JOBS

def jobs():
    listed = []
    for variant in ["mc", "mc_shared", "mm"]:
        listed.append(Job(f"case1_chain_{variant}", f"case1_chain_{variant}.cir", CHAIN_MEASURES, samples=100))
        listed.append(Job(f"case1_pair_{variant}", f"case1_pair_{variant}.cir", PAIR_MEASURES, samples=100))
    for corner in ["tt", "ss", "ss_moved"]:
        listed.append(Job(f"case2_clkinv_1_{corner}", f"case2_clkinv_1_{corner}.cir", CELL_MEASURES))
    for cell in ["a2bb2o_1", "clkinv_8"]:
        for variant in ["mc", "mc_activecd_frozen", "mc_shared", "mc_shared_activecd_frozen"]:
            listed.append(Job(f"case3_{cell}_{variant}", f"case3_{cell}_{variant}.cir", CELL_MEASURES, samples=100))
    states = ["state 1 0 0", "state 0 1 0", "state 0 0 1", "state 1 1 0", "state 1 0 1", "state 0 1 1", "state 1 1 1"]
    listed.append(Job("case4_o311ai_2", "case4_o311ai_2.cir", CELL_MEASURES, markers=states))
    for measure, name in [("id", "drain_current"), ("vt", "threshold")]:
        for variant in ["mc", "mc_unrelated_draw", "mc_unrelated_used"]:
            listed.append(Job(f"case6_nfet_{measure}_{variant}", f"case6_nfet_{measure}_{variant}.cir", [name], samples=200))
    listed.append(Job("case6_nfet_id_kit_mc", "case6_nfet_id_kit_mc.cir", ["drain_current"], samples=3))
    listed.append(Job("kit_draws_mc", "kit_draws_mc.cir", KIT_DRAWS, samples=5))
    listed.append(Job("kit_nfet_long_vt_mc", "kit_nfet_long_vt_mc.cir", ["threshold"], samples=100))
    return listed


# CASE SUMMARIES

def case1(results):
    rows = []
    for variant in ["mc", "mc_shared", "mm"]:
        chain = results[f"case1_chain_{variant}"]
        stage_sigmas = [sigma(column(chain, f"stage{index}", picoseconds)) for index in range(1, 9)]
        stage_means = [statistics.mean(column(chain, f"stage{index}", picoseconds)) for index in range(1, 9)]
        path = column(chain, "path", picoseconds)
        path_sigma = sigma(path)
        mean_stage_sigma = statistics.mean(stage_sigmas)
        rows.append([variant, f"{statistics.mean(stage_means):.2f}", f"{mean_stage_sigma:.3f}",
                     f"{sum(stage_sigmas):.3f}", f"{statistics.mean(path):.2f}", f"{path_sigma:.3f}",
                     f"{path_sigma / (math.sqrt(8) * mean_stage_sigma):.3f}", f"{path_sigma / sum(stage_sigmas):.3f}"])
    text = "Chain of eight inv_1, 100 samples, delays in ps\n\n" + table(
        ["models", "mean stage delay", "mean stage sigma", "sum of stage sigmas", "path delay", "path sigma",
         "path / (sqrt(8) x stage)", "path / sum"], rows)

    rows = []
    for variant in ["mc", "mc_shared", "mm"]:
        pair = results[f"case1_pair_{variant}"]
        logs = {name: column(pair, name, lambda value: math.log(abs(value))) for name in PAIR_MEASURES}
        rows.append([variant, f"{100 * sigma(logs['nfet_first_id']):.3f}", f"{100 * sigma(logs['pfet_first_id']):.3f}",
                     f"{correlation(logs['nfet_first_id'], logs['nfet_second_id']):.3f}",
                     f"{correlation(logs['pfet_first_id'], logs['pfet_second_id']):.3f}",
                     f"{correlation(logs['nfet_first_id'], logs['pfet_first_id']):.3f}"])
    text += "\n\nTwo equal devices of each type in one netlist, 100 samples, sigma of ln Id in %\n\n" + table(
        ["models", "sigma nfet", "sigma pfet_hvt", "corr nfet pair", "corr pfet pair", "corr nfet to pfet"], rows)
    return text


def case2(results):
    rows = []
    ss = results["case2_clkinv_1_ss"]["nominal"]
    for corner in ["tt", "ss", "ss_moved"]:
        values = results[f"case2_clkinv_1_{corner}"]["nominal"]
        rows.append([corner] + [f"{picoseconds(values[name]):.3f}" for name in CELL_MEASURES])
    moved = results["case2_clkinv_1_ss_moved"]["nominal"]
    change = []
    for name in CELL_MEASURES:
        difference = picoseconds(moved[name] - ss[name])
        bound = max(0.01 * picoseconds(ss[name]), 0.5)
        change.append(f"{difference:+.3f} ({100 * difference / picoseconds(ss[name]):+.2f} %, bound {bound:.2f})")
    rows.append(["ss_moved - ss"] + change)
    return "clkinv_1, slew 0.1224745 ns, load 9.758063 fF, 25 C, 1.8 V, times in ps\n\n" + table(["models"] + CELL_MEASURES, rows)


def case3(results):
    rows = []
    for cell in ["a2bb2o_1", "clkinv_8"]:
        for family in ["mc", "mc_shared"]:
            full = results[f"case3_{cell}_{family}"]
            frozen = results[f"case3_{cell}_{family}_activecd_frozen"]
            for name in ["cell_fall", "cell_rise"]:
                full_values = column(full, name, picoseconds)
                frozen_values = column(frozen, name, picoseconds)
                full_sigma, frozen_sigma = sigma(full_values), sigma(frozen_values)
                rows.append([cell, family, name, f"{statistics.mean(full_values):.2f}", f"{full_sigma:.3f}",
                             f"{frozen_sigma:.3f}", f"{100 * (1 - frozen_sigma / full_sigma):.1f}",
                             f"{100 * (1 - (frozen_sigma / full_sigma) ** 2):.1f}",
                             f"{correlation(full_values, frozen_values):.3f}"])
    return "100 samples, times in ps, share lost as sigma and as variance\n\n" + table(
        ["cell", "models", "measure", "mean", "sigma full", "sigma activecd frozen", "sigma lost %", "variance lost %",
         "corr full to frozen"], rows)


def case4(results):
    states = results["case4_o311ai_2"]
    rows = [[marker.removeprefix("state ")] + [f"{picoseconds(values[name]):.3f}" for name in CELL_MEASURES]
            for marker, values in states.items()]
    falls = column(states, "cell_fall")
    rises = column(states, "cell_rise")
    rows.append(["slowest / fastest", f"{max(falls) / min(falls):.3f}", "",
                 f"{max(rises) / min(rises):.3f}", ""])
    return "o311ai_2, B1 = 1, C1 edge, slew 0.122474 ns, load 6.419012 fF, tt 25 C 1.8 V, times in ps\n\n" + table(
        ["A1 A2 A3"] + CELL_MEASURES, rows)


def case6(results):
    rows = []
    for measure, name, transform, unit in [("id", "drain_current", lambda value: math.log(-value), "ln Id"),
                                           ("vt", "threshold", lambda value: 1e3 * value, "Vt mV")]:
        base = column(results[f"case6_nfet_{measure}_mc"], name, transform)
        base_sigma = sigma(base)
        rows.append([unit, "mc", f"{base_sigma:.5g}", "", "", ""])
        for variant in ["mc_unrelated_draw", "mc_unrelated_used"]:
            other = column(results[f"case6_nfet_{measure}_{variant}"], name, transform)
            other_sigma = sigma(other)
            changed = sum(1 for first, second in zip(base, other) if first != second)
            rows.append([unit, variant, f"{other_sigma:.5g}", f"{100 * (other_sigma / base_sigma - 1):+.2f}",
                         f"{changed} of {len(base)}", f"{correlation(base, other):.3f}"])
    text = "nfet_01v8 W 10 um L 0.25 um, 200 samples\n\n" + table(
        ["measure", "models", "sigma", "change of sigma %", "samples changed", "corr to mc"], rows)

    subset = results["case6_nfet_id_mc"]
    kit = results["case6_nfet_id_kit_mc"]
    rows = [[seed, f"{1e3 * subset[f'sample {seed}']['drain_current']:.6f}",
             f"{1e3 * kit[f'sample {seed}']['drain_current']:.6f}"] for seed in range(1, 4)]
    text += "\n\nSame seed in the subset and in the kit's full mc section, Id in mA\n\n" + table(
        ["seed", "subset", "full kit"], rows)
    return text


def kit_draws(results):
    draws = results["kit_draws_mc"]
    rows = [[name] + [f"{draws[f'sample {seed}'][name]:.6g}" for seed in range(1, 6)] for name in KIT_DRAWS]
    text = "Kit parameters read by probe sources in the mc subset\n\n" + table(
        ["parameter"] + [f"seed {seed}" for seed in range(1, 6)], rows)
    long_threshold = column(results["kit_nfet_long_vt_mc"], "threshold", lambda value: 1e3 * value)
    short_threshold = column(results["case6_nfet_vt_mc"], "threshold", lambda value: 1e3 * value)
    rows = [["10 / 10", len(long_threshold), f"{statistics.mean(long_threshold):.2f}", f"{sigma(long_threshold):.4f}"],
            ["10 / 0.25", len(short_threshold), f"{statistics.mean(short_threshold):.2f}", f"{sigma(short_threshold):.4f}"]]
    return text + "\n\nnfet_01v8 constant-current threshold in the mc subset, mV\n\n" + table(
        ["W / L (um)", "samples", "mean", "sigma"], rows)


def main():
    parser = argparse.ArgumentParser(description="Runs the second review cases.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("prefixes", nargs="*", help="run only the jobs whose names start with these")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    LOGS.mkdir(parents=True, exist_ok=True)
    SAMPLES.mkdir(parents=True, exist_ok=True)
    listed = jobs()
    if arguments.prefixes:
        listed = [job for job in listed if job.name.startswith(tuple(arguments.prefixes))]
        if not listed:
            parser.error(f"no job starts with {', '.join(arguments.prefixes)}")
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job.name: pool.submit(run, job) for job in listed}
        for name, future in futures.items():
            try:
                results[name] = future.result()
                print(f"done {name}", flush=True)
            except RunFailed as failure:
                failures.append(str(failure))
                print(f"FAILED {failure}", flush=True)

    sections = []
    for title, summary, prefixes in [("Kit draws", kit_draws, ("kit_", "case6_nfet_vt_mc")),
                                     ("Case 1", case1, ("case1",)), ("Case 2", case2, ("case2",)),
                                     ("Case 3", case3, ("case3",)), ("Case 4", case4, ("case4",)),
                                     ("Case 6", case6, ("case6",))]:
        needed = [job.name for job in jobs() if job.name.startswith(prefixes)]
        if all(name in results for name in needed):
            sections.append(f"## {title}\n\n{summary(results)}\n")
        else:
            sections.append(f"## {title}\n\nNot summarised, a run failed or was not selected.\n")
    text = "\n".join(sections)
    (RESULTS / "summary.md").write_text(text)
    print(text)
    if failures:
        print("\n".join(failures), file=sys.stderr)
        sys.exit(1)

    # We write the committed report only after a full run without a failure, so that it never
    # holds a section that was not summarised.
    if not arguments.prefixes:
        command = " ".join(["python3", "run.py"] + sys.argv[1:])
        header = (f"# Second review cases\n\nGenerated by `python3 models.py && {command}` in `tests/cases/review2`, "
                  "after `upkeep-sigma subsets`. Each sample and log is in `build/review2`.\n\n")
        REPORT.write_text(header + text)
        print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
