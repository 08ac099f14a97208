import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from sentrode.model_bench import need, simulate
from sentrode.table import MeasureError, report

TARGET = 2.55e-3
CODES = tuple(range(-32, 32))
NODESET = Path(__file__).resolve().parent.parent / "benches" / "trim_nodeset.inc"

# the test procedure's trim point (temperature, VDDH, VDD) and the extremes the held code is run at
POINT = (27, 3.3, 1.2)
EXTREMES = {"cold": (-20, 3.0), "hot": (85, 3.6)}

# microseconds: the first code starts from the operating point, the others settle from one step;
# at each extreme VDDH moves from the trim point's in RAMP and settles for SETTLE
FIRST, HOLD, EDGE = 2.0, 3.0, 0.005
RAMP, SETTLE = 1.0, 3.0

# nets that follow the trim code, left out of the initial guesses
TRIM_NETS = re.compile(r"^(trim\d\w*|xbias\.(ton|toff|tl)\d)$")


def bits(code):
    """TRIM[5:0] of a code in two's complement, bit 0 first."""
    if not -32 <= code <= 31:
        raise MeasureError(f"trim code {code} is outside -32 to 31")
    return [(code & 63) >> bit & 1 for bit in range(6)]


def ends():
    """End of each code's hold in the ramp, in microseconds, in the order of CODES."""
    return [FIRST + HOLD * index for index in range(len(CODES))]


def pwl(bit, level):
    """Corners of one trim bit's source through the rising ramp."""
    starts = [0.0] + ends()[:-1]
    previous = bits(CODES[0])[bit]
    points = [(0.0, previous)]
    for code, start in zip(CODES[1:], starts[1:]):
        now = bits(code)[bit]
        if now != previous:
            points += [(start, previous), (start + EDGE, now)]
            previous = now
    return " ".join(f"{time:.3f}u {level * value:g}" for time, value in points)


def deck(nodeset=""):
    temp, vddh, vdd = POINT
    (cold_temp, cold_vddh), (hot_temp, hot_vddh) = EXTREMES["cold"], EXTREMES["hot"]
    holds = ends()
    zero = holds[CODES.index(0)]

    sources = []
    for bit in range(6):
        sources += [f"vtrim{bit} trim{bit}_ramp 0 pwl({pwl(bit, vdd)})",
                    f"vheld{bit} trim{bit}_held trim{bit}_ramp 0",
                    f"rtrim{bit} trim{bit}_held trim{bit} 1k"]
    held = "".join(f"let level = {vdd}*(floor(u/{2 ** bit}) - 2*floor(u/{2 ** (bit + 1)}))\n"
                   f"alter @vtrim{bit}[pwl] = [ 0 0 {RAMP:g}u 0 ]\n"
                   f"alter vheld{bit} dc = $&level\n" for bit in range(6))
    codes = "".join(f"rcode{bit} vdd code{bit} 1k\n" for bit in range(8))

    return f"""* the bench sets temperature and supplies; the corner gives process, passives and the mismatch seed
vddh vddh 0 pwl(0 {vddh} {RAMP:g}u {vddh})
vbias vddh vddh_bias 0
vdd vdd 0 {vdd}
iref vddh iref 5u
ren vdd en 1k
rpower vddh pwr_ok 1k
{codes}{chr(10).join(sources)}
xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh_bias 0 trim0 trim1 trim2 trim3 trim4 trim5 sentrode_bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac enh vdac vdd vddh 0 sentrode_dac
xcore vdac sink vset ib_main ib_servo enh 0 vddh 0 sentrode_core
vsink sink 0 1.5
{nodeset}
.control
option temp={temp}

* initial guesses for benches/trim_nodeset.inc
op
print all > trim_nodes.txt

* Codes -32 to +31 rise in one transient with a hold each, at reltol 2e-3 and trtol 20. Against an
* operating point at every code the samples agreed within 0.003 % of full scale at tt, and a hold of
* 2 us left 0.03 %, since a leg's drain swings from VDDH to the DAC side and the kick takes 2 us to settle.
option reltol=2e-3 trtol=20
save i(vsink) i(vddh) i(vbias) i(vdd)
tran 20n {holds[-1]:.3f}u 0 0.25u
let isink = -i(vsink)
let supply = -i(vddh) - i(vdd)
let bias = i(vbias)
let current = vector(64)
let k = 0
let stop = {FIRST - HOLD:g}u
while k < 64
  let stop = stop + {HOLD:g}u
  let sample = -1
  meas tran sample find isink at=$&stop
  if sample lt 0
    echo "error: no sample of trim step $&k"
  end
  let current[k] = sample
  echo "ramp_$&k = $&sample"
  let k = k + 1
end
meas tran supply_zero find supply at={zero:.3f}u
meas tran supply_top find supply at={holds[-1]:.3f}u
meas tran bias_zero find bias at={zero:.3f}u
meas tran bias_top find bias at={holds[-1]:.3f}u
echo "ramp_supply_zero = $&supply_zero"
echo "ramp_supply_top = $&supply_top"
echo "ramp_bias_zero = $&bias_zero"
echo "ramp_bias_top = $&bias_top"

* the code nearest the target, held from here on
let miss = abs(current - {TARGET:g})
let best = 0
let k = 1
while k < 64
  if miss[k] lt miss[best]
    let best = k
  end
  let k = k + 1
end
echo "best_index = $&best"
let u = best + 32 - 64*floor((best + 32)/64)
{held}option reltol=1e-4 trtol=7

op
let point = -i(vsink)
echo "point_current = $&point"

* An operating point at -20 C and 3.0 V found no solution from the initial guesses, so each
* extreme starts at its temperature and the trim point's VDDH, which then moves in a transient.
option temp={hot_temp}
alter @vddh[pwl] = [ 0 {vddh} {RAMP:g}u {hot_vddh} ]
tran 20n {RAMP + SETTLE:g}u 0 0.25u
let settled = -i(vsink)
let hot = settled[length(settled) - 1]
echo "hot_current = $&hot"

option temp={cold_temp}
alter @vddh[pwl] = [ 0 {vddh} {RAMP:g}u {cold_vddh} ]
tran 20n {RAMP + SETTLE:g}u 0 0.25u
let settled = -i(vsink)
let cold = settled[length(settled) - 1]
echo "cold_current = $&cold"
.endc
"""


def ramp(found):
    """Full-scale currents of the 64 codes, in the order of CODES."""
    current = np.array([need(found, "trim", f"ramp_{index}") for index in range(len(CODES))])
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasureError("trim: a code of the ramp has no full-scale current")
    return current


def steps(current):
    """Range, steps and the codes that do not rise, in % of the code-0 full scale."""
    current = np.asarray(current, dtype=float)
    if current.shape != (len(CODES),):
        raise MeasureError(f"trim: {current.size} currents for {len(CODES)} codes")
    zero = current[CODES.index(0)]
    rise = np.diff(current) / zero * 100
    return {
        "range_low_pct": (current[0] / zero - 1) * 100,
        "range_high_pct": (current[-1] / zero - 1) * 100,
        "step_min_pct": float(rise.min()),
        "step_max_pct": float(rise.max()),
        "nonrising_steps": float(np.sum(rise <= 0)),
    }


def nearest(current, target=TARGET):
    """Code whose full scale is nearest the target; the lower code on a tie."""
    current = np.asarray(current, dtype=float)
    if current.shape != (len(CODES),):
        raise MeasureError(f"trim: {current.size} currents for {len(CODES)} codes")
    return CODES[int(np.argmin(np.abs(current - target)))]


def drift(point, extremes):
    """Signed change at each extreme against the trim point in %, and the one of largest size."""
    if point <= 0:
        raise MeasureError("trim: no full-scale current at the trim point")
    if not extremes:
        raise MeasureError("trim: no extreme was run")
    changes = {name: (value / point - 1) * 100 for name, value in extremes.items()}
    return changes, max(changes.values(), key=abs)


def supply(zero, top, bias_zero, bias_top):
    """Supply added at trim +31 against the untrimmed circuit, in uA: the untrimmed circuit draws
    trim 0's supply less what trim 0 steers into the bias's dump, which trim +31 leaves empty."""
    dump = bias_zero - bias_top
    if dump < 0:
        raise MeasureError("trim: the bias draws more at trim +31 than at trim 0")
    return (top - zero + dump) * 1e6, dump * 1e6


def figures(found):
    current = ramp(found)
    result = steps(current)
    best = nearest(current)
    index = int(need(found, "trim", "best_index"))
    if not 0 <= index < len(CODES) or CODES[index] != best:
        raise MeasureError(f"trim: the deck held index {index}, the code nearest the target is {best}")
    point = need(found, "trim", "point_current")
    changes, worst = drift(point, {name: need(found, "trim", f"{name}_current") for name in EXTREMES})
    zero, top = (need(found, "trim", f"ramp_supply_{name}") for name in ("zero", "top"))
    added, dump = supply(zero, top, *(need(found, "trim", f"ramp_bias_{name}") for name in ("zero", "top")))
    result.update({
        "best_code": float(best),
        "residual_pct": (point / TARGET - 1) * 100,
        "drift_pct": worst,
        **{f"drift_{name}_pct": value for name, value in changes.items()},
        "supply_zero_ua": zero * 1e6,
        "supply_top_ua": top * 1e6,
        "dump_zero_ua": dump,
        "supply_added_ua": added,
        "fs_zero_ma": current[CODES.index(0)] * 1e3,
    })
    return result


def guesses(table):
    """.nodeset lines from the bench's printed operating point: node voltages only, none that the code moves."""
    lines = []
    for match in re.finditer(r"(?m)^([a-z_][\w.]*)\s*=\s*(\S+)\s*$", table):
        name = match[1]
        if name.startswith("n.") or "#" in name or TRIM_NETS.match(name):
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unreadable value {match[2]} of {name}") from None
        lines.append(f".nodeset v({name})={value:.4g}")
    if not lines:
        raise MeasureError("no node voltages in the operating point")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim bench; with --nodeset, write its initial guesses from a run")
    parser.add_argument("--nodeset", metavar="NODES", help="trim_nodes.txt of a typical run")
    args = parser.parse_args(argv)
    try:
        if args.nodeset:
            path = Path(args.nodeset)
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            NODESET.write_text(f"* generated by python3 -m sentrode.trim --nodeset from a run at {path.parent.name}\n"
                               "* initial guesses of the trim bench: only the time to a solution depends on them\n"
                               + guesses(path.read_text()))
            return 0
        nodeset = NODESET.read_text() if NODESET.is_file() else ""
        report(figures(simulate(Path(os.environ["SIGNOFF_DIR"]), "trim", deck(nodeset))))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
