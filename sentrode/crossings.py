import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    passives: str
    temp: float
    vddh: float
    vdd: float
    reason: str


# the corners of the specification's ranges that no signoff corner pairs
CROSSINGS = (
    Crossing("ss_85C_3v0", "ss", "wcs", 85, 3.0, 1.08, "slow MOS hot at the lowest VDDH"),
    Crossing("ff_85C_3v0", "ff", "bcs", 85, 3.0, 1.08, "fast MOS hot at the lowest supplies"),
    Crossing("sf_m20C_3v6", "sf", "typ", -20, 3.6, 1.08, "level shifters' worst case"),
    Crossing("fs_m20C_3v6", "fs", "typ", -20, 3.6, 1.08, "the opposite skew"),
    Crossing("ss_m20C_3v0_bcs", "ss", "bcs", -20, 3.0, 1.08, "slow MOS with fast passives"),
    Crossing("ff_85C_3v6_wcs", "ff", "wcs", 85, 3.6, 1.32, "fast MOS with slow passives"),
)


@dataclass(frozen=True)
class Figure:
    name: str
    low: float = -math.inf
    high: float = math.inf
    unit: str = ""
    target: str = ""


# each block's shortest bench and the figures that show it works
BENCHES = {
    "bias": ("benches/blocks/bias.sp", (
        Figure("vset_mv", unit="mV"),
        Figure("ib_dac_error_pct", unit="%"),
        Figure("own_current_ua", high=15, unit="uA", target="bias budget"),
        Figure("startup_vset_us", unit="us"),
    )),
    "dac": ("benches/blocks/dac.sp", (
        Figure("lsb_na", unit="nA"),
        Figure("full_scale_error_pct", unit="%"),
        Figure("dnl_mid_lsb", unit="LSB"),
        Figure("supply_ua", unit="uA"),
    )),
    "opamp": ("benches/blocks/opamp.sp", (
        Figure("dc_gain_db", low=70, unit="dB", target="open-loop gain"),
        Figure("pm_unity_deg", unit="deg"),
        Figure("idd_ua", high=50, unit="uA", target="main op-amp budget"),
    )),
    "levelshift": ("benches/blocks/levelshift.sp", (
        Figure("t_rise_ns", high=50, unit="ns", target="switching time"),
        Figure("t_fall_ns", high=50, unit="ns", target="switching time"),
        Figure("t_force_ns", high=50, unit="ns", target="switching time"),
        Figure("powerup_max_v", unit="V"),
    )),
    "trim_levelshift": ("benches/blocks/trim_levelshift.sp", (
        Figure("t_rise_ns", high=50, unit="ns", target="switching time"),
        Figure("t_fall_ns", high=50, unit="ns", target="switching time"),
        Figure("swing_pct", low=99, unit="%", target="full swing"),
        Figure("i_static_na", high=1, unit="nA", target="no static current"),
        Figure("below_vss_v", unit="V"),
    )),
    "hbridge": ("benches/blocks/hbridge.sp", (
        Figure("r_on_high_ohm", high=60, unit="Ohm", target="switch resistance"),
        Figure("r_on_low_ohm", high=60, unit="Ohm", target="switch resistance"),
        Figure("i_sink_min_ma", unit="mA"),
        Figure("gap_ns", high=0, unit="ns", target="sink never without a path"),
        Figure("overlap_ns", high=0, unit="ns", target="short and high side never together"),
        Figure("e_ret_max_v", unit="V"),
    )),
    "output": ("benches/output.sp", (
        Figure("rout_mohm", low=1, unit="MOhm", target="rout row"),
        Figure("droop_pct", high=1, unit="%", target="compliance row"),
        Figure("fs_error_pct", unit="%"),
    )),
    "loop": ("benches/loop.sp", (
        Figure("pm_code1_deg", low=50, unit="deg", target="margin row"),
        Figure("pm_code255_deg", low=50, unit="deg", target="margin row"),
        Figure("replica_pm_code1_deg", low=50, unit="deg", target="margin row"),
        Figure("replica_pm_code255_deg", low=50, unit="deg", target="margin row"),
    )),
}

SECTIONS = {
    "cornermoshv.lib": "mos_{mos}",
    "cornermoslv.lib": "mos_{mos}",
    "cornerres.lib": "res_{passives}",
    "cornercap.lib": "cap_{passives}",
    "cornerhbt.lib": "hbt_{passives}",
    "cornerdio.lib": "dio_{diode}",
}

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.I)


def supply_names(text):
    """(HV name, LV name) of the deck's supply parameters: block benches call them vddh and vdd."""
    params = " ".join(re.findall(r"(?im)^\.param\s+(.*)$", text))
    names = set(re.findall(r"(\w+)\s*=", params))
    if "vddh" in names:
        return "vddh", "vdd"
    if {"vdd", "vddl"} <= names:
        return "vdd", "vddl"
    raise ValueError("no supply parameters (vddh and vdd, or vdd and vddl) in the deck")


def rewrite(text, deck_folder, crossing):
    """The deck at one crossing: its model sections, temperature, supplies and include paths."""
    values = {"mos": crossing.mos, "passives": crossing.passives,
              "diode": {"typ": "tt", "wcs": "ss", "bcs": "ff"}[crossing.passives]}
    high, low = supply_names(text)
    supplies = {high: crossing.vddh, low: crossing.vdd}
    lines, libraries = [], 0
    for line in text.splitlines():
        library = re.match(r"(?i)^\.lib\s+(\S+)\s+(\S+)\s*$", line)
        include = re.match(r"(?i)^(\.include|\.inc)\s+(\S+)\s*$", line)
        if library:
            section = SECTIONS.get(Path(library[1]).name.lower())
            if section is None:
                raise ValueError(f"unknown model library {library[1]}")
            if "mismatch" in library[2].lower():
                raise ValueError("a mismatch deck has no place at a crossing")
            line = f".lib {library[1]} {section.format(**values)}"
            libraries += 1
        elif include and not Path(include[2]).is_absolute():
            line = f"{include[1]} {(deck_folder / include[2]).resolve()}"
        elif re.match(r"(?i)^\.temp\b", line):
            continue
        elif re.match(r"(?i)^\.param\b", line):
            for name, value in supplies.items():
                line = re.sub(rf"\b{name}\s*=\s*[^\s]+", f"{name}={value}", line)
        lines.append(line)
    if libraries == 0:
        raise ValueError("the deck names no model library")
    lines.insert(1, f".temp {crossing.temp}")
    return "\n".join(lines) + "\n"


def figures(log):
    """First value printed under each name; ngspice's meas lines carry more words after it."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() not in found:
            found[match[1].lower()] = float(match[2])
    return found


def judge(bench, printed, failure):
    """{figure name: (value or None, verdict)} for one bench at one crossing."""
    result = {}
    for figure in BENCHES[bench][1]:
        value = printed.get(figure.name)
        if failure:
            verdict = "did not run"
        elif value is None or not math.isfinite(value):
            verdict = "missing"
        elif figure.low <= value <= figure.high:
            verdict = "met" if figure.target else ""
        else:
            verdict = "miss"
        result[figure.name] = (value, verdict)
    return result


def run(bench, crossing, folder):
    deck_path = ROOT / BENCHES[bench][0]
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        return {}, f"no {kit}"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    try:
        (folder / "run.sp").write_text(rewrite(deck_path.read_text(), deck_path.parent, crossing))
    except (OSError, ValueError) as error:
        return {}, str(error)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, errors="replace")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        return figures(log), f"ngspice exit {done.returncode}"
    if re.search(r"(?i)timestep too small|fatal error|simulation interrupted", log):
        return figures(log), "simulation stopped"
    return figures(log), ""


def table(results):
    """reStructuredText of every bench and crossing, one row a figure."""
    names = [crossing.name for crossing in CROSSINGS]
    header = ["bench", "figure", "target"] + names
    rows = []
    for bench, (_, wanted) in BENCHES.items():
        for figure in wanted:
            if figure.target:
                bound = []
                if figure.low > -math.inf:
                    bound.append(f">= {figure.low:g}")
                if figure.high < math.inf:
                    bound.append(f"<= {figure.high:g}")
                target = " ".join(bound) + f" {figure.unit}".rstrip()
            else:
                target = ""
            row = [bench, f"{figure.name} ({figure.unit})" if figure.unit else figure.name, target]
            for name in names:
                value, verdict = results[bench][name][figure.name]
                text = "" if value is None else f"{value:.4g}"
                if verdict in ("miss", "missing", "did not run"):
                    text = f"{text} {verdict}".strip()
                row.append(text)
            rows.append(row)
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append("   * - " + (row[0] or " "))
        out.extend("     - " + (cell or " ") for cell in row[1:])
    return "\n".join(out) + "\n"


def document(results, failures, commit):
    crossings = "\n".join(
        f"   * - {c.name}\n     - {c.mos}\n     - {c.passives}\n     - {c.temp:g}\n     - {c.vddh:g}\n     - {c.vdd:g}\n     - {c.reason}"
        for c in CROSSINGS)
    stopped = "\n".join(f"- {bench} at {name}: {reason}" for (bench, name), reason in sorted(failures.items()))
    misses = sum(1 for bench in results.values() for by_crossing in bench.values()
                 for _, verdict in by_crossing.values() if verdict in ("miss", "missing", "did not run"))
    return f"""..
   Generated by `make crossings` (sentrode/crossings.py). Do not edit by hand.

Crossings
=========

Each block's shortest testbench was run once at the crossings of the
specification's ranges that the three signoff corners do not pair. The blocks
are schematic netlists with their estimated wire loads, built from commit
{commit}. A figure marked "miss" is outside the target in the third column,
which comes from the plan's block budgets or, for the output and loop benches,
from the specification's rows. Figures without a target are printed for
reference.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - passives
     - temperature (C)
     - VDDH (V)
     - VDD (V)
     - why
{crossings}

{table(results)}
Misses and runs that stopped: {misses}.

{stopped or "Every run finished."}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the block testbenches at the crossings of the ranges")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/crossings")
    args = parser.parse_args(argv)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "xschem", "benches"], cwd=ROOT).returncode:
        commit += " with uncommitted changes"
    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run(job[0], job[1], ROOT / args.folder / job[1].name / job[0]), jobs))

    results = {bench: {} for bench in BENCHES}
    failures = {}
    for (bench, crossing), (printed, failure) in zip(jobs, done):
        results[bench][crossing.name] = judge(bench, printed, failure)
        if failure:
            failures[(bench, crossing.name)] = failure
        print(f"{bench} {crossing.name}: " + (failure or "finished"))
    Path(ROOT / args.output).write_text(document(results, failures, commit))
    print(f"wrote {args.output}")
    unmet = any(verdict in ("miss", "missing", "did not run")
                for bench in results.values() for by_crossing in bench.values()
                for _, verdict in by_crossing.values())
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())
