import subprocess
from pathlib import Path

import numpy as np

CORNER = "tt_025C_1v80"


def standalone(circuit, run, folder):
    """The run as a plain deck for the ngspice program, with no alter: a second simulation."""
    lines = []
    for line in circuit.deck.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("v%s" % p.lower() for p in run.sources):
            pin = next(p for p in run.sources if "v%s" % p.lower() == fields[0].lower())
            points = " ".join("%.6e %.6g" % point for point in run.sources[pin])
            line = "v%s %s 0 pwl(%s)" % (pin.lower(), pin.lower(), points)
        elif fields and fields[0].lower().startswith("cload_"):
            pin = fields[0][6:]
            load = next(v for p, v in run.loads.items() if p.lower() == pin)
            line = "%s %s 0 %.6e" % (fields[0], fields[1], load)
        elif fields and fields[0] == ".end":
            names = sorted({probe[1] for probe in run.probes})
            lines += [".control", run.tran(), "set wr_singlescale", "set wr_vecnames",
                      "wrdata out.txt %s" % " ".join(names), ".endc"]
        lines.append(line)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0 or not (folder / "out.txt").is_file():
        raise RuntimeError("ngspice failed: %s" % done.stderr[-2000:])
    with open(folder / "out.txt") as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return {name: data[:, k] for k, name in enumerate(header)}
