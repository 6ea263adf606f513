"""python3 -m benches defaults: every plain deck's includes at the typical corner, for runs by hand."""
import argparse
import importlib
import os
import sys

from benchlib import spice

# every bench module with plain decks
MODULES = ("benches.lane", "benches.pi", "benches.slicer", "benches.slicer_mc", "benches.ctle", "benches.deser",
           "benches.clkbuf")


def spiceinit():
    """build/bench/spiceinit/.spiceinit, which loads the kit's BSIM-CMG model for a run by hand."""
    folder = spice.DEFAULTS / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches")
    parser.add_argument("action", choices=["defaults"])
    parser.parse_args(argv)
    for name in MODULES:
        importlib.import_module(name).write_defaults()
    print(f"deck includes of {len(MODULES)} benches in {spice.DEFAULTS}, start-up file in {spiceinit()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
