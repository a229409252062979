"""Stand-in for the kit's run_drc.py in the antenna check's tests."""

# Run as: FAKE_DECK_MODE=MODE [FAKE_DECK_EXIT=N] python3 fake_deck.py --path=GDS --topcell=CELL --run_dir=DIR ...
#
# MODE is report:NAME, which copies tests/cases/antenna/NAME into the run
# folder under the name the kit's deck gives its report, none, which writes no
# report, or sleep, which starts a child process, as the kit's deck starts
# klayout, writes its process id to child.pid and waits.

import argparse
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--path", required=True)
    parser.add_argument("--topcell", required=True)
    parser.add_argument("--run_dir", required=True)
    arguments, _ = parser.parse_known_args()
    mode = os.environ.get("FAKE_DECK_MODE", "")
    code = int(os.environ.get("FAKE_DECK_EXIT", "0"))
    os.makedirs(arguments.run_dir, exist_ok=True)
    print(f"fake deck: mode {mode}, exit {code}", flush=True)

    # Act out the mode
    if mode.startswith("report:"):
        stem = os.path.splitext(os.path.basename(arguments.path))[0]
        target = os.path.join(arguments.run_dir, f"{stem}_{arguments.topcell}_antenna.lyrdb")
        shutil.copyfile(os.path.join(HERE, mode.partition(":")[2]), target)
        print(f"fake deck: wrote {target}", flush=True)
    elif mode == "sleep":
        child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(600)"])
        with open(os.path.join(arguments.run_dir, "child.pid"), "w") as handle:
            handle.write(str(child.pid))
        time.sleep(600)
    elif mode != "none":
        print(f"fake deck: unknown mode {mode!r}", flush=True)
        return 3
    return code


if __name__ == "__main__":
    sys.exit(main())
