"""Shared results of the bench points"""
import contextlib
import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "cache"
DONE = "done"
# Parameters that the characterisation reads from a corner header; the others (distance, neighbours, rate, jitter)
# are the bench point's own and never reach the block decks
CORNER_PARAMETERS = ("vdd", "res_scale", "cap_scale", "coupling_scale", "wire_scale")
# Everything that the characterisation runs or reads besides the header and the netlist
CHARACTERISATION_SOURCES = ("model", "lane", "spice", "tools", "benches", "build/spice", "build/netlist",
                            "build/coil")
PARAMETER = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*\S+\s*$", re.I)
INCLUDED = re.compile(r"^\s*(?:\.include|\.lib|osdi)\s+['\"]?([^'\"\s]+)", re.I)


class CacheError(Exception):
    """An input of a key that is missing or can't be read."""


def _file(path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"no file {path}")
    return path.read_bytes()


def tree_digest(root, parts):
    """Digest of every file under the given folders and files of root, by relative path and content."""
    digest = hashlib.sha256()
    for part in parts:
        base = Path(root) / part
        if not base.exists():
            digest.update(f"absent {part}\n".encode())
            continue
        files = [base] if base.is_file() else sorted(path for path in base.rglob("*") if path.is_file()
                                                     and "__pycache__" not in path.parts)
        for path in files:
            digest.update(f"{path.relative_to(root)}\n".encode())
            digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def header_lines(text):
    """The lines of a corner header that a characterisation depends on: no comments, and only the corner's
    own parameters. A parameter line of any other form is kept whole."""
    kept = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = PARAMETER.match(stripped)
        if match and match.group(1).lower() not in CORNER_PARAMETERS:
            continue
        kept.append(stripped)
    return kept


def spice_lines(text):
    """The lines of a netlist less its whole-line comments, such as the title that names the bench."""
    return [line for line in text.splitlines() if not line.lstrip().startswith("*")]


def included_digest(lines):
    """Digest of the model and start-up files that the lines load."""
    digest = hashlib.sha256()
    for line in lines:
        match = INCLUDED.match(line)
        if match and Path(match.group(1)).is_file():
            digest.update(match.group(1).encode())
            digest.update(hashlib.sha256(Path(match.group(1)).read_bytes()).digest())
    return digest.hexdigest()


def characterisation_key(environment, root=ROOT):
    """Key of a characterisation: the corner, the header's own lines and every file they load, the netlist less
    its comments, ngspice's start-up file and the project's sources and built netlists."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise CacheError(f"{', '.join(missing)} not set")
    header = header_lines(_file(environment["SIGNOFF_HEADER"]).decode(errors="replace"))
    if environment.get("SPICE_USERINIT_DIR"):
        places = [Path(environment["SPICE_USERINIT_DIR"])]
    else:
        places = [Path(environment["SIGNOFF_HEADER"]).parent, Path(root) / "build" / "corners"]
    start_up = []
    for place in places:
        if (place / ".spiceinit").is_file():
            start_up = (place / ".spiceinit").read_text(errors="replace").splitlines()
            break
    digest = hashlib.sha256()
    for part in (f"corner {environment['SIGNOFF_CORNER']}", "\n".join(header), included_digest(header),
                 "\n".join(start_up), included_digest(start_up),
                 "\n".join(spice_lines(_file(environment["SIGNOFF_NETLIST"]).decode(errors="replace"))),
                 tree_digest(root, CHARACTERISATION_SOURCES)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def without_comments(text):
    """SystemVerilog text less its whole-line comments, which name the run folder that wrote it."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("//"))


def build_key(parts, folders, root=ROOT):
    """Key of a build: its words and every file under its folders."""
    digest = hashlib.sha256()
    for part in parts:
        digest.update(str(part).encode())
        digest.update(b"\0")
    digest.update(tree_digest(root, folders).encode())
    return digest.hexdigest()[:24]


@contextlib.contextmanager
def entry(kind, key, cache=None):
    """Hold one entry of the cache: yield its folder, which is complete when it holds the file 'done'.

    A second run of the same key waits here until the first has filled the entry or given up."""
    folder = Path(cache or CACHE) / kind / key
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield folder
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def complete(folder):
    return (Path(folder) / DONE).is_file()


def store(folder, files, origin):
    """Fill an entry with copies of the files, named as given, and mark it complete last."""
    folder = Path(folder)
    partial = folder.with_name(folder.name + f".partial{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for name, path in files.items():
        target = partial / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)
    (partial / DONE).write_text(f"{origin}\n")
    shutil.rmtree(folder, ignore_errors=True)
    partial.rename(folder)


def origin(folder):
    return (Path(folder) / DONE).read_text().strip()
