import os
import re
import subprocess
import sys
from pathlib import Path

from sentrode.table import MeasureError, report

CORE_NETLIST = Path("build/netlist/sentrode_core.spice").resolve()
CODE_PINS = " ".join(f"code{bit}" for bit in range(8))


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def joiners(netlist, cells):
    """The levels above the configured cells, with every subcircuit that the cells' netlist already defines left out."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    defined = subcircuit_names(Path(cells).read_text())
    kept, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            skipping = words[1].lower() in defined
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False
    text = "\n".join(kept) + "\n"
    if "sentrode_core" not in subcircuit_names(text) | defined:
        raise MeasureError(f"{path}: no subcircuit sentrode_core")
    return text


def simulate(folder, name, body):
    """Run one deck under the corner's header, the configured cells and the levels above them; return its 'name = value' lines."""
    deck = folder / f"{name}.sp"
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    levels = folder / "levels.spice"
    if not levels.is_file():
        levels.write_text(joiners(CORE_NETLIST, netlist))
    deck.write_text(f"* model bench: {name}\n.include {header}\n.include {netlist}\n.include {levels}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*(error|.*simulation\(s\) aborted|.*timestep too small)", log):
        raise MeasureError(f"{name}: ngspice failed, see {folder / name}.log")
    return values(log, name)


def values(log, name):
    found = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise MeasureError(f"{name}: unreadable value {match[2]} of {match[1]}") from None
    return found


def need(found, name, key):
    if key not in found:
        raise MeasureError(f"{name}: no value of {key}")
    return found[key]


SUPPLIES = """vddh vddh 0 {vdd}
vlogic vdd 0 {vddl}
"""

TRANSISTORS = SUPPLIES + """iref 0 iref 5u
ven en 0 {vddl}
vpower pwr_ok 0 {vdd}
vcode code 0 {vddl}
""" + "".join(f"rcode{bit} code code{bit} 1k\n" for bit in range(8)) + """vtrim trim 0 0
""" + "".join(f"rtrim{bit} trim trim{bit} 1k\n" for bit in range(6)) + """xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh 0 trim0 trim1 trim2 trim3 trim4 trim5 sentrode_bias
xdac """ + CODE_PINS + """ ib_dac enh vdac vdd vddh 0 sentrode_dac
xcore vdac sink vset ib_main ib_servo enh 0 vddh 0 sentrode_core
vsink sink 0 1.5
.nodeset v(vdac)=1.2 v(xcore.x)=0.08 v(xcore.y)=0.08
.control
dc vsink 1.0 2.0 0.5
let current = -i(vsink)
let i_fs = current[1]
let rout = (1.0) / (current[2] - current[0])
let v_dac = v(vdac)[1]
print i_fs rout v_dac
.endc
"""

# full scale at one trim code, each TRIM pin through 1 kOhm from its own level
TRIMMED = SUPPLIES + """iref 0 iref 5u
ven en 0 {vddl}
vpower pwr_ok 0 {vdd}
vcode code 0 {vddl}
""" + "".join(f"rcode{bit} code code{bit} 1k\n" for bit in range(8)) + "".join(
    f"vtrim{bit} trim_level{bit} 0 {{trim{bit}}}\nrtrim{bit} trim_level{bit} trim{bit} 1k\n" for bit in range(6)) + """xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh 0 trim0 trim1 trim2 trim3 trim4 trim5 sentrode_bias
xdac """ + CODE_PINS + """ ib_dac enh vdac vdd vddh 0 sentrode_dac
xcore vdac sink vset ib_main ib_servo enh 0 vddh 0 sentrode_core
vsink sink 0 1.5
.nodeset v(vdac)=1.2 v(xcore.x)=0.08 v(xcore.y)=0.08
.control
op
let i_trimmed = -i(vsink)
print i_trimmed
.endc
"""

UNIT = SUPPLIES + """iib ib 0 5u
venable enh 0 {vdd}
vone code0 0 {vddl}
""" + "".join(f"vzero{bit} code{bit} 0 0\n" for bit in range(1, 8)) + """xdac """ + CODE_PINS + """ ib enh out vdd vddh 0 sentrode_dac
vout out 0 1.0
.control
op
let i_unit = abs(i(vout))
print i_unit
.endc
"""

# MRC and M2 are held off, so each source carries its own branch of the array
RATIO = SUPPLIES + """vgate vdac 0 {v_dac}
vx x 0 80m
vy y 0 80m
vsink sink 0 1.5
vmain vg2 0 0
vservo vgrc 0 0
xout sink vg2 x vdac vgrc y 0 vddh sentrode_outstage
.control
op
let ratio = i(vx) / i(vy)
print ratio
.endc
"""

MODEL = SUPPLIES + """.model sink_model sentrode_sink i_unit={i_unit} ratio={ratio} rout={rout} trim={trim} trim_step={trim_step}
vcode code 0 {vddl}
nsink sink 0 code code code code code code code code sink_model
vsink sink 0 1.5
.control
pre_osdi {osdi}
op
let i_model = -i(vsink)
print i_model
.endc
"""


def trim_levels(code):
    """Level of each TRIM pin for a code in two's complement, TRIM5 the sign."""
    if not -32 <= code <= 31:
        raise MeasureError(f"trim code {code} is outside -32 to 31")
    return {f"trim{bit}": ("{vddl}" if (code & 63) >> bit & 1 else "0") for bit in range(6)}


def trimmed(folder, code):
    """Full scale of the transistors at one trim code."""
    levels = trim_levels(code)
    name = f"trim{code:+d}".replace("+", "plus").replace("-", "minus")
    return need(simulate(folder, name, TRIMMED.format(**levels, vdd="{vdd}", vddl="{vddl}")), name, "i_trimmed")


def model_current(folder, name, osdi, i_unit, ratio, rout, trim, trim_step):
    body = MODEL.format(i_unit=f"{i_unit:.6e}", ratio=f"{ratio:.6g}", rout=f"{abs(rout):.6e}", trim=trim,
                        trim_step=f"{trim_step:.6e}", osdi=osdi, vdd="{vdd}", vddl="{vddl}")
    return need(simulate(folder, name, body), name, "i_model")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    osdi = Path("build/model/sentrode_sink.osdi").resolve()
    try:
        if not osdi.is_file():
            raise MeasureError(f"{osdi}: the compiled model is missing")
        whole = simulate(folder, "transistors", TRANSISTORS)
        i_fs, rout, v_dac = (need(whole, "transistors", key) for key in ("i_fs", "rout", "v_dac"))
        i_unit = need(simulate(folder, "unit", UNIT), "unit", "i_unit")
        ratio = need(simulate(folder, "ratio", RATIO.replace("{v_dac}", f"{v_dac:.6g}")), "ratio", "ratio")
        if i_fs <= 0:
            raise MeasureError("no full-scale current in the transistors")

        # the trim bench's mean step, from the ends of the trim range
        low, high = trimmed(folder, -32), trimmed(folder, 31)
        trim_step = (high - low) / (63 * i_fs)
        if not 0 < trim_step < 0.01:
            raise MeasureError(f"trim step of {trim_step * 100:.4f} % is not a trim")

        i_model = model_current(folder, "model", osdi, i_unit, ratio, rout, 0, trim_step)
        i_model_top = model_current(folder, "model_trim_top", osdi, i_unit, ratio, rout, 31, trim_step)
        report({
            "agreement_pct": abs(i_model - i_fs) / i_fs * 100,
            "fs_transistors_ma": i_fs * 1e3,
            "fs_model_ma": i_model * 1e3,
            "i_unit_na": i_unit * 1e9,
            "ratio": ratio,
            "rout_mohm": abs(rout) * 1e-6,
            "trim_step_pct": trim_step * 100,
            "trim_top_agreement_pct": abs(i_model_top - high) / high * 100,
        })
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
