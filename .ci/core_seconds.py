"""Core-seconds table of a CI run"""

import json
import sys
from pathlib import Path

report = Path(sys.argv[1])
rows = []

# parts the study recorded
account = report / "core_seconds.json"
if account.is_file():
    rows += sorted(json.loads(account.read_text()).items())

# commands timed by the Makefile
for name, label in (("extract", "signoff extract"), ("tests", "pytest"), ("signoff", "signoff run")):
    path = report / f"{name}.time"
    if path.is_file():
        user, system = (float(value) for value in path.read_text().split()[-2:])
        rows.append((label, user + system))
    else:
        rows.append((label, None))

total = sum(seconds for _, seconds in rows if seconds is not None)
width = max(len(part) for part, _ in rows)
print(f"{'part':<{width}}  core-s")
for part, seconds in rows:
    print(f"{part:<{width}}  " + (f"{seconds:8.0f}" if seconds is not None else "  not run"))
print(f"{'total':<{width}}  {total:8.0f}")
if total > 4800:
    print("ci: the CI profile took more than 4,800 core-seconds")
    sys.exit(1)
