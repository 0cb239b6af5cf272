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
