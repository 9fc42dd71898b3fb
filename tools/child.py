"""Child runs of the benches"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from tools import cache

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$")

running = set()


class ChildError(Exception):
    """A child that could not start, failed, or left no output it was run for."""


def run(command, prefix, log=None, echo=True, env=None, error=ChildError):
    """Run a command to its end from the project's root and return its output; raise `error` if it fails.

    A child's figure is echoed without its '=', so that signoff reads only the bench's own figures.
    """
    try:
        process = subprocess.Popen([str(part) for part in command], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as problem:
        raise error(f"{prefix}: can't start {command[0]}: {problem}") from None
    running.add(process)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        if echo:
            match = FIGURE.match(line)
            text = f"{match.group(1)}: {match.group(2)}" if match else line
            print(text if text.startswith(f"{prefix}: ") else f"{prefix}: {text}", flush=True)
    process.wait()
    running.discard(process)
    text = "\n".join(lines) + "\n"
    if log:
        Path(log).write_text(text)
    if process.returncode != 0:
        raise error(f"{prefix} exited with code {process.returncode}" + (f" (log {log})" if log else ""))
    return text


def stop_children(signum, frame):
    """Stop every child still running when the bench itself is stopped."""
    for process in list(running):
        process.kill()
    print(f"stopped by signal {signum}", flush=True)
    os._exit(1)


def characterise(work, error=ChildError, env=None):
    """Block tables of the corner, simulated through signoff's header and netlist into work/tables.

    Points of the same corner share one characterisation through the cache, whose key holds every input."""
    script = ROOT / "model" / "characterise.py"
    if not script.is_file():
        raise error(f"no characterisation script {script}")
    environment = os.environ if env is None else env
    try:
        key = cache.characterisation_key(environment)
    except (cache.CacheError, OSError) as problem:
        raise error(f"characterise: no cache key: {problem}") from None
    folder = Path(work) / "tables"
    log = Path(work) / "characterise.log"
    with cache.entry("characterise", key) as entry:
        if cache.complete(entry):
            # Take the tables of an earlier point with the same key
            folder.mkdir(parents=True, exist_ok=True)
            for table in sorted((entry / "tables").glob("*.json")):
                shutil.copy2(table, folder / table.name)
            text = (entry / "characterise.log").read_text(errors="replace")
            log.write_text(f"characterise: tables of cache entry {key}, made in {cache.origin(entry)}\n" + text)
            print(f"characterise: tables of cache entry {key}, made in {cache.origin(entry)}", flush=True)
            return folder

        run([sys.executable, "-m", "model.characterise"], "characterise", log, env=env, error=error)
        if not folder.is_dir():
            raise error(f"the characterisation wrote no folder {folder}")
        files = {f"tables/{table.name}": table for table in sorted(folder.glob("*.json"))}
        cache.store(entry, {**files, "characterise.log": log}, Path(work).resolve())
        print(f"characterise: tables kept as cache entry {key}", flush=True)
    return folder


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
