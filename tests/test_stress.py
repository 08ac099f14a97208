import numpy as np
import pytest

from sentrode import rawfile, stress
from sentrode.table import MeasureError

NETLIST = """* two levels of HV devices
.subckt leaf A B C
XM1 A B C C sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
.subckt top IN OUT VSS
XM2 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
x1 OUT MID VSS leaf
XM3 MID IN OUT OUT sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
xdut in out 0 top
.end
"""


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    if binary:
        path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f" {index}\t" + "\n\t".join(f"{value:.9e}" for value in row) for index, row in enumerate(table)]
        path.write_text("\n".join(lines + ["Values:"] + rows) + "\n")


def waves(out_peak, mid_peak):
    time = np.linspace(0, 1e-6, 11)
    return {"time": time, "in": np.full(11, 1.0), "out": out_peak * np.sin(np.pi * time / 1e-6), "xdut.mid": np.full(11, mid_peak)}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(NETLIST)
    return path


def test_devices_are_found_through_the_hierarchy(netlist):
    devices = stress.hv_devices(netlist, "xdut")
    assert sorted(devices) == sorted([("xdut.xm2", "out", "in", "0"), ("xdut.x1.xm1", "out", "xdut.mid", "0"),
                                      ("xdut.xm3", "xdut.mid", "in", "out")])


def test_wire_pieces_are_read_at_their_net(tmp_path):
    path = tmp_path / "extracted.sp"
    path.write_text(NETLIST.replace("XM1 A B C C sg13_hv_nmos", "XM1 A__label0xt3 B__label1xn2 C C sg13_hv_nmos")
                    .replace("XM3 MID IN OUT OUT", "XM3 MID__label2xt0 IN OUT OUT"))
    devices = stress.hv_devices(path, "xdut")
    assert sorted(devices) == sorted([("xdut.xm2", "out", "in", "0"), ("xdut.x1.xm1", "out", "xdut.mid", "0"),
                                      ("xdut.xm3", "xdut.mid", "in", "out")])


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("out_peak, mid_peak, vds_device, vgs", [(3.0, 1.5, "xdut.xm2", (2.0, "xdut.xm3")),
                                                                 (1.0, 3.2, "xdut.xm3", (3.2, "xdut.x1.xm1"))])
def test_worst_device_in_either_order(tmp_path, netlist, binary, out_peak, mid_peak, vds_device, vgs):
    raw = tmp_path / "run.raw"
    write_raw(raw, waves(out_peak, mid_peak), binary)
    found = stress.worst(stress.hv_devices(netlist, "xdut"), rawfile.read(raw))
    assert found["vds"][1] == vds_device
    assert found["vds"][0] == pytest.approx(max(out_peak, mid_peak), rel=1e-6)
    # xm3 sees in against out, xm1 mid against ground
    assert found["vgs"] == (pytest.approx(vgs[0]), vgs[1])


def test_missing_node_fails(tmp_path, netlist):
    raw = tmp_path / "run.raw"
    vectors = waves(3.0, 1.5)
    del vectors["xdut.mid"]
    write_raw(raw, vectors)
    with pytest.raises(MeasureError):
        stress.worst(stress.hv_devices(netlist, "xdut"), rawfile.read(raw))


def test_cut_raw_file_fails(tmp_path, netlist, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, waves(3.0, 1.5))
    raw.write_bytes(raw.read_bytes()[:-40])
    assert stress.main([str(netlist), str(raw)]) == 1
    assert "fewer stored" in capsys.readouterr().err


def test_wrong_instance_fails(netlist):
    with pytest.raises(MeasureError):
        stress.hv_devices(netlist, "xnone")


def test_save_cards_cover_every_terminal(netlist, capsys):
    assert stress.main([str(netlist), "--saves", "i(vsense)"]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[0] == ".save i(vsense)"
    assert sorted(printed[1:-1]) == [".save v(in)", ".save v(out)", ".save v(xdut.mid)"]


def excess(tmp_path, netlist, vectors):
    raw = tmp_path / "run.raw"
    write_raw(raw, vectors)
    return stress.worst(stress.hv_devices(netlist, "xdut"), rawfile.read(raw), "vddh")


@pytest.mark.parametrize("out_peak, mid, vddh, supply, rails", [
    # out peaks 0.5 V above the supply, on the drains of xm2 and xm1
    (3.0, 1.5, 2.5, (0.5, ("xdut.xm2", "xdut.x1.xm1")), (0.5, "out")),
    # mid sits 0.4 V below ground, and xm3 sees 1.4 V across a 1.2 V supply
    (1.0, -0.4, 1.2, (0.2, ("xdut.xm3",)), (0.4, "xdut.mid")),
])
def test_excess_in_either_order(tmp_path, netlist, out_peak, mid, vddh, supply, rails):
    vectors = waves(out_peak, mid)
    vectors["vddh"] = np.full(11, vddh)
    found = excess(tmp_path, netlist, vectors)
    assert found["beyond_supply"][0] == pytest.approx(supply[0], abs=1e-6)
    assert found["beyond_supply"][1] in supply[1]
    assert found["beyond_rails"] == (pytest.approx(rails[0], abs=1e-6), rails[1])


def test_excess_follows_the_supply_in_time(tmp_path, netlist):
    # out holds 2 V while the supply ramps from 1 to 3 V, so it is 1 V above the supply only at the start
    vectors = waves(1.0, 0.5)
    vectors["out"] = np.full(11, 2.0)
    vectors["vddh"] = np.linspace(1.0, 3.0, 11)
    found = excess(tmp_path, netlist, vectors)
    assert found["beyond_rails"] == (pytest.approx(1.0), "out")
    assert found["beyond_supply"] == (pytest.approx(1.0), found["beyond_supply"][1])


def test_no_excess_is_zero(tmp_path, netlist):
    vectors = waves(1.0, 0.5)
    vectors["vddh"] = np.full(11, 3.0)
    found = excess(tmp_path, netlist, vectors)
    assert found["beyond_supply"] == (0.0, "")
    assert found["beyond_rails"] == (0.0, "")


def test_missing_supply_fails(tmp_path, netlist, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, waves(3.0, 1.5))
    assert stress.main([str(netlist), str(raw)]) == 1
    assert "vddh" in capsys.readouterr().err


def test_figures_are_printed(tmp_path, netlist, capsys):
    raw = tmp_path / "run.raw"
    vectors = waves(1.0, -0.4)
    vectors["vddh"] = np.full(11, 1.2)
    write_raw(raw, vectors)
    assert stress.main([str(netlist), str(raw)]) == 0
    printed = capsys.readouterr().out
    assert "hv_excess_v = 0.2\n" in printed
    assert "rail_excess_v = 0.4\n" in printed


def two_events(first, second):
    """out rises above a 3 V supply by first at 0.5 us and by second at 1.5 us; mid dips 0.3 V below ground at 1.2 us."""
    time = np.linspace(0, 2e-6, 201)
    out = np.full(201, 2.0)
    out[50], out[150] = 3.0 + first, 3.0 + second
    mid = np.full(201, 1.0)
    mid[120] = -0.3
    return {"time": time, "in": np.full(201, 1.0), "out": out, "xdut.mid": mid, "vddh": np.full(201, 3.0)}


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("first, second", [(0.4, 0.1), (0.1, 0.4)])
def test_each_window_keeps_its_own_excess(tmp_path, netlist, capsys, first, second):
    raw = tmp_path / "run.raw"
    write_raw(raw, two_events(first, second))
    assert stress.main([str(netlist), str(raw), "--window", "early", "0", "1", "--window", "late", "1", "2"]) == 0
    figures = printed(capsys)
    assert figures["early_hv_excess_v"] == pytest.approx(first, abs=1e-6)
    assert figures["early_rail_excess_v"] == pytest.approx(first, abs=1e-6)
    assert figures["late_hv_excess_v"] == pytest.approx(second, abs=1e-6)
    # the dip below ground belongs to the late window alone
    assert figures["late_rail_excess_v"] == pytest.approx(max(second, 0.3), abs=1e-6)
    assert "hv_excess_v" not in figures


def test_window_beyond_the_run_fails(tmp_path, netlist, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, two_events(0.4, 0.1))
    assert stress.main([str(netlist), str(raw), "--window", "early", "0", "1", "--window", "late", "1", "3"]) == 1
    assert "does not cover" in capsys.readouterr().err


def test_overlapping_windows_fail(tmp_path, netlist, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, two_events(0.4, 0.1))
    assert stress.main([str(netlist), str(raw), "--window", "early", "0", "1.2", "--window", "late", "1", "2"]) == 1
    assert "overlap" in capsys.readouterr().err
