# Link parameter files

import dataclasses

import numpy as np
import pytest

from linkmodel.params import LinkParams, ParamsError, nominal_params


@pytest.fixture(scope="module")
def params():
    return nominal_params()


def test_save_and_load_round_trip(params, tmp_path):
    print("saving and loading nominal parameters")
    path = tmp_path / "tt.npz"
    params.save(path)
    loaded = LinkParams.load(path)
    assert loaded.corner == "nominal"
    for field in dataclasses.fields(LinkParams):
        assert np.array_equal(np.asarray(getattr(loaded, field.name)), np.asarray(getattr(params, field.name)))


def test_missing_file_fails_naming_it(tmp_path):
    path = tmp_path / "absent.npz"
    with pytest.raises(ParamsError, match="absent.npz"):
        LinkParams.load(path)


def test_garbled_file_fails_naming_it(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not really a zip archive")
    with pytest.raises(ParamsError, match="garbled.npz"):
        LinkParams.load(path)


def test_missing_field_fails_naming_it(params, tmp_path):
    arrays = {field.name: getattr(params, field.name) for field in dataclasses.fields(LinkParams)}
    arrays["corner"] = np.array("tt")
    del arrays["limiter_swing"]
    path = tmp_path / "short.npz"
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(ParamsError, match="short.npz.*limiter_swing"):
        LinkParams.load(path)


def test_wrong_shape_and_nan_fail(params, tmp_path):
    for name, value in (("clock_delay", np.zeros(64)), ("limiter_gain", float("nan"))):
        arrays = {field.name: getattr(params, field.name) for field in dataclasses.fields(LinkParams)}
        arrays["corner"] = np.array("tt")
        arrays[name] = value
        path = tmp_path / f"bad_{name}.npz"
        with open(path, "wb") as handle:
            np.savez(handle, **arrays)
        with pytest.raises(ParamsError, match=f"bad_{name}.npz.*{name}"):
            LinkParams.load(path)


def test_large_signal_lines_and_ratios_are_checked(params):
    print("the large-signal lines must rise below the fade, and every cable's ratios must match them")
    fields = {field.name: getattr(params, field.name) for field in dataclasses.fields(LinkParams)}
    with pytest.raises(ParamsError, match="ls_freq must rise"):
        LinkParams(**dict(fields, ls_freq=np.array([1e8, 12e9])))
    with pytest.raises(ParamsError, match="ls_freq must rise"):
        LinkParams(**dict(fields, ls_freq=np.array([8e9, 1e8])))
    with pytest.raises(ParamsError, match="ls_ratio_short has shape"):
        LinkParams(**dict(fields, ls_ratio_short=np.ones((32, 3))))
    with pytest.raises(ParamsError, match="ls_ratio17 holds a zero"):
        LinkParams(**dict(fields, ls_ratio17=np.zeros((32, 2))))


def test_each_cable_takes_its_own_ratio(params):
    from linkmodel import ctle

    ratio = np.ones((32, 2), dtype=complex)
    ratio[10] = 0.5
    changed = LinkParams(**dict({field.name: getattr(params, field.name) for field in dataclasses.fields(LinkParams)},
                                ls_ratio_short=ratio))
    low = changed.freq < 8e9
    assert np.allclose(ctle.response(changed, 10, "short")[low], 0.5 * changed.ctle[10][low])
    assert np.allclose(ctle.response(changed, 10, "14"), changed.ctle[10])
    print("above 10 GHz the AC response stands")
    high = changed.freq >= 10e9
    assert np.allclose(ctle.response(changed, 10, "short")[high], changed.ctle[10][high])
