"""CPU seconds of a sign-off, summed from the cpu_s figure that every bench run prints."""

import argparse
import re
import sys
from pathlib import Path

# signoff keeps a command bench's output in command.log; a deck bench's folder holds run.sp, and its post
# script's output is post.log
COMMAND_LOG = "command.log"
DECK, POST_LOG = "run.sp", "post.log"
CPU_LINE = re.compile(r"^cpu_s = (\S+)\s*$", re.MULTILINE)


class CpuError(Exception):
    """A run folder whose log gives no single readable CPU figure."""


def run_cpu(log):
    """The CPU seconds printed in one run's log text."""
    found = CPU_LINE.findall(log)
    if len(found) != 1:
        raise CpuError(f"{len(found)} cpu_s lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise CpuError(f"cpu_s '{found[0]}' is not a number") from None
    if not value >= 0:
        raise CpuError(f"cpu_s {value} is not a time")
    return value


def runs(root):
    """(run folder relative to root, CPU seconds) for every bench run under root, and the folders
    whose log gives no CPU figure, each with the reason."""
    root = Path(root)
    if not root.is_dir():
        raise CpuError(f"{root} is not a folder")
    found, missing = [], []
    logs = list(root.rglob(COMMAND_LOG)) + [deck.parent / POST_LOG for deck in root.rglob(DECK)]
    for log in sorted(logs):
        folder = str(log.parent.relative_to(root))
        try:
            found.append((folder, run_cpu(log.read_text(errors="replace"))))
        except OSError as error:
            missing.append((folder, f"cannot read {log.name}: {error.strerror}"))
        except CpuError as error:
            missing.append((folder, str(error)))
    if not found and not missing:
        raise CpuError(f"no bench run under {root}")
    return found, missing


def table(found, longest=5):
    """The printed summary: the sum and the longest runs, largest first."""
    total = sum(cpu for _, cpu in found)
    lines = [f"bench CPU: {total:.0f} s ({total / 60:.1f} min) over {len(found)} runs"]
    for folder, cpu in sorted(found, key=lambda item: (-item[1], item[0]))[:longest]:
        lines.append(f"  {cpu:8.1f} s  {folder}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="the build/signoff folder of each configuration")
    args = parser.parse_args(argv)
    found, missing = [], []
    for root in args.roots:
        try:
            here, absent = runs(root)
        except CpuError as error:
            print(f"cpu: {error}", file=sys.stderr)
            return 1
        name = Path(root).name
        found += [(f"{name}/{folder}", value) for folder, value in here]
        missing += [(f"{name}/{folder}", reason) for folder, reason in absent]
    print(table(found))
    for folder, reason in missing:
        print(f"  no CPU figure in {folder}: {reason}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
