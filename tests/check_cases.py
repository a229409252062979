"""Case generators and in-process runs of the own checks."""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(check):
    """Import tests/cases/CHECK/make_cases.py as a module."""
    path = os.path.join(ROOT, "tests", "cases", check, "make_cases.py")
    spec = importlib.util.spec_from_file_location(f"{check}_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(main, label, capsys, *arguments):
    """Run a check's main in this process and return its exit code and output."""
    print(f"test: {label} {' '.join(str(argument) for argument in arguments)}", flush=True)
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    print(output, flush=True)
    return code, output
