"""Parallel ngspice runs of the command benches, one folder and one thread each."""

import os
import re
import subprocess
import time
import zlib
from pathlib import Path

DECODERS = "build/rtl"


def private_decoder(text, root, part):
    """Point d_cosim at a link of the decoder in the run's own folder.

    Runs that load the decoder from one shared path at the same time came out
    with the decoder stuck at code 0, so each run gets a link of its own name,
    as the plain decks do.
    """
    found = re.findall(rf'"({re.escape(str(Path(root) / DECODERS))}/[^"/]+\.vvp)"', text)
    if not found:
        return text
    if len(found) != 1:
        raise ValueError(f"the deck must load at most one decoder from {Path(root) / DECODERS}")
    shared = found[0]
    name = f"decoder_{zlib.crc32(str(part).encode()):08x}.vvp"
    link = Path(part) / name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(shared)
    return text.replace(shared, f"./{name}")


def with_corner(path, root, header, netlist):
    """A deck of benches/ with the corner's header and netlist included after its title line.

    $ROOT is the project root, as signoff makes it in the plain decks.
    """
    title, body = Path(path).read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(root))


def errors_in(log):
    return [line.strip() for line in log.splitlines() if "rror" in line and "OSDI(debug)" not in line]


def run_decks(decks, root):
    """Run {folder: deck text} with at most MIYODAC_JOBS ngspice at once; return the failures."""
    jobs = int(os.environ.get("MIYODAC_JOBS", len(decks)))
    if jobs < 1:
        raise ValueError(f"MIYODAC_JOBS must be 1 or more, got {jobs}")

    # included files such as benches/sources.spice name the project root as $ROOT
    environment = os.environ | {"ROOT": str(root)}
    running, failed = [], []

    def finish(run):
        part, log, process = run
        status = process.wait()
        log.close()
        found = errors_in((part / "run.log").read_text())
        if status != 0 or found:
            failed.append(f"{part.name}: {found[0] if found else f'exit status {status}'}")

    for part, text in decks.items():
        part = Path(part)
        part.mkdir(parents=True, exist_ok=True)
        (part / "run.sp").write_text(private_decoder(text, root, part))
        # wait for whichever run ends first, so a long run does not hold a free slot
        while len(running) >= jobs:
            done = [run for run in running if run[2].poll() is not None]
            if not done:
                time.sleep(0.2)
            for run in done:
                running.remove(run)
                finish(run)
        log = open(part / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=part, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        running.append((part, log, process))
    for run in running:
        finish(run)
    return failed
