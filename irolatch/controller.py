"""Burst controller library for ngspice's d_cosim."""

# Run as: python3 -m irolatch.controller [rtl/burst_controller.v] [--out build/controller]
#
# Builds NAME.so from NAME.v with ngspice's vlnggen script, which runs
# Verilator and the compiler in the output folder.

import argparse
import os
import re
import shutil
import subprocess
import sys

# Make passes these to every compile of Verilator's build, so a shell profile
# could slip in flags such as -march=native that CI's machines do not share.
# MAKEFLAGS and MFLAGS would carry the outer make's jobs into Verilator's make.
CLEARED = ("CXXFLAGS", "CPPFLAGS", "CFLAGS", "LDFLAGS", "OPT", "USER_CPPFLAGS", "USER_LDFLAGS", "MAKEFLAGS", "MFLAGS")
LOG = "build.log"
TIMEOUT = 600       # s


class BuildError(RuntimeError):
    """A library that was not built, or was built with flags of this machine."""


def say(message):
    print(f"controller build: {message}", flush=True)


def vlnggen():
    """Path of vlnggen in the share folder of the ngspice on PATH."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BuildError("ngspice is not on PATH")
    prefix = os.path.dirname(os.path.dirname(os.path.realpath(ngspice)))
    path = os.path.join(prefix, "share", "ngspice", "scripts", "vlnggen")
    if not os.path.isfile(path):
        raise BuildError(f"ngspice at {ngspice} has no vlnggen at {path}")
    return path


def build(source, folder):
    """Build the library of one Verilog file into a folder and return its path."""
    source = os.path.abspath(source)
    folder = os.path.abspath(folder)
    if not os.path.isfile(source):
        raise BuildError(f"no Verilog source {source}")
    if not shutil.which("verilator"):
        raise BuildError("verilator is not on PATH")
    name = os.path.splitext(os.path.basename(source))[0]
    library = os.path.join(folder, f"{name}.so")
    log = os.path.join(folder, LOG)

    # Delete the old library first, since vlnggen ends 0 even when Verilator fails
    os.makedirs(folder, exist_ok=True)
    if os.path.exists(library):
        os.remove(library)
    shutil.rmtree(os.path.join(folder, f"{name}_obj_dir"), ignore_errors=True)
    if os.path.exists(os.path.join(folder, "inputs.h")):
        raise BuildError(f"{folder}/inputs.h would take the place of the generated one")

    # Run vlnggen in the output folder
    environment = {key: value for key, value in os.environ.items() if key not in CLEARED}
    say(f"building {library} from {source}")
    try:
        result = subprocess.run(["ngspice", vlnggen(), "--", source], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BuildError(f"vlnggen ran past {TIMEOUT} s in {folder}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)

    # Judge the log and the library
    # Delete a library that fails, so that make builds it again next time
    lines = result.stdout.splitlines()
    errors = [line for line in lines if line.startswith("%Error")]
    problem = None
    if errors:
        problem = f"Verilator failed, see {log}: {errors[0]}"
    elif not os.path.isfile(library):
        problem = f"no {library} after the build, see {log}"
    elif any("-march=native" in line for line in lines):
        problem = f"-march=native reached the build, see {log}"
    if problem:
        if os.path.exists(library):
            os.remove(library)
        raise BuildError(problem)
    compiles = [line for line in lines if re.match(r"(c\+\+|g\+\+|gcc|clang) ", line)]
    say(f"built {library} with {len(compiles)} compiler commands, log {log}")
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.controller", description=__doc__)
    parser.add_argument("source", nargs="?", default=os.path.join("rtl", "burst_controller.v"), help="Verilog source")
    parser.add_argument("--out", default=os.path.join("build", "controller"), help="output folder")
    args = parser.parse_args(argv)
    try:
        build(args.source, args.out)
    except BuildError as error:
        print(f"controller build: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
