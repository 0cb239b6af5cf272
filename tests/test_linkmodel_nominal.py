# Nominal link parameters against their recorded values

import dataclasses
import hashlib
import importlib
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel.params import LinkParams, nominal_params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "linkmodel_nominal.json"
MODEL_COMMIT = "fed45ba"

# Losses that the testbenches and tests pass to nominal_params
DEFAULT_LOSS_DB = 14.2
OTHER_LOSSES_DB = (4.0, 19.0, 32.0, 35.0)
SAMPLES = 4

# Rates, code counts and grid shared by every block
LINK_MODULE = "linkmodel.constants"
LINK_CONSTANTS = ("BIT_RATE", "UI", "PERIOD", "WORD_BITS", "WORD", "TX_START", "TX_EDGE", "CLOCK_START",
                  "CTLE_CODES", "SWING_CODES", "PI_CODES", "EDGE_CODE_SHIFT", "FREQ_STEP", "FREQ_POINTS")

# Constants that each module owns itself
MODULES = ("channel", "clock", "code_table", "ctle", "detector", "fit", "lane", "limiter", "sampler", "stats")


def array_record(value, samples=True):
    value = np.ascontiguousarray(value)
    record = {"shape": list(value.shape), "dtype": value.dtype.str,
              "sha256": hashlib.sha256(value.tobytes()).hexdigest()}
    if samples:
        flat = value.reshape(-1)
        indices = sorted({int(index) for index in np.linspace(0, flat.size - 1, SAMPLES)})
        record["samples"] = {str(index): scalar_record(flat[index]) for index in indices}
    return record


def scalar_record(value):
    if isinstance(value, (complex, np.complexfloating)):
        return [float(value.real), float(value.imag)]
    if isinstance(value, (tuple, list)):
        return [scalar_record(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(value)
    return value


def field_record(value, samples=True):
    if isinstance(value, np.ndarray):
        return array_record(value, samples)
    return scalar_record(value)


def params_record(params, samples=True):
    return {field.name: field_record(getattr(params, field.name), samples) for field in dataclasses.fields(LinkParams)}


def link_constants():
    module = importlib.import_module(LINK_MODULE)
    return {name: getattr(module, name) for name in LINK_CONSTANTS}


def module_constants():
    # Upper-case numbers and strings of each module, less the link constants it takes in
    found = {}
    for name in MODULES:
        module = importlib.import_module(f"linkmodel.{name}")
        for attribute, value in sorted(vars(module).items()):
            if not attribute.isupper() or attribute in LINK_CONSTANTS:
                continue
            if isinstance(value, (int, float, str)) or (
                    isinstance(value, tuple) and all(isinstance(item, (int, float, str)) for item in value)):
                found[f"{name}.{attribute}"] = value
    return found


def layout(value, indent=0):
    # One line a leaf record, so the file stays short and diffs stay readable
    text = json.dumps(value)
    if not isinstance(value, dict) or (len(text) <= 100 and not any(isinstance(item, dict) for item in value.values())):
        return text
    pad = " " * (indent + 1)
    items = [f"{pad}{json.dumps(key)}: {layout(item, indent + 1)}" for key, item in value.items()]
    return "{\n" + ",\n".join(items) + "\n" + " " * indent + "}"


def write_case(path=CASE):
    """Write tests/cases/linkmodel_nominal.json from the link model in this working tree.

    Array fields are held as shape, dtype, SHA-256 of their bytes and a few samples. At the other losses only
    the fields that differ from the default call are held, without samples."""
    default = nominal_params()
    others = {}
    for loss in OTHER_LOSSES_DB:
        params = nominal_params(cable_loss_db=loss)
        others[str(loss)] = {
            field.name: field_record(getattr(params, field.name), samples=False)
            for field in dataclasses.fields(LinkParams)
            if not np.array_equal(getattr(params, field.name), getattr(default, field.name))}

    case = {
        "generated_by": "tests/test_linkmodel_nominal.py, write_case()",
        "model_commit": MODEL_COMMIT,
        "link_constants": {name: scalar_record(value) for name, value in link_constants().items()},
        "module_constants": {name: scalar_record(value) for name, value in module_constants().items()},
        "nominal_params": {"cable_loss_db": DEFAULT_LOSS_DB, "fields": params_record(default)},
        "other_losses": others,
    }
    Path(path).write_text(layout(case) + "\n")
    print(f"wrote {path}")


def load_case():
    assert CASE.is_file(), f"{CASE} is missing, write it with python {Path(__file__).relative_to(ROOT)}"
    return json.loads(CASE.read_text())


def compare_constants(recorded, current):
    assert set(recorded) <= set(current), f"missing constants: {sorted(set(recorded) - set(current))}"
    for name, record in recorded.items():
        print(f"  {name} = {record!r}")
        compare_scalar(name, record, current[name])


def compare_scalar(label, record, value):
    # JSON keeps 32 and 32.0 apart, so the type is compared too
    value = scalar_record(value)
    assert type(value) is type(record), f"{label} is a {type(value).__name__}, recorded a {type(record).__name__}"
    assert value == record, f"{label} is {value!r}, recorded {record!r}"


def compare_field(label, name, record, value):
    if not isinstance(record, dict):
        print(f"  {label} {name} = {record!r}")
        compare_scalar(f"{label} {name}", record, value)
        return

    print(f"  {label} {name}: shape {tuple(record['shape'])}, dtype {record['dtype']}, "
          f"sha256 {record['sha256'][:16]}")
    current = array_record(value, samples="samples" in record)
    assert current["shape"] == record["shape"], f"{label} {name} has shape {current['shape']}"
    assert current["dtype"] == record["dtype"], f"{label} {name} has dtype {current['dtype']}"
    for index, sample in record.get("samples", {}).items():
        assert np.array_equal(np.asarray(current["samples"][index]), np.asarray(sample)), \
            f"{label} {name}[{index}] is {current['samples'][index]}, recorded {sample}"
    assert current["sha256"] == record["sha256"], f"{label} {name} differs from its recorded bytes"


def test_case_says_how_it_was_made():
    case = load_case()
    print(f"case written by {case['generated_by']} from commit {case['model_commit']}")
    assert case["generated_by"].startswith("tests/test_linkmodel_nominal.py")
    assert case["model_commit"] == MODEL_COMMIT


def test_link_constants_hold():
    print(f"link constants from {LINK_MODULE}")
    compare_constants(load_case()["link_constants"], link_constants())


def test_module_constants_hold():
    print("module constants")
    compare_constants(load_case()["module_constants"], module_constants())


def test_nominal_params_hold():
    recorded = load_case()["nominal_params"]
    params = nominal_params()
    assert recorded["cable_loss_db"] == DEFAULT_LOSS_DB
    print(f"nominal_params() at {DEFAULT_LOSS_DB} dB")
    for field in dataclasses.fields(LinkParams):
        compare_field("default", field.name, recorded["fields"][field.name], getattr(params, field.name))


def test_other_losses_hold():
    case = load_case()
    default = nominal_params()
    assert sorted(case["other_losses"]) == sorted(str(loss) for loss in OTHER_LOSSES_DB)
    for loss in OTHER_LOSSES_DB:
        recorded = case["other_losses"][str(loss)]
        params = nominal_params(cable_loss_db=loss)
        print(f"nominal_params({loss}): {', '.join(recorded)} recorded, the rest as at {DEFAULT_LOSS_DB} dB")
        for field in dataclasses.fields(LinkParams):
            value = getattr(params, field.name)
            if field.name in recorded:
                compare_field(f"{loss} dB", field.name, recorded[field.name], value)
            else:
                assert np.array_equal(value, getattr(default, field.name)), \
                    f"{field.name} at {loss} dB differs from the default call"


if __name__ == "__main__":
    write_case()
