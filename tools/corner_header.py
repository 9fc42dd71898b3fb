#!/usr/bin/env python3
"""Corner headers for design benches"""
import os
import sys
import tomllib
from pathlib import Path

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: corner_header.py LIMITS OUTDIR")
    limits = tomllib.loads(Path(sys.argv[1]).read_text())
    corners = limits.get("corner", [])
    if not corners:
        sys.exit(f"corner_header.py: {sys.argv[1]} defines no corner")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models")
    out = Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)

    # Write one header per corner, as signoff would give it
    for corner in corners:
        params = " ".join(f"{name}={value}" for name, value in corner["params"].items())
        text = [f"* Corner {corner['name']}, written by tools/corner_header.py from {sys.argv[1]}",
                f".include {kit / 'ngspice' / MODELS[corner['process']]}",
                f".temp {corner['temp']}",
                f".param vdd={corner['vdd']} {params}"]
        (out / f"{corner['name']}.spice").write_text("\n".join(text) + "\n")
        print(f"corner_header: {out / corner['name']}.spice")

    # Start-up file for ngspice
    (out / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit / 'osdi' / 'bsimcmg.osdi'}\n")


if __name__ == "__main__":
    main()
