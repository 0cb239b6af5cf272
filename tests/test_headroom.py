# Headroom table of the CTLE and limiter

import sys
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import headroom  # noqa: E402
import lane  # noqa: E402
import spice  # noqa: E402


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff" / "beicap_rx.toml").read_text())
    return "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in config["library"]["cells"])


def lane_devices():
    return {device.name: device for device in lane.lane_devices(types.SimpleNamespace(cells=leaf_cells()))}


def small_table(listed, drop, saturation, points=5):
    # every device with the same drain-source drop and saturation voltage at each time point
    time = np.arange(points) * 1e-12
    vectors = {}
    for device in listed:
        high, low = (device.source, device.drain) if device.pmos else (device.drain, device.source)
        vectors[low] = np.zeros(points)
        vectors[high] = np.asarray(drop, dtype=float)
        vectors[headroom.vdssat(device)] = np.asarray(saturation, dtype=float)
    return time, vectors


def test_lane_devices_reach_their_nets_through_the_hierarchy():
    found = lane_devices()
    assert list(found) == headroom.device_names()
    first = found["xctle.xstage1.ninp"]
    assert (first.path, first.drain, first.source, first.pmos) == (
        "xlane.xctle.xstage1.ninp", "xlane.xctle.mid_n", "xlane.xctle.src1p", False)
    pmos = found["xctle.xmiller2.nsubpn"]
    assert (pmos.drain, pmos.source, pmos.pmos) == ("xlane.xctle.xmiller2.dn", "xlane.vdd_ctle", True)
    last = found["xla.xlast.ninp"]
    assert (last.drain, last.source) == ("xlane.lan", "xlane.xla.xlast.tail")
    assert found["xla.xoffset.ngp"].drain == "xlane.xla.s1p"
    assert found["xla.xstage1.ntail"].source == "vss"


def test_transient_deck_saves_every_listed_device(monkeypatch):
    import test_lane_bench

    lines = test_lane_bench.captured_deck(monkeypatch, blocks.stepped_transient, "14", [0, 29, 31], 4, 5e-9, True)
    saves = " ".join(line for line in lines if line.startswith(".save "))
    for name in ("padp", "padn", "ctlep", "ctlen", "xctle.src1p", "xla.xlast.tail", "vdd", "vss"):
        assert f"v({name})" in saves.split(), name
    for name in headroom.device_names():
        assert f"@n.{name}[vdssat]" in saves.split(), name
    control = lines[lines.index(".control"):]
    assert control.index("remzerovec") < control.index(f"wrdata {blocks.STEPPED_HEADROOM} all")


def test_lane_deck_includes_its_saves_and_writes_them():
    lines = lane.deck_lines(lane.DECK.read_text())
    assert f".include {lane.HEADROOM_INCLUDE}" in lines
    linearize = next(index for index, line in enumerate(lines) if line.startswith("linearize "))
    assert lines.index("run") < lines.index("remzerovec") < lines.index(f"wrdata {lane.HEADROOM_WAVES} all") < linearize


def test_least_headroom_of_nmos_and_pmos_over_the_span():
    found = lane_devices()
    listed = [found["xctle.xstage1.ntailp"], found["xctle.xmiller1.nsubpp"]]
    time, vectors = small_table(listed, [0.30, 0.10, 0.20, 0.25, 0.05], [0.05, 0.05, 0.07, 0.05, 0.05])
    # a PMOS reports its saturation voltage with either sign
    vectors[headroom.vdssat(listed[1])] = -vectors[headroom.vdssat(listed[1])]
    least = headroom.least(listed, time, vectors, (1.5e-12, 3e-12), "lane")
    assert least == pytest.approx({"xctle.xstage1.ntailp": 130.0, "xctle.xmiller1.nsubpp": 130.0})


@pytest.mark.parametrize("missing", ["vdssat", "drain"])
def test_a_device_without_its_vectors_fails_naming_device_and_run(missing):
    found = lane_devices()
    listed = [found["xla.xstage2.ntail"], found["xla.xlast.nsrcfix"]]
    time, vectors = small_table(listed, [0.3] * 5, [0.1] * 5)
    gone = headroom.vdssat(listed[1]) if missing == "vdssat" else listed[1].drain
    del vectors[gone]
    with pytest.raises(SystemExit) as stop:
        headroom.least(listed, time, vectors, (0.0, 4e-12), "blocks_ctle_tran")
    message = str(stop.value)
    assert "xla.xlast.nsrcfix" in message and "blocks_ctle_tran" in message and gone in message


def test_waves_without_a_device_fail_naming_it(tmp_path):
    # the simulator leaves a vector that it did not report out of the file
    found = lane_devices()
    listed = [found["xctle.xstage2.ninn"], found["xla.xoffset.ntail"]]
    time, vectors = small_table(listed, [0.2] * 3, [0.1] * 3, points=3)
    del vectors[headroom.vdssat(listed[0])]
    names = list(vectors)
    rows = [" ".join(f"{value:.8e}" for value in [t, *(vectors[name][index] for name in names)])
            for index, t in enumerate(time)]
    path = tmp_path / lane.HEADROOM_WAVES
    path.write_text(" time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    time, vectors = headroom.read_vectors(path, "lane")
    with pytest.raises(SystemExit) as stop:
        headroom.least(listed, time, vectors, (0.0, 2e-12), "lane")
    assert "xctle.xstage2.ninn" in str(stop.value) and "run lane" in str(stop.value)


def test_a_device_missing_from_the_netlist_fails_naming_device_and_run():
    cells = leaf_cells().replace("Nsrcfix ", "Nsrcmoved ")
    with pytest.raises(SystemExit) as stop:
        lane.lane_devices(types.SimpleNamespace(cells=cells))
    assert "xla.xlast.nsrcfix" in str(stop.value) and "run lane" in str(stop.value)


def test_garbled_headroom_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time xctle.src1p\n0 0.3\n1e-12 nan\n")
    with pytest.raises(SystemExit, match="non-finite headroom waves of run lane"):
        headroom.read_vectors(path, "lane")
    path.write_text("0 0.3\n1e-12 0.3\n")
    with pytest.raises(SystemExit, match="garbled"):
        headroom.read_vectors(path, "lane")


def test_table_names_the_device_that_sets_each_run(capsys):
    columns = {"code 0": {name: 100.0 for name in headroom.device_names()}}
    columns["code 31"] = dict(columns["code 0"], **{"xla.xstage3.ninn": -20.0})
    worst = headroom.report_table(columns)
    assert worst == {"code 0": (100.0, "xctle.xstage1.ntailp"), "code 31": (-20.0, "xla.xstage3.ninn")}
    assert "least at code 31: -20.0 mV, set by xla.xstage3.ninn" in capsys.readouterr().out
