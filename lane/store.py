"""Work that several benches of one sign-off run share: each corner's block runs and the model's build.

Sign-off runs its benches side by side, and the model and lane benches need the same block runs at
a corner. The first bench to ask makes an entry under a lock, and the others wait for it and read
it. An entry is named by a digest of everything that goes into it, so a changed netlist, corner
header, script or source makes a new one.
"""
import contextlib
import fcntl
import hashlib
import os
from pathlib import Path

from lane import spice


def root():
    given = os.environ.get("SIGNOFF_DIR")
    # sign-off gives each bench and corner build/signoff/NAME/spec/BENCH/CORNER, emptied every run
    return Path(given).resolve().parent.parent / "shared" if given else spice.ROOT / "build" / "run" / "shared"


def digest(texts, files):
    """A short digest of the texts and of each file's name and contents."""
    found = hashlib.sha256()
    for text in texts:
        found.update(str(text).encode() + b"\0")
    for path in files:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file to name a shared entry by")
        found.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return found.hexdigest()[:16]


@contextlib.contextmanager
def entry(name, base=None):
    """The entry's folder, held under an exclusive lock until the block ends."""
    folder = Path(base or root()) / name
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield folder
