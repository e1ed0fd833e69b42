#!/usr/bin/env python3
"""CPU time of the ngspice runs logged by .ci/ngspice, by bench and corner."""

import re
import sys
from collections import defaultdict


def main(path):
    totals = defaultdict(float)
    runs = defaultdict(int)
    benches = defaultdict(float)
    unread = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 3 or not re.fullmatch(r"[\d.]+", words[-1]) or not re.fullmatch(r"[\d.]+", words[-2]):
                unread.append(line.rstrip())
                continue
            folder = words[0]
            # Group a bench's samples under its corner
            match = re.search(r"/signoff/([^/]+)/(.+)$", folder)
            key = f"{match[1]}: {'/'.join(match[2].split('/')[:3])}" if match else folder
            totals[key] += float(words[-2]) + float(words[-1])
            runs[key] += 1
            benches[" ".join(key.split("/")[:2])] += float(words[-2]) + float(words[-1])
    if not totals:
        sys.exit(f"{path} holds no ngspice run")
    print(f"{'bench and corner':70s} {'runs':>5s} {'CPU s':>9s}")
    for key in sorted(totals):
        print(f"{key:70s} {runs[key]:5d} {totals[key]:9.1f}")
    print()
    print(f"{'bench, all corners and samples':70s} {'':>5s} {'CPU s':>9s}")
    for key in sorted(benches):
        print(f"{key:70s} {'':>5s} {benches[key]:9.1f}")
    for line in unread:
        print(f"not read: {line}")
    print(f"{'all ngspice runs':70s} {sum(runs.values()):5d} {sum(totals.values()):9.1f}  ({sum(totals.values()) / 60:.1f} minutes)")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/cputime.log")
