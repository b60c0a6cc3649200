"""A bench script of benches/ loaded as a module, for the tests"""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench_script(name):
    """benches/NAME.py as a fresh module."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
