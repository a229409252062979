"""KLayout runs in private temporary folders."""

# The kit's PCell library writes each preprocessed module under a fixed name in
# tempfile.gettempdir() and deletes it afterwards, so two KLayout runs that share
# a temporary folder can delete each other's modules. Every run of the project
# therefore gets a folder of its own.

import contextlib
import os
import shutil
import subprocess
import sys
import tempfile


@contextlib.contextmanager
def private_tmpdir(environment=None):
    """Yield a copy of the environment whose TMPDIR is a new, empty folder."""
    environment = dict(os.environ if environment is None else environment)
    folder = tempfile.mkdtemp(prefix="irolatch-klayout-")
    environment["TMPDIR"] = folder
    try:
        yield environment
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def kit_environment(environment=None):
    """The environment with PDK_ROOT and the kit's KLAYOUT_PATH set."""
    environment = dict(os.environ if environment is None else environment)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    return environment


def command(script, variables):
    """The klayout command line that runs a script with -rd variables."""
    line = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-r", script]
    for name, value in variables.items():
        line += ["-rd", f"{name}={value}"]
    return line


def run(script, variables, cwd=None, timeout=1800, capture=False):
    """Run a KLayout script in batch mode with a private TMPDIR; return the completed process."""
    with private_tmpdir(kit_environment()) as environment:
        return subprocess.run(command(script, variables), cwd=cwd, env=environment, timeout=timeout,
                              capture_output=capture, text=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("klayout run: usage: python -m irolatch.klayout_run SCRIPT [NAME=VALUE ...]", flush=True)
        return 2
    script, pairs = argv[0], argv[1:]
    variables = {}
    for pair in pairs:
        name, equals, value = pair.partition("=")
        if not equals or not name:
            print(f"klayout run: FAIL: {pair!r} is not NAME=VALUE", flush=True)
            return 2
        variables[name] = value
    try:
        result = run(script, variables)
    except subprocess.TimeoutExpired:
        print(f"klayout run: FAIL: {script} timed out", flush=True)
        return 1
    except OSError as error:
        print(f"klayout run: FAIL: {error}", flush=True)
        return 1
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
