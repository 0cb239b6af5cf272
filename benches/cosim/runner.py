# Icarus runs of the cocotb cases

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
TOP = "cosim_top"
WRAPPER = Path(__file__).resolve().parent / "cosim_top.sv"
TEST_MODULE = "cosim.cases"


class CosimError(RuntimeError):
    pass


def _paths():
    # Let the simulator's Python find the model and this package
    for folder in (str(ROOT), str(ROOT / "benches")):
        if folder not in sys.path:
            sys.path.append(folder)


def compile_rtl(build_dir):
    """Compile rtl/*.sv for Icarus into build_dir, once while the sources are unchanged."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not installed")
    from cocotb_tools.runner import get_runner

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog sources in {RTL}")
    sources.append(WRAPPER)
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                 log_file=build_dir / "compile.log")
    return runner


def run_cases(build_dir, cases, results_path, log_path=None):
    """Run the cases in one Icarus process and return their results, in the order given."""
    _paths()
    build_dir = Path(build_dir).resolve()
    results_path = Path(results_path).resolve()
    runner = compile_rtl(build_dir)
    config_path = results_path.with_suffix(".config.json")
    config_path.write_text(json.dumps({"cases": cases}, indent=1))
    if results_path.exists():
        results_path.unlink()
    # One thread for every numerical library, so that idle worker threads burn no CPU
    environment = {"COSIM_CONFIG": str(config_path), "COSIM_RESULTS": str(results_path),
                   "COCOTB_RANDOM_SEED": "1", "NUMBA_CACHE_DIR": str(build_dir / "numba"),
                   "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1",
                   "NUMBA_NUM_THREADS": "1"}
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase="run_cases", build_dir=build_dir,
                    test_dir=build_dir, extra_env=environment, seed=1,
                    log_file=log_path or results_path.with_suffix(".log"))
    except SystemExit as stop:
        if stop.code not in (0, None):
            print(f"cosim: the simulator exited with {stop.code}", flush=True)

    # A case that left no result failed
    found = {}
    if results_path.is_file():
        try:
            found = {entry["name"]: entry for entry in json.loads(results_path.read_text())}
        except (json.JSONDecodeError, KeyError, TypeError):
            print(f"cosim: garbled results in {results_path}", flush=True)
    results = []
    for case in cases:
        results.append(found.get(case["name"], {"name": case["name"], "passed": False,
                                                "message": "no result: the case did not run to its end"}))
    return results


def train_many(runs, folder):
    """Several trainings in one simulator process. Each run is a dict of train()'s arguments but folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = []
    for index, run in enumerate(runs):
        params_path = Path(run["params_path"])
        if not params_path.is_file():
            raise CosimError(f"train: missing parameter file {params_path}")
        cases.append({"name": f"train_{index}_{Path(run['out_json']).stem}", "kind": "train",
                      "params_path": str(params_path.resolve()), "start_code": int(run["start_code"]),
                      "ppm": float(run["ppm"]), "cable": str(run["cable"]), "max_words": int(run["max_words"])})
    results = run_cases(folder / "rtl_build", cases, folder / "train_cases.json")
    outcomes = []
    for run, result in zip(runs, results):
        if "train" not in result:
            raise CosimError(f"train: {result['name']}: {result.get('message', 'no result')}")
        out_json = Path(run["out_json"])
        out_json.parent.mkdir(parents=True, exist_ok=True)
        out_json.write_text(json.dumps(result["train"], indent=1))
        outcomes.append(result["train"])
    return outcomes


def train(params_path, start_code, ppm, cable, max_words, out_json):
    """Bring the lane up in PRBS7 mode on the model from params_path and write the outcome to out_json."""
    run = {"params_path": params_path, "start_code": start_code, "ppm": ppm, "cable": cable,
           "max_words": max_words, "out_json": out_json}
    return train_many([run], Path(out_json).parent)[0]
