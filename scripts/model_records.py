#!/usr/bin/env python3
"""Long records of the real-number model: f0 against code, a trim over mismatch, THD against amplitude and
f0 against temperature, each written as a CSV file into build/records/.

The parameters come from runs of the model bench that make model-corners and make model-blocks leave in
build/records/."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model  # noqa: E402
import model_measure  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError  # noqa: E402

RECORDS = ROOT / "build" / "records"
WORK = RECORDS / "work"
JOBS = int(os.environ.get("MODEL_RECORD_JOBS", "2"))
CORNERS = ("tt", "slow", "fast")
SAMPLES = 1000
SEED = 1
THD_FREQUENCY = 200.0
THD_PERIODS = 2
THD_RECORD = 25e-3
THD_SHARES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1)
THD_PEAK = 500e-9
TEMPERATURES = (0, 10, 20, 27, 30, 40, 50, 60, 70)
WINDOW = (950.0, 1050.0)


class RecordError(Exception):
    """A record that cannot be made from what the runs left."""


def corners():
    """Supply, ibias scale and temperature of each corner, from the configuration and the files it includes."""
    configuration = tomllib.loads((ROOT / "signoff" / "gatlog.toml").read_text())
    included = tomllib.loads((ROOT / configuration["include"]).read_text())
    found = {}
    for corner in configuration.get("corner", []) + included.get("corner", []):
        found[corner["name"]] = (corner["vdd"], corner["params"]["ibias_scale"], corner["temp"])
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise RecordError(f"signoff/gatlog.toml has no corner {missing}")
    return found


def corner_parameters(name):
    path = RECORDS / "corners" / "spec" / "model" / name / "model_parameters.svh"
    if not path.exists():
        raise RecordError(f"{path} is missing: run make model-corners first")
    return model_measure.read_overrides(path.read_text())


def sample_figures(text, names):
    """Figures printed as "name = number" in a command log, for the given names; each exactly once."""
    figures = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        if name in names:
            if name in figures:
                raise RecordError(f"{name} printed twice")
            figures[name] = float(number)
    return figures


def block_samples(folder, names):
    """The parameters of every sample of a model_blocks run, by sample number, and the samples that gave none."""
    samples, failed = {}, []
    runs = sorted((folder / "spec" / "model_blocks").glob("tt_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise RecordError(f"{folder} holds no model_blocks samples: run make model-blocks first")
    for run in runs:
        number = int(run.name.rsplit("_", 1)[1])
        log = run / "command.log"
        figures = sample_figures(log.read_text(errors="replace"), names) if log.exists() else {}
        if set(figures) == set(names) and all(math.isfinite(value) for value in figures.values()):
            samples[number] = figures
        else:
            failed.append(number)
    return samples, failed


def draws(samples, count, seed):
    """count parameter sets from a normal distribution with the mean and covariance of the samples."""
    names = sorted(next(iter(samples.values())))
    data = np.array([[figures[name] for name in names] for figures in samples.values()])
    if len(data) < 3:
        raise RecordError(f"{len(data)} samples give no spread")
    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(data.mean(axis=0), np.cov(data, rowvar=False), count, method="eigh")
    return [dict(zip(names, row)) for row in drawn]


def drift_fit(temperatures, f0_values, reference):
    """Relative change of the slope factor per kelvin that gives the filter's f0 against temperature at a
    fixed code, with iptat proportional to absolute temperature: n(T)/n(reference) = f0(reference)/f0(T)."""
    temperatures, f0_values = np.asarray(temperatures, float), np.asarray(f0_values, float)
    if reference not in temperatures or len(temperatures) < 2 or np.any(f0_values <= 0):
        raise RecordError("the drift fit needs positive f0 at two temperatures or more, the reference among them")
    ratio = f0_values[temperatures == reference][0] / f0_values - 1
    offset = temperatures - reference
    return float(offset @ ratio / (offset @ offset))


def write_csv(name, header, rows):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / name
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def parallel(jobs):
    """Run (function, arguments) pairs on JOBS threads; each result, or the error it raised."""
    def call(job):
        function, arguments = job
        try:
            return function(*arguments)
        except (BenchError, measure.MeasureError, OSError, ValueError) as error:
            return error
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(call, jobs))


def folder_for(name):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def trim_job(name, values, corner, arguments=(), keep=True):
    folder = folder_for(name)
    code, figures = model.model_trim(folder, values, corner, "model", arguments)
    if not keep:
        shutil.rmtree(folder)
    return code, figures["f0_hz"], figures["f0_bp_hz"], figures["f0_lp_hz"]


def thd_job(name, values, corner, amplitude):
    arguments = (f"+amplitude={amplitude:.9g}", f"+frequency={THD_FREQUENCY:g}", f"+record_time={THD_RECORD:g}")
    _, code, response = model.model_response(folder_for(name), values, corner, "model", arguments)
    return code, measure.measure_thd(response, "lp", THD_FREQUENCY, THD_PERIODS)["thd_pct"]


def report(label, result):
    if isinstance(result, Exception):
        print(f"{label}: failed: {result}")
        return False
    return True


def corner_settings():
    """Name, model parameters, plusargs and ibias scale of each corner."""
    for name, (vdd, scale, temperature) in corners().items():
        if name in CORNERS:
            yield name, corner_parameters(name), model.supplies(vdd, scale, temperature), scale


def record_codes():
    rows = []
    for name, values, supply, _ in corner_settings():
        results = parallel([(trim_job, (f"code_{name}_{code}", values, supply, (f"+code={code}",)))
                            for code in range(64)])
        for code, result in enumerate(results):
            if report(f"{name} code {code}", result):
                rows.append([name, code, *(f"{figure:.6g}" for figure in result[1:])])
            else:
                rows.append([name, code, "failed", "failed", "failed"])
    write_csv("model_f0_code.csv", ["corner", "code", "f0_hz", "f0_bp_hz", "f0_lp_hz"], rows)


def record_mismatch():
    names = [name for name in corner_parameters("tt") if name != "temperature"]
    samples, failed = block_samples(RECORDS / "blocks_mismatch", names)
    rows = [[number] + [f"{figures[name]:.9g}" for name in names] for number, figures in samples.items()]
    rows += [[number] + ["failed"] * len(names) for number in failed]
    write_csv("model_spreads.csv", ["sample"] + names, rows)
    data = np.array([[figures[name] for name in names] for figures in samples.values()])
    for name, column in zip(names, data.T):
        spread = column.std(ddof=1)
        print(f"{name}: mean {column.mean():.6g}, sigma {spread:.4g} ({100 * spread / abs(column.mean()):.3f} %)")
    if failed:
        print(f"block samples without every figure: {failed}")

    vdd, scale, temperature = corners()["tt"]
    supply = model.supplies(vdd, scale, temperature)
    drawn = draws(samples, SAMPLES, SEED)
    fixed = trim.fixed_code((ROOT / "benches" / "fixed_code.inc").read_text())
    results = parallel([(trim_job, (f"mismatch_{index}", {**values, "temperature": temperature}, supply, (), False))
                        for index, values in enumerate(drawn)])
    untrimmed = parallel([(trim_job, (f"mismatch_{index}_fixed", {**values, "temperature": temperature}, supply,
                                      (f"+code={fixed}",), False))
                          for index, values in enumerate(drawn)])
    rows, f0_values = [], []
    for index, (result, before) in enumerate(zip(results, untrimmed)):
        first = [index, result[0], f"{result[1]:.6g}"] if report(f"sample {index}", result) else [index, "failed", "failed"]
        last = [f"{before[1]:.6g}"] if report(f"sample {index} at code {fixed}", before) else ["failed"]
        rows.append(first + last)
        if first[1] != "failed":
            f0_values.append(result[1])
    write_csv("model_mismatch.csv", ["sample", "code", "f0_hz", "f0_untrimmed_hz"], rows)
    f0_values = np.array(f0_values)
    outside = np.count_nonzero((f0_values < WINDOW[0]) | (f0_values > WINDOW[1]))
    print(f"f0 over {len(f0_values)} of {SAMPLES} samples: mean {f0_values.mean():.2f} Hz, sigma "
          f"{f0_values.std(ddof=1):.2f} Hz ({100 * f0_values.std(ddof=1) / f0_values.mean():.3f} %), "
          f"{f0_values.min():.1f} to {f0_values.max():.1f} Hz, {outside} outside {WINDOW[0]:g} to {WINDOW[1]:g} Hz")


def record_thd():
    rows = []
    for name, values, supply, scale in corner_settings():
        amplitudes = [share * 1e-6 * scale for share in THD_SHARES] + [THD_PEAK]
        results = parallel([(thd_job, (f"thd_{name}_{index}", values, supply, amplitude))
                            for index, amplitude in enumerate(amplitudes)])
        for amplitude, result in zip(amplitudes, results):
            share = amplitude / (1e-6 * scale)
            if report(f"{name} {amplitude * 1e9:.0f} nA", result):
                rows.append([name, f"{amplitude * 1e9:.1f}", f"{share:.3f}", f"{result[1]:.4g}"])
            else:
                rows.append([name, f"{amplitude * 1e9:.1f}", f"{share:.3f}", "failed"])
    write_csv("model_thd.csv", ["corner", "peak_na", "share_of_full_scale", "thd_pct"], rows)


def record_temperature():
    folder = RECORDS / "blocks_temperature" / "spec" / "model_blocks"
    found = {}
    for run in folder.glob("tt*"):
        log = run / "command.log"
        figures = sample_figures(log.read_text(errors="replace"), ("f0_core_hz", "temperature")) if log.exists() else {}
        if len(figures) == 2:
            found[figures["temperature"]] = figures["f0_core_hz"]
    if len(found) < 2 or 27.0 not in found:
        raise RecordError(f"{folder} holds f0 at {sorted(found)} C: run make model-blocks first")
    temperatures = sorted(found)
    drift = drift_fit(temperatures, [found[temperature] for temperature in temperatures], 27.0)
    for temperature in temperatures:
        print(f"filter f0 at code {model.CORE_CODE}, {temperature:g} C: {found[temperature]:.2f} Hz")
    print(f"slope_factor_drift = {drift:.4g} per K")

    vdd, scale, temperature = corners()["tt"]
    values = {**corner_parameters("tt"), "slope_factor_drift": drift}
    supply = model.supplies(vdd, scale, temperature)
    results = parallel([(trim_job, (f"temperature_{moved}", values, supply, (f"+temperature={moved}",)))
                        for moved in TEMPERATURES])
    rows = []
    for moved, result in zip(TEMPERATURES, results):
        if report(f"{moved} C", result):
            rows.append([moved, result[0], f"{result[1]:.6g}", f"{result[2]:.6g}", f"{result[3]:.6g}"])
        else:
            rows.append([moved, "failed", "failed", "failed", "failed"])
    write_csv("model_temperature.csv", ["temperature_c", "code", "f0_hz", "f0_bp_hz", "f0_lp_hz"], rows)


RECORDS_BY_NAME = {"codes": record_codes, "mismatch": record_mismatch, "thd": record_thd,
                   "temperature": record_temperature}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS_BY_NAME) + ["all"])
    arguments = parser.parse_args(argv)
    chosen = sorted(RECORDS_BY_NAME) if "all" in arguments.records else arguments.records
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    print(f"commit {commit.stdout.strip() or 'unknown'}")
    status = 0
    for name in chosen:
        print(f"== {name}")
        try:
            RECORDS_BY_NAME[name]()
        except (RecordError, model_measure.MeasureError, OSError, KeyError) as error:
            print(f"{name}: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
