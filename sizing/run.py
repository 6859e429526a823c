"""Run one block bench at one corner with the kit's models, outside signoff."""

import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

from sizing import kit

INCLUDE = re.compile(r"^(\.include|\.inc)\s+(\S+)", re.IGNORECASE)


def prepare(deck_path, corner_name, seed=None, kit_name=kit.KIT, pdk_root=None):
    """The deck with the corner's header after its title line and its includes made absolute."""
    deck_path = Path(deck_path).resolve()
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck_path} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            target = (deck_path.parent / match.group(2).strip("'\"")).resolve()
            line = f".include {target}"
        body.append(line)
    head = kit.header(kit_name, corner_name, pdk_root, seed)
    return "\n".join([lines[0], head, *body]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, help="mismatch seed; none runs without mismatch")
    parser.add_argument("--keep", action="store_true", help="keep the run folder and print its path")
    parser.add_argument("--timeout", type=int, default=1800)
    args = parser.parse_args(argv)
    try:
        text = prepare(args.deck, args.corner, args.seed)
        init = kit.spiceinit()
    except (kit.KitError, OSError, ValueError) as error:
        print(f"run: {error}", file=sys.stderr)
        return 2
    folder = Path(tempfile.mkdtemp(prefix=f"blockrun-{Path(args.deck).stem}-"))
    result = kit.run_in(folder, text, init, args.timeout)
    print(result.stdout)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        print(f"run: ngspice failed, see {folder}/run.log", file=sys.stderr)
        return 1
    if args.keep:
        print(f"run: kept {folder}")
    else:
        shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
