"""Helper of the deliberate test bug a21oi_edge_swap: stamps a faulted copy's records with its patched sources.

Run from the root of a copy of the project after the patch, never in the project itself. The patch changes
only where the channel files are written, after the fit, so a whole run made with it would record the same
measurements and fits under the stamp of the patched sources. This gives every record and Liberty file
under models/ and build/ that stamp, so that the copy's writer can run as such a run's would.
"""

import json
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from efidel import stamp  # noqa: E402  (the copy's package, not an installed one)


def main():
    if Path(stamp.__file__).resolve().parent != (ROOT / "efidel").resolve():
        raise SystemExit(f"restamp: imported {stamp.__file__}, not the copy's package under {ROOT}")
    if "DELIBERATE TEST BUG" not in (ROOT / "efidel" / "schedule.py").read_text():
        raise SystemExit("restamp: the package holds no deliberate test bug, so this is no faulted copy")
    current = stamp.current()
    count = 0
    for folder in (ROOT / "models", ROOT / "build"):
        for path in sorted(folder.rglob("*.json")) + sorted(folder.rglob("*.lib")):
            if "signoff" in path.parts or "runs" in path.parts:
                continue
            text = path.read_text()
            if path.suffix == ".lib":
                first, _, rest = text.partition("\n")
                if stamp.LIBERTY.search(first):
                    path.write_text(stamp.LIBERTY.sub(f"source hash {current}", first) + "\n" + rest)
                    count += 1
                continue
            data = json.loads(text)
            if isinstance(data, dict) and "source" in data:
                data["source"] = current
                path.write_text(json.dumps(data, indent=1) + "\n")
                count += 1
    print(f"restamp: {count} files now carry {current}")


if __name__ == "__main__":
    main()
